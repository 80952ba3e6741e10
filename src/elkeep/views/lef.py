"""LEF abstracts written from the GDS, and a check of a LEF against the GDS.

A pin is all the Metal1 connected to a Metal1 text label (8/25) of its name: touching
Metal1 shapes are merged and a label names the merged shape under its point. The rest
of Metal1 (and any Via1/Metal2) goes to OBS. Polygons are cut into horizontal slabs
(RECTs), sorted, with fixed number formatting, so the same GDS gives the same text.

klayout.db reads LEF but does not write it, and Magic's `lef write` drops signal pin
directions (KIT-NOTES), hence this writer.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from elkeep.files import write_text_atomic
from elkeep import tech

# LEF layer names (kit tech LEF) of the GDS layers a cell abstract carries.
PIN_LAYER = "Metal1"
OBS_LAYERS = ("Metal1", "Via1", "Metal2")
# Supply pins by name: LEF USE and SHAPE ABUTMENT (the rails run edge to edge).
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
PININFO_DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(ValueError):
    """The GDS or schematic cannot give a consistent abstract."""


# ---------------------------------------------------------------- inputs

def pin_directions_from_cdl(cdl_text: str, cell: str) -> dict[str, str]:
    """Pin -> LEF DIRECTION from the `*.PININFO` line of the cell's .SUBCKT, in pin order."""
    lines = cdl_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            for follow in lines[index + 1:]:
                if follow.upper().startswith(".ENDS"):
                    break
                if follow.upper().startswith("*.PININFO"):
                    directions = {}
                    for item in follow.split()[1:]:
                        pin, _, code = item.rpartition(":")
                        if code.upper() not in PININFO_DIRECTION:
                            raise LefError(f"{cell}: PININFO item {item!r} has no I/O/B code")
                        directions[pin] = PININFO_DIRECTION[code.upper()]
                    return directions
            raise LefError(f"{cell}: .SUBCKT has no *.PININFO line")
    raise LefError(f"no .SUBCKT {cell} in the schematic")


def _load_cells(gds_paths: list[Path], cells: list[str]) -> dict[str, tuple[db.Layout, db.Cell]]:
    found: dict[str, tuple[db.Layout, db.Cell]] = {}
    for path in gds_paths:
        if not Path(path).is_file():
            raise LefError(f"GDS file {path} does not exist")
        layout = db.Layout()
        layout.read(str(path))
        for name in cells:
            if name not in found and layout.has_cell(name):
                found[name] = (layout, layout.cell(name))
    missing = [name for name in cells if name not in found]
    if missing:
        raise LefError(f"cell(s) {', '.join(missing)} not found in {', '.join(map(str, gds_paths))}")
    return found


