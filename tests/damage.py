"""Damaged copies of a cell, each broken in one known place, for tests that prove a check
catches its damage. The cell's layout class names key shapes (anchors) while drawing;
what is broken is read from the cell's description, so every cell gets every damage."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from elkeep import cells, tech
from elkeep.tech import rule_dbu

DAMAGES = ("spacing", "contact", "swap_inputs", "foot_swap", "inner_cut", "keeper_half")


def rewrite_mos(text: str, change, model: str = r"sg13_(lv|hv)_[np]mos") -> str:
    """A netlist with change(words) applied to every MOS line (a CDL M line or an X call:
    name, drain, gate, source, bulk, model, ...) whose model matches `model`; change returns
    the new words or None (the line unchanged)."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "MmXx" and re.fullmatch(model, words[5]):
            new = change(list(words))
            if new is not None:
                line = " ".join(new)
        out.append(line)
    return "\n".join(out) + "\n"


def _layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*tech.LAYERS[name])


def _replace(cell: db.Cell, layer: int, region: db.Region) -> None:
    region.merge()
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region)


def tightest_metal1_gap(cell: db.Cell) -> db.EdgePair:
    """A pair of facing Metal1 edges exactly M1.b apart (the first by position): where a
    grid step more Metal1 breaks the rule. A cell with none cannot show the damage."""
    layer = _layer(cell.layout(), "Metal1")
    metal = db.Region(cell.begin_shapes_rec(layer)).merged()
    pairs = sorted(metal.space_check(rule_dbu("M1.b") + 1, False, db.Metrics.Projection).each(),
                   key=lambda pair: (pair.bbox().left, pair.bbox().bottom))
    exact = [pair for pair in pairs if pair.distance() == rule_dbu("M1.b")]
    if not exact:
        raise ValueError(f"{cell.name}: no two Metal1 shapes are exactly M1.b apart")
    return exact[0]


def width_strips(gds: Path, top: str, out: Path) -> db.Box:
    """A copy of a block's GDS (out) with two Metal1 strips beside it, left of and below
    the origin: one a grid step (the kit's `grid` rule) under M1.a, which a DRC must
    flag, and one exactly M1.a wide, which it must pass. Returns the narrow strip's box
    (dbu)."""
    layout = db.Layout()
    layout.read(str(gds))
    metal1 = _layer(layout, "Metal1")
    minimum = rule_dbu("M1.a")
    strips = [db.Box(tech.um(x), tech.um(-5), tech.um(x) + width, tech.um(-3))
              for x, width in ((-5, minimum - rule_dbu("grid")), (-10, minimum))]
    for strip in strips:
        layout.cell(top).shapes(metal1).insert(strip)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return strips[0]


def _narrow_the_tightest_gap(cell: db.Cell) -> None:
    """Grow the first edge of the tightest Metal1 gap's shape one grid step toward the
    other edge (between the two): the gap one step under M1.b."""
    step = rule_dbu("grid")
    pair = tightest_metal1_gap(cell)
    edge = pair.first
    grow = db.Box(edge.p1, edge.p2).enlarged(step if edge.dx() == 0 else 0, step if edge.dy() == 0 else 0)
    cell.shapes(_layer(cell.layout(), "Metal1")).insert(grow & pair.bbox())


def _swap_labels(cell: db.Cell, first: str, second: str) -> None:
    layer = _layer(cell.layout(), "Metal1.text")
    names = {first: second, second: first}
    for shape in list(cell.shapes(layer).each()):
        text = shape.text
        if text.string in names:
            shape.text = db.Text(names[text.string], text.trans)


def uneven_pair(name: str) -> tuple[str, str] | None:
    """Two data pins the stack tells apart (a topmost one and one below it), or None when
    every data pin sits at the dynamic node and any two are interchangeable (the OR8)."""
    description = cells.description(name)
    lower = [pin for pin in description.data_pins if pin not in description.topmost]
    return (description.topmost[0], lower[0]) if lower else None


