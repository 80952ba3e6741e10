"""Column plans: a cell written as its PMOS and NMOS rows, left to right, and drawn from
the kit's rules by name.

A row is `net [gate] net [gate] ... net`, `||` a diffusion break; a gate may carry its
width, `[D:0.64]` (um; else the row's default). The P and N rows have the same gates per
group, so gate k of the P row and gate k of the N row share a column: a straight poly
column where their nets agree, two collinear stubs (a split column) where they differ.

The plan also says what routing may use: `jogs` (the P stub of split column `top` joined
in poly to the N stub of its neighbour `bottom` under the region between them, drawn long
enough for it), `wide` regions (drawn long enough that a gate's Metal1 beside them keeps
M1.b from their contact's line, and a poly link in them Gat.b from the gate: a net's P
and N contacts there may be joined through poly under other nets' Metal1), and the
router's fixed `seed`. Where each net runs is the router's (elkeep.cells.route), on
horizontal tracks M1.a + M1.b apart in the band between the rows, in Metal1, the gates'
poly and, at a cost and counted, Metal2; every coordinate comes from the kit's rules by
name. Supply regions go straight to their rail. `draw_plan` draws the routed plan; a plan
that cannot be drawn raises PlanError naming the net and the rule.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field

import klayout.db as db

from elkeep import tech
from elkeep.cells import frame
from elkeep.cells.domino import Canvas, margin, r, site_width
from elkeep.pcells.geometry import Gate, LayoutRuleError, Region, draw_strip, grid_up, plan_region
from elkeep.tech import um

SUPPLIES = ("VDD", "VSS")
# how far (dbu) a pin's cell may lie from a Metal2 track (x = k * SITE_WIDTH), its landing
# centred on the track: at a region (its neighbours a gate pitch away beyond the landing's
# kept cells) or at a gate (a wide region beside it leaves room for this much more)
PIN_SLACK = {"region": 100, "gate": 30}


class PlanError(LayoutRuleError):
    """A column plan that cannot be drawn: names the net(s) and the kit rule."""


@dataclass(frozen=True)
class Jog:
    net: str
    top: int            # the column whose P stub carries the net
    bottom: int         # its neighbour, whose N stub carries it
    top_track: int      # the jog leaves `top` at this track ...
    bottom_track: int   # ... and reaches `bottom` at this one


@dataclass(frozen=True)
class ColumnPlan:
    p: str
    n: str
    p_width: float = 0.42
    n_width: float = 0.42
    jogs: tuple[Jog, ...] = ()
    # regions drawn long enough that their contact's line keeps M1.b from a gate contact's
    # pad on either neighbour (a line through the band beside a gate that has a pad)
    wide: tuple[int, ...] = ()
    seed: int = 1                    # the router's fixed seed (its order of nets each round)

    def rows(self) -> "Rows":
        return parse(self)


# --------------------------------------------------------------------------- parsing
@dataclass
class Column:
    index: int
    p: str
    n: str
    wp: float
    wn: float

    @property
    def split(self) -> bool:
        return self.p != self.n


@dataclass
class Rows:
    """The parsed plan: groups of columns; region nets per row; region index of each gate."""
    columns: list[Column]
    groups: list[tuple[int, int]]             # (first column, last column) per group
    p_regions: list[str]                       # region nets, numbered over the whole row
    n_regions: list[str]
    left_region: list[int]                     # region left of each column
    group_of_region: list[int]

    def right_region(self, column: int) -> int:
        return self.left_region[column] + 1


_GATE = re.compile(r"^\[(\w+)(?::([0-9.]+))?\]$")


def _row(text: str, default: float, which: str) -> list[list]:
    groups = []
    for part in text.split("||"):
        tokens = part.split()
        if not tokens or len(tokens) % 2 == 0:
            raise PlanError(f"{which} row group {part.strip()!r}: not `net [gate] net ... net`")
        regions, gates = tokens[0::2], tokens[1::2]
        parsed = []
        for token in gates:
            found = _GATE.match(token)
            if not found:
                raise PlanError(f"{which} row: {token!r} is not a gate `[net]` or `[net:width]`")
            parsed.append((found.group(1), float(found.group(2)) if found.group(2) else default))
        for token in regions:
            if not re.fullmatch(r"\w+", token):
                raise PlanError(f"{which} row: {token!r} is not a region net")
        groups.append([regions, parsed])
    return groups


def parse(plan: ColumnPlan) -> Rows:
    p_groups, n_groups = _row(plan.p, plan.p_width, "P"), _row(plan.n, plan.n_width, "N")
    if len(p_groups) != len(n_groups):
        raise PlanError(f"the P row has {len(p_groups)} groups, the N row {len(n_groups)}")
    columns, groups, p_regions, n_regions, left, group_of = [], [], [], [], [], []
    for number, ((p_nets, p_gates), (n_nets, n_gates)) in enumerate(zip(p_groups, n_groups)):
        if len(p_gates) != len(n_gates):
            raise PlanError(f"group {number}: {len(p_gates)} P gates over {len(n_gates)} N gates")
        first = len(columns)
        for k, ((pg, wp), (ng, wn)) in enumerate(zip(p_gates, n_gates)):
            left.append(len(p_regions) + k)
            columns.append(Column(len(columns), pg, ng, wp, wn))
        groups.append((first, len(columns) - 1))
        p_regions += p_nets
        n_regions += n_nets
        group_of += [number] * len(p_nets)
    return Rows(columns, groups, p_regions, n_regions, left, group_of)


# --------------------------------------------------------------------------- geometry
def track_pitch() -> int:
    return r("M1.a") + r("M1.b")


def pad_reach() -> int:
    """From a gate's centre to the far side of its contact's poly pad (Cnt.a / 2 + Cnt.d)."""
    return r("Cnt.a") // 2 + r("Cnt.d")


@dataclass
class Placement:
    """x of every gate (left edge) and region (centre of its contact), the rows' y (dbu)."""
    gate_x: list[int]
    region_x: list[int]
    region_span: list[tuple[int, int]]
    width: int
    n_bottom: int
    p_top: int
    track_y: list[int]
    contact_offset: list[int] = field(default_factory=list)   # per region, from its left end