def _region(layout: db.Layout, cell: db.Cell, layer_name: str) -> db.Region:
    layer, datatype = tech.LAYERS[layer_name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(layout: db.Layout, cell: db.Cell) -> list[tuple[str, db.Point]]:
    layer, datatype = tech.LAYERS["Metal1.text"]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    labels = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            labels.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return sorted(labels, key=lambda item: (item[0], item[1].x, item[1].y))


def outline(layout: db.Layout, cell: db.Cell) -> db.Box:
    """The cell's prBoundary box (189/4)."""
    boundary = _region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise LefError(f"{cell.name}: no prBoundary {tech.LAYERS['prBoundary']} shape")
    return boundary.bbox()


def outline_area(gds: Path, cell: str) -> float:
    """um2 of the cell's prBoundary box: the LEF SIZE, and the Liberty and report area."""
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise LefError(f"{gds} has no cell {cell}")
    box = outline(layout, layout.cell(cell))
    return box.width() * layout.dbu * box.height() * layout.dbu


@dataclass
class Abstract:
    """Pin regions (by net name) and obstruction regions (by LEF layer) of one cell."""
    name: str
    outline: db.Box
    pins: dict[str, db.Region] = field(default_factory=dict)
    obstructions: dict[str, db.Region] = field(default_factory=dict)


def abstract(layout: db.Layout, cell: db.Cell) -> Abstract:
    """Pins = Metal1 components under each label; OBS = the rest."""
    metal1 = _region(layout, cell, "Metal1").merged()
    components = list(metal1.each())
    owner: dict[int, str] = {}
    for name, point in _labels(layout, cell):
        probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
        hits = [i for i, polygon in enumerate(components) if polygon.touches(probe)]
        if not hits:
            raise LefError(f"{cell.name}: label {name!r} at ({point.x * tech.DBU:.3f}, "
                           f"{point.y * tech.DBU:.3f}) um is not on Metal1")
        for i in hits:
            if owner.get(i, name) != name:
                raise LefError(f"{cell.name}: labels {owner[i]!r} and {name!r} are on one "
                               "connected Metal1 shape (a short)")
            owner[i] = name
    result = Abstract(cell.name, outline(layout, cell))
    for i, name in owner.items():
        result.pins.setdefault(name, db.Region()).insert(components[i])
    rest = db.Region()
    for i, polygon in enumerate(components):
        if i not in owner:
            rest.insert(polygon)
    result.obstructions["Metal1"] = rest
    result.obstructions["Via1"] = _region(layout, cell, "Via1").merged()
    result.obstructions["Metal2"] = _region(layout, cell, "Metal2").merged()
    for region in result.pins.values():
        region.merge()
    return result


# ---------------------------------------------------------------- writing

def _number(dbu: int) -> str:
    """Database units as um, fixed: up to 3 decimals, no trailing zeros."""
    text = f"{dbu * tech.DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rects(region: db.Region) -> list[db.Box]:
    """A Manhattan region as horizontal slabs, sorted bottom-up then left-right."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(0).each():  # TD_simple
        if not polygon.is_box():
            raise LefError(f"non-Manhattan shape {polygon} cannot be written as RECTs")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _rect_lines(region: db.Region, indent: str) -> list[str]:
    return [f"{indent}RECT {_number(b.left)} {_number(b.bottom)} {_number(b.right)} {_number(b.top)} ;"
            for b in rects(region)]


def macro_text(cell_abstract: Abstract, directions: dict[str, str]) -> str:
    box = cell_abstract.outline
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell_abstract.name}: prBoundary starts at ({box.left}, {box.bottom}) dbu, "
                       "not at the origin")
    name = cell_abstract.name
    unlabelled = [pin for pin in directions if pin not in cell_abstract.pins]
    if unlabelled:
        raise LefError(f"{name}: schematic pin(s) {', '.join(unlabelled)} have no Metal1 label")
    stray = [pin for pin in cell_abstract.pins if pin not in directions]
    if stray:
        raise LefError(f"{name}: label(s) {', '.join(stray)} are not pins of the schematic")
    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_number(box.width())} BY {_number(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tech.SITE_NAME} ;",
    ]
    for pin, direction in directions.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;",
                  f"    USE {SUPPLY_USE.get(pin, 'SIGNAL')} ;"]
        if pin in SUPPLY_USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {PIN_LAYER} ;"]
        lines += _rect_lines(cell_abstract.pins[pin], "        ")
        lines += ["    END", f"  END {pin}"]
    obstruction_lines = []
    for layer in OBS_LAYERS:
        region = cell_abstract.obstructions.get(layer, db.Region())
        if not region.is_empty():
            obstruction_lines += [f"    LAYER {layer} ;"] + _rect_lines(region, "      ")
    if obstruction_lines:
        lines += ["  OBS"] + obstruction_lines + ["  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def lef_text(gds_paths: list[Path], cells: list[str],
             pin_directions: dict[str, dict[str, str]]) -> str:
    loaded = _load_cells([Path(p) for p in gds_paths], cells)
    site_width = tech.um(tech.SITE_WIDTH)
    parts = [
        "# Elkeep cell abstracts, written from the GDS by elkeep.views.lef. Do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        # The site is the kit's CoreSite; OpenROAD reports a duplicate next to the kit LEF
        # only as INFO, and this file then reads on its own with the tech LEF.
        f"SITE {tech.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_number(site_width)} BY {_number(tech.um(tech.CELL_HEIGHT))} ;",
        f"END {tech.SITE_NAME}",
        "",
    ]
    for name in sorted(cells):
        layout, cell = loaded[name]
        if name not in pin_directions:
            raise LefError(f"{name}: no pin directions given")
        cell_abstract = abstract(layout, cell)
        width = cell_abstract.outline.width()
        if width % site_width:
            raise LefError(f"{name}: width {width * tech.DBU:.3f} um is not on the "
                           f"{tech.SITE_WIDTH} um {tech.SITE_NAME} grid")
        parts.append(macro_text(cell_abstract, pin_directions[name]))
    parts.append("END LIBRARY")
    return "\n".join(parts) + "\n"


def write_lef(gds_paths: list[Path], cells: list[str],
              pin_directions: dict[str, dict[str, str]], out: Path) -> Path:
    """Write one LEF with a MACRO per cell (sorted by name); returns out."""
    out = Path(out)
    write_text_atomic(out, lef_text(gds_paths, cells, pin_directions))
    return out


# ---------------------------------------------------------------- reading and checking

@dataclass
class LefMacro:
    name: str
    size: tuple[float, float] | None = None
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]] = field(default_factory=dict)
    obstructions: list[tuple[str, tuple[float, float, float, float]]] = field(default_factory=list)


def read_lef_macros(text: str) -> dict[str, LefMacro]:
    """MACRO name, SIZE, PIN RECTs (layer, rect) and OBS RECTs of a LEF text."""
    macros: dict[str, LefMacro] = {}
    tokens = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    macro: LefMacro | None = None
    pin: str | None = None
    in_obs = False
    layer = ""
    position = 0
    while position < len(tokens):
        word = tokens[position]
        if word == "MACRO":
            macro = macros.setdefault(tokens[position + 1], LefMacro(tokens[position + 1]))
            position += 2
            continue
        if macro is not None:
            if word == "SIZE":
                macro.size = (float(tokens[position + 1]), float(tokens[position + 3]))
            elif word == "PIN":
                pin = tokens[position + 1]
                macro.pins.setdefault(pin, [])
                position += 2
                continue
            elif word == "OBS":
                in_obs = True
            elif word == "LAYER":
                layer = tokens[position + 1]
            elif word == "RECT":
                values = tokens[position + 1:position + 5]
                if values and values[0] == "MASK":
                    values = tokens[position + 3:position + 7]
                rect = tuple(float(v) for v in values)
                if in_obs:
                    macro.obstructions.append((layer, rect))
                elif pin is not None:
                    macro.pins[pin].append((layer, rect))
            elif word == "END":
                ended = tokens[position + 1] if position + 1 < len(tokens) else ""
                if ended == macro.name:
                    macro, pin, in_obs = None, None, False
                elif pin is not None and ended == pin:
                    pin = None
                elif in_obs:  # a bare END closes OBS (OBS has no PORT inside)
                    in_obs = False
        position += 1
    return macros


def lef_pin_region(macro: LefMacro, pin: str, layer: str = PIN_LAYER) -> db.Region:
    region = db.Region()
    for rect_layer, (x1, y1, x2, y2) in macro.pins.get(pin, []):
        if rect_layer == layer:
            region.insert(db.Box(tech.um(x1), tech.um(y1), tech.um(x2), tech.um(y2)))
    return region.merged()


def check_lef(lef: Path, gds: Path | list[Path], cells: list[str] | None = None) -> list[str]:
    """Problems of a LEF against its GDS (empty list = consistent).

    Every pin RECT must lie on Metal1 of the GDS, on shapes labelled with the pin's
    name; every labelled shape must be covered by its pin; SIZE must equal prBoundary.
    `cells` limits the check to those macros (for a library LEF like the kit's).
    """
    macros = read_lef_macros(Path(lef).read_text())
    names = sorted(macros) if cells is None else cells
    missing = [name for name in names if name not in macros]
    if missing:
        return [f"macro {name} not in {lef}" for name in missing]
    gds_paths = [Path(gds)] if isinstance(gds, (str, Path)) else [Path(p) for p in gds]
    loaded = _load_cells(gds_paths, names)
    problems = []
    for name in names:
        layout, cell = loaded[name]
        macro = macros[name]
        truth = abstract(layout, cell)
        box = truth.outline
        if macro.size is None or (tech.um(macro.size[0]), tech.um(macro.size[1])) != (box.width(), box.height()):
            problems.append(f"{name}: SIZE {macro.size} differs from prBoundary "
                            f"{box.width() * tech.DBU:.3f} x {box.height() * tech.DBU:.3f}")
        for pin, shapes in sorted(macro.pins.items()):
            net = truth.pins.get(pin, db.Region())
            for layer, (x1, y1, x2, y2) in shapes:
                rect = db.Box(tech.um(x1), tech.um(y1), tech.um(x2), tech.um(y2))
                if layer != PIN_LAYER:
                    problems.append(f"{name}/{pin}: RECT {x1} {y1} {x2} {y2} on {layer}, "
                                    f"expected {PIN_LAYER}")
                elif not (db.Region(rect) - net).is_empty():
                    problems.append(f"{name}/{pin}: RECT {x1} {y1} {x2} {y2} is not on Metal1 "
                                    f"of net {pin} in the GDS")
            uncovered = net - lef_pin_region(macro, pin)
            if not uncovered.is_empty():
                problems.append(f"{name}/{pin}: Metal1 of net {pin} not covered by the pin: "
                                f"{uncovered.bbox()}")
        for pin in sorted(set(truth.pins) - set(macro.pins)):
            problems.append(f"{name}: labelled net {pin} has no PIN")
    return problems


# ---------------------------------------------------------------- command line

LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def description_directions(cell: str) -> dict[str, str]:
    """Pin -> LEF DIRECTION of one of our cells, from its description (schematic order)."""
    from elkeep.cells import description
    return {pin: LEF_DIRECTION[direction] for pin, direction in description(cell).directions.items()}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.views.lef", description=__doc__.splitlines()[0])
    parser.add_argument("--gds", nargs="+", required=True, type=Path, help="GDS file(s)")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--cells", nargs="*", help="cells (default: the GDS files' stems)")
    args = parser.parse_args(argv)
    cells = args.cells or [path.stem for path in args.gds]
    try:
        directions = {cell: description_directions(cell) for cell in cells}
    except KeyError as error:
        parser.error(str(error))
    try:
        write_lef(args.gds, cells, directions, args.out)
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    problems = check_lef(args.out, args.gds, cells)
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