def applicable(name: str) -> list[str]:
    """The damages that break this cell (swapping interchangeable inputs breaks nothing)."""
    return [kind for kind in DAMAGES if kind != "swap_inputs" or uneven_pair(name)]


def damaged_layout(name: str, damage: str) -> db.Layout:
    """The cell `name` drawn as usual, then broken by `damage`:
    spacing      one Metal1 edge that is exactly M1.b from its neighbour moved one grid
                 step closer (M1.b - grid)
    contact      the only contact of the last data pin (its gate contact) removed
    swap_inputs  the labels of a topmost data pin and one below it swapped (AND2: A, B);
                 a cell whose data pins are all topmost has no such pair
    foot_swap    the clock's label swapped with the first data pin's: the foot (and the
                 precharge) answer to that pin, the input's devices to the clock
    inner_cut    the dynamic node cut: its Metal1 between the inverter's gate and the
                 precharge and keeper drain opened
    keeper_half  the keeper's channel cut to half its width
    """
    if damage not in DAMAGES:
        raise ValueError(f"unknown damage {damage!r}; known: {DAMAGES}")
    description = cells.description(name)
    layout, cell, anchors = _drawn(name)
    if damage == "spacing":
        _narrow_the_tightest_gap(cell)
    elif damage == "contact":
        layer = _layer(layout, "Cont")
        contact = anchors[f"contact_{description.data_pins[-1]}"]
        _replace(cell, layer, db.Region(cell.shapes(layer)) - db.Region(contact))
    elif damage == "swap_inputs":
        pair = uneven_pair(name)
        if pair is None:
            raise ValueError(f"{name}: every data pin is topmost; swapping two breaks nothing")
        _swap_labels(cell, *pair)
    elif damage == "foot_swap":
        _swap_labels(cell, description.clock, description.data_pins[0])
    elif damage == "inner_cut":
        wire = anchors["dyn_wire"]
        middle = wire.center().x
        gap = db.Box(middle - rule_dbu("M1.b") // 2, wire.bottom, middle + rule_dbu("M1.b") // 2, wire.top)
        layer = _layer(layout, "Metal1")
        _replace(cell, layer, db.Region(cell.shapes(layer)) - db.Region(gap))
    elif damage == "keeper_half":
        channel = anchors["keeper_channel"]
        half = channel.height() // 2
        # the keeper is top-aligned: remove the lower half of its channel's Activ
        cut = db.Box(channel.left, channel.bottom, channel.right, channel.top - half)
        layer = _layer(layout, "Activ")
        _replace(cell, layer, db.Region(cell.shapes(layer)) - db.Region(cut))
    return layout


# --- damaged flops ---------------------------------------------------------------------

FLOP_DAMAGES = ("spacing", "contact", "swap_inputs", "inner_cut_master", "inner_cut_slave", "keeper_half")


def _drawn(name: str) -> tuple[db.Layout, db.Cell, dict]:
    """A cell (a domino gate or a flop) drawn from its description: its layout, cell and anchors."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell, anchors = cells.draw(name, layout)
    return layout, cell, anchors


def _cut_across(cell: db.Cell, layer: int, line: db.Box) -> None:
    """Metal1 cut across a vertical line at its middle, M1.b wide: the two ends apart."""
    middle = line.center().y
    gap = db.Box(line.left - rule_dbu("M1.b"), middle - rule_dbu("M1.b") // 2,
                 line.right + rule_dbu("M1.b"), middle + rule_dbu("M1.b") // 2)
    _replace(cell, layer, db.Region(cell.begin_shapes_rec(layer)) - db.Region(gap))


def damaged_flop(name: str, damage: str) -> db.Layout:
    """A deliberate test bug: the flop `name` drawn as usual, then broken by `damage`:
    spacing           one Metal1 edge exactly M1.b from its neighbour moved one grid step closer
    contact           the only contact of the first input (clock, then the others) that has one
                      poly contact, removed: that input reaches no gate
    swap_inputs       the labels of its first two non-clock inputs swapped (D and RESET_B)
    inner_cut_master  the master storage node's (description.storage[0]) line from its first
                      PMOS contact cut: that diffusion leaves the node
    inner_cut_slave   the same for the slave storage node (storage[1])
    keeper_half       the first keeper PMOS (gate description.keeper_gates[0]): the lower half
                      of its channel's Activ removed
    """
    flop = cells.flop(name)
    if damage not in FLOP_DAMAGES:
        raise ValueError(f"unknown flop damage {damage!r}; known: {FLOP_DAMAGES}")
    layout, cell, anchors = _drawn(name)
    if damage == "spacing":
        _narrow_the_tightest_gap(cell)
    elif damage == "contact":
        lone = [pin for pin in (flop.clock,) + flop.inputs
                if [key for key in anchors if key.startswith(f"contact_{pin}_")] == [f"contact_{pin}_0"]]
        if not lone:
            raise ValueError(f"{name}: no input has a lone poly contact")
        layer = _layer(layout, "Cont")
        _replace(cell, layer, db.Region(cell.shapes(layer)) - db.Region(anchors[f"contact_{lone[0]}_0"]))
    elif damage == "swap_inputs":
        _swap_labels(cell, *flop.inputs[:2])
    elif damage in ("inner_cut_master", "inner_cut_slave"):
        node = flop.storage[0 if damage == "inner_cut_master" else 1]
        stubs = sorted(key for key in anchors if key.startswith(f"stub_{node}_P"))
        _cut_across(cell, _layer(layout, "Metal1"), anchors[stubs[0]])
    elif damage == "keeper_half":
        rows = flop.plan.rows()
        column = next(c.index for c in rows.columns if c.p == flop.keeper_gates[0])
        channel = anchors[f"channel_P{column}"]
        # PMOS are top-aligned: the lower half of the channel's Activ removed
        cut = db.Box(channel.left, channel.bottom, channel.right, channel.top - channel.height() // 2)
        layer = _layer(layout, "Activ")
        _replace(cell, layer, db.Region(cell.shapes(layer)) - db.Region(cut))
    return layout


def flop_device_lines(name: str) -> list[str]:
    """The device names of a flop's hand schematic whose W and L the LVS tests change: its
    first PMOS and first NMOS line, and the first device of each keeper gate."""
    lines = [line.split() for line in cells.flop(name).schematic.read_text().splitlines()]
    devices = [words for words in lines if words and words[0][0] in "Mm" and len(words) > 5]
    flop = cells.flop(name)
    chosen = [next(w[0] for w in devices if w[5].endswith("pmos")), next(w[0] for w in devices if w[5].endswith("nmos"))]
    for gate in flop.keeper_gates:
        first = next(w[0] for w in devices if w[2] == gate)
        if first not in chosen:
            chosen.append(first)
    return chosen


# --- damaged copies of a hand schematic (the layout unchanged) ---------------------------

def swapped_ports(name: str) -> str:
    """The cell's hand schematic with the first two ports of its `.SUBCKT` line swapped and
    every other line (the body) unchanged: the same circuit, bound differently by position."""
    return swapped_subckt_ports(cells.description(name).schematic.read_text(), name)


def swapped_subckt_ports(text: str, top: str) -> str:
    """A deliberate test bug: a SPICE/CDL text with the first two ports of its `.SUBCKT
    top` line swapped (the line's `+` continuations joined into it, as
    elkeep.flow.block.subckt_line reads it) and every other line (the body) unchanged."""
    from elkeep.flow import block
    words, start, end = block.subckt_line(text, top)
    if len(words) < 4:
        raise ValueError(f"{top}: its .SUBCKT line has fewer than two ports")
    words[2], words[3] = words[3], words[2]
    lines = text.split("\n")
    return "\n".join(lines[:start] + [" ".join(words)] + lines[end:])


def device_roles(name: str) -> dict[str, str]:
    """Role -> the name of the first hand-schematic device line of that role, for the roles
    LVS must tell apart by size: the topmost input (the first topmost data pin), the lower
    input (the first data pin below the topmost ones, where there is one), foot, precharge,
    keeper, inverter NMOS and PMOS. Roles come from elkeep.cells.schematic, which reads
    each device's type and gate net against the description (no cell name)."""
    from elkeep.cells import schematic
    description = cells.description(name)
    found = schematic._devices(description, description.schematic.read_text().split("\n"))
    schematic._assign_roles(description, found)
    first: dict[str, str] = {}
    for device in found:
        first.setdefault(device.role, device.name)
    wanted = {"input_topmost": f"input:{description.topmost[0]}"}
    lower = [pin for pin in description.data_pins if pin not in description.topmost]
    if lower:
        wanted["input_lower"] = f"input:{lower[0]}"
    wanted.update({role: role for role in ("foot", "precharge", "keeper", "inverter_nmos", "inverter_pmos")})
    missing = [role for role, key in wanted.items() if key not in first]
    if missing:
        raise ValueError(f"{name}: the schematic has no device of role {missing}")
    return {role: first[key] for role, key in wanted.items()}


def resized_device(name: str, device: str, parameter: str, change: float) -> str:
    """The cell's hand schematic with one device line's `w` or `l` (um) changed by `change`
    and every other character unchanged."""
    import re
    from elkeep.cells.schematic import width_text
    if parameter not in ("w", "l"):
        raise ValueError(f"parameter {parameter!r}: 'w' or 'l'")
    described = cells.flops()[name] if name in cells.flops() else cells.description(name)
    lines = described.schematic.read_text().split("\n")
    index = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(index) != 1:
        raise ValueError(f"{name}: {len(index)} device lines named {device}, not one")
    pattern = re.compile(rf"(?<=\s){parameter}=([0-9.]+)u(?=\s|$)")
    values = pattern.findall(lines[index[0]])
    if len(values) != 1:
        raise ValueError(f"{name}: {device} has {len(values)} '{parameter}=...u', not one")
    changed = round(float(values[0]) + change, 6)
    lines[index[0]] = pattern.sub(f"{parameter}={width_text(changed)}u", lines[index[0]])
    return "\n".join(lines)


# --- damaged copies of a run's output -----------------------------------------------------

def lvsdb_copy(kit: Path, folder: Path, top: str, change) -> tuple[Path, Path, str]:
    """A copy of a kit LVS run folder (`kit`, its layout's top `top`) in `folder` with its
    .lvsdb changed by `change(text)`: (log, lvsdb, the run's output) to read again."""
    import shutil
    from elkeep.signoff import lvs
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(kit, folder)
    log, lvsdb = lvs.kit_outputs(Path(folder) / f"{top}.gds", folder)
    lvsdb.write_text(change(lvsdb.read_text()))
    return log, lvsdb, (Path(folder) / lvs.KIT_OUTPUT).read_text()


def lyrdb_copy(run: Path, folder: Path, top: str, rule: str, values: list | None) -> tuple[Path, str]:
    """A deliberate test fault: a copy of a kit DRC run folder (`run`) in `folder` whose
    report has one more `rule` entry in the top cell `top`, holding `values` (in um, the
    top cell's coordinates; None: the report as it is): (the report, the run's output)
    to read again."""
    import shutil
    import klayout.rdb as rdb
    from elkeep.signoff import drc
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(run, folder)
    reports = sorted(Path(folder).glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise ValueError(f"{run}: {len(reports)} *_full.lyrdb reports, not one")
    if values is None:
        return reports[0], (Path(folder) / drc.KIT_OUTPUT).read_text()
    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    category = next((c for c in database.each_category() if c.name() == rule), None) or database.create_category(rule)
    cell = database.cell_by_qname(top) or database.create_cell(top)
    item = database.create_item(cell.rdb_id(), category.rdb_id())
    for value in values:
        item.add_value(value)
    database.save(str(reports[0]))
    return reports[0], (Path(folder) / drc.KIT_OUTPUT).read_text()
