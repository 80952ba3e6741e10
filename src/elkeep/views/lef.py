"""LEF abstracts written from the GDS, and a check of a LEF against the GDS.

A pin is all the Metal1 connected to a Metal1 text label (8/25) of its name: touching
Metal1 shapes are merged and a label names the merged shape under its point. The rest
of Metal1 (and any Via1/Metal2) goes to OBS. Each shape is written as maximal rectangles
that cover it (overlapping, as the kit's LEF does), so no RECT is a thin leftover of a
cut (check_lef refuses one narrower than its layer's minimum width); sorted, with fixed
number formatting, so the same GDS gives the same text.

Antenna data per signal pin, in the kit LEF's syntax and by its count (the kit's own
figures come out of the kit GDS the same way): ANTENNAGATEAREA = GatPoly over Activ on
the pin's net, ANTENNADIFFAREA = Activ outside GatPoly on it, the net traced through
GatPoly, Activ, Cont, Metal1, Via1 and Metal2 (klayout.db.LayoutToNetlist).

The file defines no SITE: CoreSite is the kit's (sg13g2_stdcell.lef), read before this
file in every flow; a second definition makes OpenROAD say `Duplicate site CoreSite`.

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
# The kit LEF's oxide model for thin-oxide gates, and the layer its antenna areas name.
ANTENNA_MODEL = "OXIDE1"
ANTENNA_LAYER = "Metal1"
# A written antenna area may differ from the GDS by the kit LEF's rounding (4 decimals).
ANTENNA_TOLERANCE = 1e-4    # um2
# Layers whose connectivity carries a pin's net down to its gates and diffusion, in order.
NET_LAYERS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")
# Narrowest RECT side allowed per LEF layer (a kit rule, by name): narrower is a sliver.
MIN_RECT_RULE = {"Metal1": "M1.a", "Metal2": "Mn.a"}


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


@dataclass(frozen=True)
class Antenna:
    """Gate and diffusion area (dbu2) on one net."""
    gate: int = 0
    diff: int = 0


@dataclass
class Abstract:
    """Pin regions (by net name), obstruction regions (by LEF layer) and antenna areas
    (by net name) of one cell."""
    name: str
    outline: db.Box
    pins: dict[str, db.Region] = field(default_factory=dict)
    obstructions: dict[str, db.Region] = field(default_factory=dict)
    antenna: dict[str, Antenna] = field(default_factory=dict)


def antenna_areas(layout: db.Layout, cell: db.Cell) -> dict[str, Antenna]:
    """Gate area (GatPoly & Activ) and diffusion area (Activ - GatPoly) on every
    labelled net, from the layout's connectivity."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name: str) -> db.Region:
        return l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)

    activ = layer("Activ")
    conductors = {name: layer(name) for name in NET_LAYERS}
    diffusion = activ - conductors["GatPoly"]
    l2n.register(diffusion, "diffusion")
    labels = l2n.make_text_layer(layout.layer(*tech.LAYERS["Metal1.text"]), "Metal1.text")
    for region in [*conductors.values(), diffusion]:
        l2n.connect(region)
    for lower, upper in zip(NET_LAYERS, NET_LAYERS[1:]):
        l2n.connect(conductors[lower], conductors[upper])
    l2n.connect(diffusion, conductors["Cont"])
    l2n.connect(conductors["Metal1"], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    areas: dict[str, Antenna] = {}
    for net in circuit.each_net() if circuit else ():
        if not net.name:
            continue
        gate = (l2n.shapes_of_net(net, conductors["GatPoly"], True) & activ).area()
        diff = l2n.shapes_of_net(net, diffusion, True).area()
        old = areas.get(net.name, Antenna())
        areas[net.name] = Antenna(old.gate + gate, old.diff + diff)
    return areas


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
    result.antenna = antenna_areas(layout, cell)
    return result


# ---------------------------------------------------------------- writing

def _number(dbu: int) -> str:
    """Database units as um, fixed: up to 3 decimals, no trailing zeros."""
    text = f"{dbu * tech.DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _slabs(region: db.Region, mode: int) -> list[db.Box]:
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(mode).each():
        if not polygon.is_box():
            raise LefError(f"non-Manhattan shape {polygon} cannot be written as RECTs")
        boxes.append(polygon.bbox())
    return boxes


def _grown(box: db.Box, region: db.Region, vertical: bool) -> db.Box:
    """box stretched up and down (vertical) or left and right as far as it stays inside
    region. What region lacks in the box's strip lies wholly before or after the box,
    since the box spans the strip's full width."""
    bound = region.bbox()
    strip = (db.Box(box.left, bound.bottom, box.right, bound.top) if vertical
             else db.Box(bound.left, box.bottom, bound.right, box.top))
    low, high = (bound.bottom, bound.top) if vertical else (bound.left, bound.right)
    start, end = (box.bottom, box.top) if vertical else (box.left, box.right)
    for gap in (db.Region(strip) - region).each():
        edge = gap.bbox()
        first, last = (edge.bottom, edge.top) if vertical else (edge.left, edge.right)
        if last <= start:
            low = max(low, last)
        elif first >= end:
            high = min(high, first)
    return (db.Box(box.left, low, box.right, high) if vertical
            else db.Box(low, box.bottom, high, box.top))


def _order(box: db.Box) -> tuple[int, int, int, int]:
    return (box.bottom, box.left, box.top, box.right)


def rects(region: db.Region) -> list[db.Box]:
    """A Manhattan region as maximal rectangles that cover it, sorted bottom-up then
    left-right. Candidates are the horizontal and vertical slabs, each grown in both
    directions until it can grow no more; the one covering most of what is left is taken
    first, and one the others cover is dropped, so a thin slab between two wide ones
    never stays."""
    region = region.merged()
    candidates = set()
    for mode, vertical in ((db.Polygon.TD_htrapezoids, True), (db.Polygon.TD_vtrapezoids, False)):
        for box in _slabs(region, mode):
            while True:
                bigger = _grown(_grown(box, region, vertical), region, not vertical)
                if bigger == box:
                    break
                box = bigger
            candidates.add(box)
    candidates = sorted(candidates, key=_order)
    chosen: list[db.Box] = []
    left = region.dup()
    while not left.is_empty():
        best = max(candidates, key=lambda b: ((left & db.Region(b)).area(), b.area(), [-v for v in _order(b)]))
        chosen.append(best)
        left -= db.Region(best)
    # a box the others cover whole is dropped (smallest first)
    for box in sorted(chosen, key=lambda b: (b.area(), _order(b))):
        others = db.Region()
        for other in chosen:
            if other is not box:
                others.insert(other)
        if (db.Region(box) - others).is_empty():
            chosen.remove(box)
    return sorted(chosen, key=_order)


def _rect_lines(region: db.Region, indent: str) -> list[str]:
    return [f"{indent}RECT {_number(b.left)} {_number(b.bottom)} {_number(b.right)} {_number(b.top)} ;"
            for b in rects(region)]


def area_um2(dbu2: int) -> str:
    """dbu2 as um2, exact (6 decimals at most), no trailing zeros."""
    return f"{dbu2 * tech.DBU * tech.DBU:.6f}".rstrip("0").rstrip(".")


def antenna_lines(antenna: Antenna) -> list[str]:
    """A signal pin's antenna statements, as the kit LEF writes them."""
    lines = []
    if antenna.diff:
        lines.append(f"    ANTENNADIFFAREA {area_um2(antenna.diff)} LAYER {ANTENNA_LAYER} ;")
    if antenna.gate:
        lines += [f"    ANTENNAMODEL {ANTENNA_MODEL} ;",
                  f"      ANTENNAGATEAREA {area_um2(antenna.gate)} LAYER {ANTENNA_LAYER} ;"]
    return lines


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
        else:
            lines += antenna_lines(cell_abstract.antenna.get(pin, Antenna()))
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
        f"# SITE {tech.SITE_NAME} is the kit's: read sg13g2_tech.lef and sg13g2_stdcell.lef first.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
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
    # pin -> {"gate": um2, "diff": um2} of its ANTENNAGATEAREA / ANTENNADIFFAREA on ANTENNA_LAYER
    antenna: dict[str, dict[str, float]] = field(default_factory=dict)


def read_lef_macros(text: str) -> dict[str, LefMacro]:
    """MACRO name, SIZE, PIN RECTs (layer, rect), OBS RECTs and pin antenna areas of a LEF text."""
    macros: dict[str, LefMacro] = {}
    tokens = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    macro: LefMacro | None = None
    pin: str | None = None
    in_obs = False
    layer = ""
    position = 0
    while position < len(tokens):
        word = tokens[position]
        if word == "PROPERTYDEFINITIONS" and macro is None:    # names MACRO as an object type
            while position < len(tokens) and tokens[position:position + 2] != ["END", word]:
                position += 1
            position += 2
            continue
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
            elif word in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
                # `ANTENNA...AREA value [LAYER name] ;`
                on = tokens[position + 3] if tokens[position + 2] == "LAYER" else ANTENNA_LAYER
                if on == ANTENNA_LAYER:
                    kind = "gate" if word == "ANTENNAGATEAREA" else "diff"
                    macro.antenna.setdefault(pin, {})[kind] = float(tokens[position + 1])
                position += 4 if tokens[position + 2] == "LAYER" else 2
                continue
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


def _rects_region(rects: list[tuple[str, tuple[float, float, float, float]]], layer: str) -> db.Region:
    region = db.Region()
    for rect_layer, (x1, y1, x2, y2) in rects:
        if rect_layer == layer:
            region.insert(db.Box(tech.um(x1), tech.um(y1), tech.um(x2), tech.um(y2)))
    return region.merged()


def lef_pin_region(macro: LefMacro, pin: str, layer: str = PIN_LAYER) -> db.Region:
    return _rects_region(macro.pins.get(pin, []), layer)


def lef_obstruction_region(macro: LefMacro, layer: str) -> db.Region:
    return _rects_region(macro.obstructions, layer)


def obstruction_problems(name: str, macro: LefMacro, truth: Abstract) -> list[str]:
    """OBS against the GDS, layer by layer: on each of OBS_LAYERS the OBS RECTs cover
    exactly the GDS's shapes that are no pin (Metal1 outside the pins, all Via1 and
    Metal2); OBS on another layer is one the GDS abstract does not carry."""
    problems = [f"{name}: OBS on {layer}, a layer the abstract does not carry (only {', '.join(OBS_LAYERS)})"
                for layer in sorted({layer for layer, _ in macro.obstructions} - set(OBS_LAYERS))]
    for layer in OBS_LAYERS:
        written = lef_obstruction_region(macro, layer)
        actual = truth.obstructions.get(layer, db.Region()).merged()
        for extra, where in ((written - actual, "where the GDS has none"),
                             (actual - written, "missing where the GDS has it")):
            if not extra.is_empty():
                box = extra.bbox()
                problems.append(f"{name}: OBS on {layer} {where}: ({box.left * tech.DBU:.3f}, "
                                f"{box.bottom * tech.DBU:.3f}) - ({box.right * tech.DBU:.3f}, "
                                f"{box.top * tech.DBU:.3f})")
    return problems


def slivers(macro: LefMacro) -> list[str]:
    """Pin and OBS RECTs narrower than their layer's minimum width (MIN_RECT_RULE)."""
    found = []
    shapes = [(f"{macro.name}/{pin}", layer, rect) for pin, items in sorted(macro.pins.items())
              for layer, rect in items]
    shapes += [(f"{macro.name} OBS", layer, rect) for layer, rect in macro.obstructions]
    for where, layer, (x1, y1, x2, y2) in shapes:
        if layer not in MIN_RECT_RULE:
            continue
        minimum = tech.rule_dbu(MIN_RECT_RULE[layer])
        narrow = min(tech.um(x2) - tech.um(x1), tech.um(y2) - tech.um(y1))
        if narrow < minimum:
            found.append(f"{where}: RECT {x1} {y1} {x2} {y2} on {layer} is a sliver: {narrow * tech.DBU:.3f} um "
                         f"across, under {MIN_RECT_RULE[layer]} ({minimum * tech.DBU:.3f} um)")
    return found


def antenna_problems(name: str, macro: LefMacro, truth: Abstract) -> list[str]:
    """Antenna figures of every signal pin against the GDS's (supply pins carry none)."""
    problems = []
    for pin in sorted(set(truth.pins) | set(macro.pins)):
        written = macro.antenna.get(pin, {})
        actual = truth.antenna.get(pin, Antenna())
        for kind, dbu2 in (("gate", actual.gate), ("diff", actual.diff)):
            expected = 0.0 if pin in SUPPLY_USE else dbu2 * tech.DBU * tech.DBU
            value = written.get(kind, 0.0)
            if abs(value - expected) > ANTENNA_TOLERANCE:
                keyword = "ANTENNAGATEAREA" if kind == "gate" else "ANTENNADIFFAREA"
                problems.append(f"{name}/{pin}: {keyword} {value:g} um2 differs from the GDS's "
                                f"{expected:g} um2")
    return problems


def check_lef(lef: Path, gds: Path | list[Path], cells: list[str] | None = None) -> list[str]:
    """Problems of a LEF against its GDS (empty list = consistent).

    Every pin RECT must lie on Metal1 of the GDS, on shapes labelled with the pin's
    name; every labelled shape must be covered by its pin; OBS must cover exactly the rest
    of the GDS's Metal1 and its Via1 and Metal2 (obstruction_problems); SIZE must equal
    prBoundary; no pin or OBS RECT may be a sliver (narrower than its layer's minimum
    width); every signal pin's ANTENNAGATEAREA / ANTENNADIFFAREA must equal the GDS's
    (none on supply pins). `cells` limits the check to those macros (for a library LEF like the kit's).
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
        problems += obstruction_problems(name, macro, truth)
        problems += slivers(macro)
        problems += antenna_problems(name, macro, truth)
    return problems


# ---------------------------------------------------------------- command line

LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def description_directions(cell: str) -> dict[str, str]:
    """Pin -> LEF DIRECTION of one of our cells (a domino cell or a flop), from its
    description (schematic order)."""
    from elkeep.cells import drawn_description
    return {pin: LEF_DIRECTION[direction] for pin, direction in drawn_description(cell).directions.items()}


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