def region_length(rows: Rows, region: int, jogged: set[int], wide: set[int] = frozenset()) -> tuple[int, int]:
    """A region's length and its contact's left edge from the region's left end (dbu).

    Each row's plan (plan_region: Cnt.f from a gate, Cnt.c past a neck or at an end) sets
    the least room either side of the contact; an inner region's contact is centred, so
    the band's grid sees it midway between its gates. Room for both neighbours' poly pads
    Gat.b apart; with a jog or link under it, each pad Gat.b from that poly (pad_reach +
    Gat.b from the middle); a wide region keeps the widest Metal1 on a gate beside it (a
    Via1 landing, a pin's off its gate by up to PIN_SLACK) M1.b from the contact's line, and
    a link's poly pad Gat.b from the gate."""
    lefts = [c for c in rows.columns if rows.right_region(c.index) == region]
    rights = [c for c in rows.columns if rows.left_region[c.index] == region]
    left, right = (lefts[0] if lefts else None), (rights[0] if rights else None)
    L, cnt = um(tech.rule("Gat.a")), r("Cnt.a")
    room_left = room_right = 0
    minimum = 0
    for nets, attr in ((rows.p_regions, "wp"), (rows.n_regions, "wn")):
        contact = nets[region] not in _uncontacted(rows, nets, region)
        plan = plan_region(Region(nets[region], contact=contact),
                           um(getattr(left, attr)) if left else None, um(getattr(right, attr)) if right else None)
        minimum = max(minimum, plan.minimum)
        if contact:
            room_left, room_right = max(room_left, plan.off_left), max(room_right, plan.off_right)
    gate_side = 0
    if region in jogged or region in wide:
        # the widest Metal1 on a gate (a Via1 landing, V1.a + 2 V1.c1) M1.b from this
        # region's line, and a poly pad here (a jog's or a link's) Gat.b from the gate's poly
        landing = (r("V1.a") + 2 * r("V1.c1")) // 2
        gate_side = max(landing + PIN_SLACK["gate"] + r("M1.b") - L // 2,
                        pad_reach() + r("Gat.b") - cnt // 2)
    if left and right:
        side = max(room_left, room_right, gate_side)
        length = max(minimum, 2 * side + cnt, 2 * pad_reach() + r("Gat.b") - L)
        return length, (length - cnt) // 2
    if right:                                      # a group's left end: contact against its gate
        side = max(room_right, gate_side)
        length = max(minimum, room_left + cnt + side)
        return length, length - side - cnt
    side = max(room_left, gate_side)
    length = max(minimum, side + cnt + room_right)
    return length, side


def _uncontacted(rows: Rows, nets: list[str], region: int) -> set[str]:
    """Inner nodes of a series stack: a net in one region of its row only, reaching no gate
    and no other row (nothing to contact it to)."""
    net = nets[region]
    gates = {c.p for c in rows.columns} | {c.n for c in rows.columns}
    other = rows.n_regions if nets is rows.p_regions else rows.p_regions
    if net in SUPPLIES or net in gates or net in other or nets.count(net) > 1:
        return set()
    group = rows.group_of_region[region]
    if region in (min(i for i, g in enumerate(rows.group_of_region) if g == group),
                  max(i for i, g in enumerate(rows.group_of_region) if g == group)):
        return set()
    return {net}


def contacted(rows: Rows, row: str, region: int) -> bool:
    nets = rows.p_regions if row == "P" else rows.n_regions
    return nets[region] not in _uncontacted(rows, nets, region)


def place(rows: Rows, plan: ColumnPlan) -> Placement:
    L = um(tech.rule("Gat.a"))
    jogged = jog_regions(rows, plan)
    x = margin()
    gate_x, region_x, spans, offsets = [], [], [], []
    for group, (first, last) in enumerate(rows.groups):
        if group:
            x += r("Act.b")
        regions = [rows.left_region[first]] + [rows.right_region(c) for c in range(first, last + 1)]
        for k, region in enumerate(regions):
            length, offset = region_length(rows, region, jogged, set(plan.wide))
            spans.append((x, x + length))
            offsets.append(offset)
            region_x.append(x + offset + r("Cnt.a") // 2)
            x += length
            if k < len(regions) - 1:
                gate_x.append(x)
                x += L
    width = site_width(x)
    n_bottom, p_top = frame.nmos_bottom(), frame.pmos_top()
    low = n_bottom + um(plan.n_width) + r("Cnt.e") + r("Cnt.a") // 2
    high = p_top - um(plan.p_width) - r("Cnt.e") - r("Cnt.a") // 2
    tracks = []
    y = low
    while y <= high:
        tracks.append(y)
        y += track_pitch()
    return Placement(gate_x, region_x, spans, width, n_bottom, p_top, tracks, offsets)


def jog_regions(rows: Rows, plan: ColumnPlan) -> set[int]:
    """The region under each jog: between its two columns."""
    return {rows.right_region(min(jog.top, jog.bottom)) for jog in plan.jogs}


def contact_tracks(placement: Placement, near: list[Column]) -> set[int]:
    """Tracks where a poly contact keeps Cnt.e from the Activ of these columns' devices (as
    tall as the widest of them in each row)."""
    half = r("Cnt.a") // 2
    n_top = placement.n_bottom + max(um(c.wn) for c in near)
    p_bottom = placement.p_top - max(um(c.wp) for c in near)
    return {t for t, y in enumerate(placement.track_y)
            if y - half >= n_top + r("Cnt.e") and y + half <= p_bottom - r("Cnt.e")}


def pad_tracks(rows: Rows, placement: Placement) -> dict[int, set[int]]:
    """Column -> tracks where a contact on its poly keeps Cnt.e from every Activ nearby (its
    own rows and its neighbours', which a wider neighbour makes taller)."""
    return {column.index: contact_tracks(placement, [
        c for c in rows.columns if abs(c.index - column.index) <= 1
        and rows.group_of_region[rows.left_region[c.index]] == rows.group_of_region[rows.left_region[column.index]]])
        for column in rows.columns}


@functools.lru_cache(maxsize=None)
def _routed(plan: ColumnPlan, pins: tuple[str, ...]):
    """A plan's routing, once per process: the router is deterministic (its fixed seed and
    count of rounds) and takes seconds; every drawing of the plan reads the same result."""
    from elkeep.cells import route
    return route.route(plan, seed=plan.seed, pins=pins)


def draw_flop(cell, layout: db.Layout):
    """A flop's layout from its plan: the plan compared with the hand schematic (refused
    naming how they differ), routed (elkeep.cells.route, the plan's fixed seed) and drawn.
    Returns the cell and its anchors (the damage tests' named shapes)."""
    if cell.plan is None:
        raise PlanError(f"{cell.name}: no column plan")
    differences = same_circuit(cell.plan, cell.name, cell.pins, cell.schematic.read_text())
    if differences:
        raise PlanError(f"{cell.name}: the plan's devices are not the hand schematic's: "
                        f"{'; '.join(differences[:4])}")
    pins = tuple(pin for pin in cell.pins if pin not in cell.supplies)
    try:
        routed = _routed(cell.plan, pins)
    except PlanError as error:
        raise PlanError(f"{cell.name}: {error}") from None
    drawn = draw_plan(cell.plan, routed, layout, cell.name, pins)
    return drawn.cell, drawn.anchors


def plan_netlist(plan: ColumnPlan, name: str, pins: tuple[str, ...]) -> str:
    """The plan's devices as a SPICE subcircuit (one device per row and column, the regions
    either side its drain and source): what the generator compares with the hand
    schematic before it draws (`same_circuit`)."""
    rows = parse(plan)
    lines = [f".SUBCKT {name} {' '.join(pins)}"]
    for column in rows.columns:
        left, right = rows.left_region[column.index], rows.right_region(column.index)
        for row, gate, width, nets, model, bulk in (
                ("P", column.p, column.wp, rows.p_regions, "sg13_lv_pmos", "VDD"),
                ("N", column.n, column.wn, rows.n_regions, "sg13_lv_nmos", "VSS")):
            lines.append(f"M{row}{column.index} {nets[left]} {gate} {nets[right]} {bulk} {model} "
                         f"w={width:g}u l={tech.rule('Gat.a'):g}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def same_circuit(plan: ColumnPlan, name: str, pins: tuple[str, ...], schematic: str) -> list[str]:
    """How the plan's devices differ from the hand schematic's (KLayout's netlist
    comparer, MOS devices by W and L; series devices may swap): [] when they are the
    same circuit."""
    import tempfile
    from pathlib import Path
    problems: list[str] = []
    with tempfile.TemporaryDirectory() as folder:
        netlists = []
        for label, text in (("plan", plan_netlist(plan, name, pins)), ("schematic", schematic)):
            path = Path(folder) / f"{label}.cir"
            path.write_text(text)
            netlist = db.Netlist()
            netlist.read(str(path), db.NetlistSpiceReader())
            netlist.flatten()
            netlist.combine_devices()
            netlists.append(netlist)
        comparer = db.NetlistComparer()
        comparer.on_device_mismatch = lambda a, b: problems.append(
            f"device {a.expanded_name() if a else '-'} / {b.expanded_name() if b else '-'}")
        comparer.on_net_mismatch = lambda a, b: problems.append(
            f"net {a.expanded_name() if a else '-'} / {b.expanded_name() if b else '-'}")
        comparer.on_circuit_mismatch = lambda a, b: problems.append("circuits differ")
        if not comparer.compare(*netlists) and not problems:
            problems.append("the netlists differ")
    return problems


# --------------------------------------------------------------------------- drawing
def _cells_to_boxes(cells: set, xs: list[int], ys: list[int], width: int) -> list[db.Box]:
    """Lines `width` wide through the centres of grid cells, joined where cells touch."""
    half = width // 2
    boxes = []
    for s, t in cells:
        boxes.append(db.Box(xs[s] - half, ys[t] - half, xs[s] + half, ys[t] + half))
        if (s + 1, t) in cells:
            boxes.append(db.Box(xs[s] - half, ys[t] - half, xs[s + 1] + half, ys[t] + half))
        if (s, t + 1) in cells:
            boxes.append(db.Box(xs[s] - half, ys[t] - half, xs[s] + half, ys[t + 1] + half))
    return boxes


@dataclass
class Drawn:
    cell: db.Cell
    anchors: dict[str, db.Box]
    metal2_boxes: int
    pins: dict[str, db.Box]


def draw_plan(plan: ColumnPlan, routed, layout: db.Layout, name: str, pin_nets: tuple[str, ...]) -> Drawn:
    """Draw a routed plan (elkeep.cells.route.route) as cell `name`: the rows' strips, each
    column's poly across the band or its stubs, jogs and links, every net's Metal1, Metal2
    and Via1, the diffusion contacts' lines to their track or rail, pins with their Via1
    landing on a Metal2 track, and the frame (outline, rails, ties, wells, implants)."""
    from elkeep.cells.route import Board
    rows = parse(plan)
    placement = place(rows, plan)
    board = Board(plan, rows, placement, pad_tracks(rows, placement))
    xs, ys = board.x, placement.track_y
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    metal: dict[tuple[str, str], db.Region] = {}
    anchors: dict[str, db.Box] = {}      # named shapes the damage tests break

    def add(layer: str, net: str, x0: int, y0: int, x1: int, y1: int) -> None:
        metal.setdefault((layer, net), db.Region()).insert(db.Box(x0, y0, x1, y1))
    L = um(tech.rule("Gat.a"))
    cnt, cnt_c = r("Cnt.a"), r("Cnt.c")
    band = cnt + 2 * cnt_c                         # one contact's Activ, at the row's outer edge
    p_window = ((placement.p_top - band) / 1000, placement.p_top / 1000)
    n_window = (placement.n_bottom / 1000, (placement.n_bottom + band) / 1000)
    strips = {}
    for group, (first, last) in enumerate(rows.groups):
        regions = [rows.left_region[first]] + [rows.right_region(c) for c in range(first, last + 1)]
        x0 = placement.region_span[regions[0]][0]
        for row, nets, align, y, window, attr in (
                ("P", rows.p_regions, "top", placement.p_top, p_window, "wp"),
                ("N", rows.n_regions, "bottom", placement.n_bottom, n_window, "wn")):
            segments = []
            for k, region in enumerate(regions):
                span = placement.region_span[region]
                is_contacted = contacted(rows, row, region)
                segments.append(Region(nets[region], contact=is_contacted, length=(span[1] - span[0]) / 1000,
                                       contact_span=window if is_contacted else None,
                                       contact_offset=placement.contact_offset[region] / 1000 if is_contacted else None))
                if k < len(regions) - 1:
                    column = rows.columns[first + k]
                    segments.append(Gate(column.p if row == "P" else column.n, getattr(column, attr),
                                         tech.rule("Gat.a")))
            geo = strips[(group, row)] = draw_strip(cell, x0, y, align, row.lower(), segments, metal=False)
            for k, (gx, (gy0, gy1)) in enumerate(zip(geo.gate_x, geo.gate_y)):
                anchors[f"channel_{row}{first + k}"] = db.Box(gx, gy0, gx + L, gy1)
    # poly across the band: straight columns whole, split stubs to their lowest / highest use
    gate_top_n = {}
    gate_bottom_p = {}
    for (group, row), geo in strips.items():
        first = rows.groups[group][0]
        for k, (gy0, gy1) in enumerate(geo.gate_y):
            if row == "N":
                gate_top_n[first + k] = gy1 + r("Gat.c")
            else:
                gate_bottom_p[first + k] = gy0 - r("Gat.c")
    used: dict[tuple[int, str], list[int]] = {}
    for net, pads in routed.pads.items():
        for s, t in pads:
            if s in board.column_at:
                column = rows.columns[board.column_at[s]]
                part = "S" if not column.split else "P" if net == column.p else "N"
                used.setdefault((column.index, part), []).append(ys[t])
    for jog in plan.jogs:
        used.setdefault((jog.top, "P"), []).append(ys[jog.top_track])
        used.setdefault((jog.bottom, "N"), []).append(ys[jog.bottom_track])
    for column in rows.columns:
        x = placement.gate_x[column.index]
        if not column.split:
            canvas.poly(x, gate_top_n[column.index] - r("Gat.c"), x + L, gate_bottom_p[column.index] + r("Gat.c"))
            continue
        p_uses, n_uses = used.get((column.index, "P"), []), used.get((column.index, "N"), [])
        if not p_uses or not n_uses:
            raise PlanError(f"{name}: column {column.index}'s {'P' if not p_uses else 'N'} stub joins nothing")
        canvas.poly(x, min(p_uses) - L // 2, x + L, gate_bottom_p[column.index] + r("Gat.c"))
        canvas.poly(x, gate_top_n[column.index] - r("Gat.c"), x + L, max(n_uses) + L // 2)
    for jog in plan.jogs:
        top_x = placement.gate_x[jog.top] + L // 2
        bottom_x = placement.gate_x[jog.bottom] + L // 2
        middle = board.x[board.region_slot[rows.right_region(min(jog.top, jog.bottom))]]
        y_top, y_bottom = ys[jog.top_track], ys[jog.bottom_track]
        canvas.poly(min(top_x, middle) - L // 2, y_top - L // 2, max(top_x, middle) + L // 2, y_top + L // 2)
        canvas.poly(middle - L // 2, y_bottom - L // 2, middle + L // 2, y_top + L // 2)
        canvas.poly(min(bottom_x, middle) - L // 2, y_bottom - L // 2, max(bottom_x, middle) + L // 2,
                    y_bottom + L // 2)
    for net, cells in routed.links.items():
        for box in _cells_to_boxes(cells, xs, ys, L):
            canvas.poly(box.left, box.bottom, box.right, box.top)
    # poly contacts (gates' and links') with their Metal1; each named for the damage tests
    end = r("M1.c1")
    for net, pads in sorted(routed.pads.items()):
        for number, (s, t) in enumerate(sorted(pads)):
            canvas.poly_contact(xs[s] - cnt // 2, ys[t] - cnt // 2)
            anchors[f"contact_{net}_{number}"] = db.Box(xs[s] - cnt // 2, ys[t] - cnt // 2,
                                                        xs[s] + cnt // 2, ys[t] + cnt // 2)
            add("Metal1", net, xs[s] - cnt // 2 - end, ys[t] - cnt // 2, xs[s] + cnt // 2 + end, ys[t] + cnt // 2)
    # every net's Metal1 on the grid
    line = r("M1.a")
    for net, cells in routed.m1.items():
        for box in _cells_to_boxes(cells, xs, ys, line):
            add("Metal1", net, box.left, box.bottom, box.right, box.top)
    # diffusion contacts: a line from the contact to its track (signal) or to its rail (supply)
    rail = um(tech.RAIL_WIDTH) // 2
    height = um(tech.CELL_HEIGHT)
    for (group, row), geo in strips.items():
        regions = [rows.left_region[rows.groups[group][0]]] + [rows.right_region(c) for c in
                                                              range(rows.groups[group][0], rows.groups[group][1] + 1)]
        for k, region in enumerate(regions):
            if geo.contact_x[k] is None:
                continue
            cx, bottoms = geo.contact_x[k], geo.contact_y[k]
            net = (rows.p_regions if row == "P" else rows.n_regions)[region]
            low, high = bottoms[0] - end, bottoms[-1] + cnt + end
            if net == "VDD":
                add("Metal1", net, cx, low, cx + cnt, height - rail)
            elif net == "VSS":
                add("Metal1", net, cx, rail, cx + cnt, high)
            elif row == "P":
                add("Metal1", net, cx, ys[-1] - line // 2, cx + cnt, high)
                anchors[f"stub_{net}_P{region}"] = db.Box(cx, ys[-1] - line // 2, cx + cnt, high)
            else:
                add("Metal1", net, cx, low, cx + cnt, ys[0] + line // 2)
                anchors[f"stub_{net}_N{region}"] = db.Box(cx, low, cx + cnt, ys[0] + line // 2)
    # Metal2 and Via1
    m2_width = r("Mn.a")
    via = r("V1.a")
    landing1 = via + 2 * r("V1.c1")
    # a landing alone keeps M1.d: as tall as the area wants over its width
    tall1 = max(landing1, 2 * grid_up(tech.rule("M1.d") * 1e6 / landing1 / 2))
    landing2 = via + 2 * r("M2.c1")
    m2_boxes = 0
    for net, cells in routed.m2.items():
        for box in _cells_to_boxes(cells, xs, ys, m2_width):
            add("Metal2", net, box.left, box.bottom, box.right, box.top)
            m2_boxes += 1
    for net, vias in routed.vias.items():
        for s, t in vias:
            x, y = xs[s], ys[t]
            canvas.box("Via1", x - via // 2, y - via // 2, x + via // 2, y + via // 2)
            add("Metal1", net, x - landing1 // 2, y - tall1 // 2, x + landing1 // 2, y + tall1 // 2)
            add("Metal2", net, x - landing2 // 2, y - landing2 // 2, x + landing2 // 2, y + landing2 // 2)
    # pins: a Via1 landing (V1.a + 2 V1.c1 along the Metal2 track, V1.a + 2 V1.c across)
    # centred on the nearest Metal2 track to the pin's cell
    site = um(tech.SITE_WIDTH)
    pin_boxes = {}
    for net in pin_nets:
        (s, t), = routed.pins[net]
        x = round(xs[s] / site) * site
        shape = db.Box(x - landing1 // 2, ys[t] - tall1 // 2, x + landing1 // 2, ys[t] + tall1 // 2)
        add("Metal1", net, shape.left, shape.bottom, shape.right, shape.top)
        pin_boxes[net] = shape
    # each net's metal as one shape, its notches under the spacing rule filled (M1.b, Mn.b)
    for (layer, net), region in sorted(metal.items()):
        gap = (r("M1.b") if layer == "Metal1" else r("Mn.b")) // 2
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(region.merged().sized(gap).sized(-gap))
    frame.draw_frame(cell, placement.width)
    frame.rails_and_labels(cell, placement.width)
    for net, shape in pin_boxes.items():
        frame.label(cell, net, shape)
    return Drawn(cell, anchors, m2_boxes, pin_boxes)
