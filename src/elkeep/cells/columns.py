"""Column plans: a cell written as its PMOS and NMOS rows, left to right, and drawn from
the kit's rules by name.

A row is `net [gate] net [gate] ... net`, `||` a diffusion break; a gate may carry its
width, `[D:0.64]` (um; else the row's default). The P and N rows have the same gates per
group, so gate k of the P row and gate k of the N row share a column: a straight poly
column where their nets agree, two collinear stubs (a split column) where they differ.

Routing is the plan's too, on horizontal tracks in the band between the rows (track 0 the
lowest, `TRACK_PITCH` = M1.a + M1.b apart):
    Trunk(net, track, pins, layer)   a horizontal line joining `pins`: `P3` / `N3` the P /
                                     N diffusion region 3 (regions are numbered left to
                                     right over the whole row), `G5` gate column 5 (a
                                     contact on its poly at the track; for a split column
                                     the stub of that net). A diffusion pin reaches the
                                     track by a vertical line from its contact column.
                                     Layer Metal1 (or Metal2 through Via1, counted).
    Jog(net, top, bottom, ...)       the P stub of split column `top` joined in poly to the
                                     N stub of its neighbour `bottom` under the region
                                     between them (which is drawn long enough).
    Port(net, track)                 the pin: a Via1-sized pad on that track centred on a
                                     Metal2 track (x = k * SITE_WIDTH).
Supply regions go straight to their rail. `solve` finds tracks for a plan's nets (a
search in a grid model of the rules); `draw_plan` draws, then checks every net against
every other on each layer (`check_nets`): a plan that cannot be drawn raises PlanError
naming the nets and the rule.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import klayout.db as db

from elkeep import tech
from elkeep.cells import frame
from elkeep.cells.domino import Canvas, margin, r, site_width
from elkeep.pcells.geometry import Gate, LayoutRuleError, Region, contact_column, draw_strip, grid_up, plan_region
from elkeep.tech import um

SUPPLIES = ("VDD", "VSS")
# how far (dbu) a pin's cell may lie from a Metal2 track (x = k * SITE_WIDTH), its landing
# centred on the track: at a region (its neighbours a gate pitch away beyond the landing's
# kept cells) or at a gate (a wide region beside it leaves room for this much more)
PIN_SLACK = {"region": 100, "gate": 30}
METAL1, METAL2 = "Metal1", "Metal2"


class PlanError(LayoutRuleError):
    """A column plan that cannot be drawn: names the net(s) and the kit rule."""


@dataclass(frozen=True)
class Trunk:
    net: str
    track: int
    pins: tuple[str, ...]
    layer: str = METAL1


@dataclass(frozen=True)
class Jog:
    net: str
    top: int            # the column whose P stub carries the net
    bottom: int         # its neighbour, whose N stub carries it
    top_track: int      # the jog leaves `top` at this track ...
    bottom_track: int   # ... and reaches `bottom` at this one


@dataclass(frozen=True)
class Port:
    net: str
    track: int


@dataclass(frozen=True)
class ColumnPlan:
    p: str
    n: str
    p_width: float = 0.42
    n_width: float = 0.42
    trunks: tuple[Trunk, ...] = ()
    jogs: tuple[Jog, ...] = ()
    ports: tuple[Port, ...] = ()
    # regions drawn long enough that their contact's line keeps M1.b from a gate contact's
    # pad on either neighbour (a line through the band beside a gate that has a pad)
    wide: tuple[int, ...] = ()
    # regions whose P and N contacts of one net are joined by a poly link under the band's
    # middle (drawn long enough for its pads, like a jog's region), so other nets' Metal1
    # passes between them
    links: tuple[int, ...] = ()
    metal2: tuple[str, ...] = ()     # nets the search may put on Metal2 (counted)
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
TRACK_PITCH_RULES = ("M1.a", "M1.b")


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
    Gat.b from the middle); a wide region keeps a gate's contact pad (Cnt.a + 2 M1.c1)
    M1.b from the contact's line."""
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
        gate_side = max(landing + PIN_SLACK["gate"] + r("M1.b") + cnt // 2 - L // 2 - cnt // 2,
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


def place(rows: Rows, plan: ColumnPlan, ports: set[str] = frozenset()) -> Placement:
    L = um(tech.rule("Gat.a"))
    jogged = {rows.right_region(j.top) if j.top < j.bottom else rows.left_region[j.top] for j in plan.jogs}
    jogged |= set(plan.links)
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


# --------------------------------------------------------------------------- the track search
@dataclass(frozen=True)
class Pin:
    kind: str           # "P", "N" (diffusion), "G" (straight column), "GP", "GN" (a split stub), "J" (a jog)
    index: int          # region, column, or jog number

    @property
    def text(self) -> str:
        return {"P": "P", "N": "N", "G": "G", "GP": "G", "GN": "G", "J": "J", "L": "L"}[self.kind] + str(self.index)


class Grid:
    """The search's model of the band: slots left to right (region, gate, region, ...; a
    blocked slot at each diffusion break) by tracks. Metal1 of two nets may not share a
    slot or stand in neighbouring slots on one track (a gate's contact pad and the next
    region's line are M1.b apart only one slot further); tracks are M1.a + M1.b apart;
    Metal2 and a Via1's landing keep the next track too."""

    def __init__(self, rows: Rows, tracks: int, plan: ColumnPlan):
        self.rows, self.tracks = rows, tracks
        self.slot_of_region: dict[int, int] = {}
        self.slot_of_gate: dict[int, int] = {}
        slot = 0
        for group, (first, last) in enumerate(rows.groups):
            if group:
                slot += 1                                   # the break
            self.slot_of_region[rows.left_region[first]] = slot
            for column in range(first, last + 1):
                self.slot_of_gate[column] = slot + 1
                self.slot_of_region[rows.right_region(column)] = slot + 2
                slot += 2
            slot += 1
        self.slots = slot
        self.m1: dict[tuple[int, int], str] = {}
        self.m2: dict[tuple[int, int], str] = {}
        self.keep: dict[tuple[int, int], str] = {}         # Via1 landings' surroundings
        self.stub_low: dict[int, int] = {}                 # split column -> lowest P pad track
        self.stub_high: dict[int, int] = {}                # split column -> highest N pad track
        self.jogs = plan.jogs
        jogged = {rows.right_region(j.top) if j.top < j.bottom else rows.left_region[j.top] for j in plan.jogs}
        self.wide_slots = {self.slot_of_region[region] for region in set(plan.wide) | jogged}

    def slot(self, pin: Pin) -> int:
        if pin.kind in ("P", "N", "L"):
            return self.slot_of_region[pin.index]
        return self.slot_of_gate[pin.index]


def net_pins(rows: Rows, plan: ColumnPlan) -> dict[str, list[Pin]]:
    pins: dict[str, list[Pin]] = {}
    jogged = {}
    for number, jog in enumerate(plan.jogs):
        jogged[("GP", jog.top)] = number
        jogged[("GN", jog.bottom)] = number
    for region, net in enumerate(rows.p_regions):
        if net not in SUPPLIES and contacted(rows, "P", region):
            pins.setdefault(net, []).append(Pin("P", region))
    for region, net in enumerate(rows.n_regions):
        if net not in SUPPLIES and contacted(rows, "N", region):
            pins.setdefault(net, []).append(Pin("N", region))
    for column in rows.columns:
        if not column.split:
            pins.setdefault(column.p, []).append(Pin("G", column.index))
            continue
        for kind, net in (("GP", column.p), ("GN", column.n)):
            if (kind, column.index) in jogged:
                jog = Pin("J", jogged[(kind, column.index)])
                if jog not in pins.setdefault(net, []):
                    pins[net].append(jog)
            else:
                pins.setdefault(net, []).append(Pin(kind, column.index))
    return pins


def pad_tracks(rows: Rows, placement: Placement) -> dict[int, set[int]]:
    """Column -> tracks where a contact on its poly keeps Cnt.e from every Activ nearby (its
    own rows and its neighbours', which a wider neighbour makes taller)."""
    allowed = {}
    half = r("Cnt.a") // 2
    for column in rows.columns:
        near = [c for c in rows.columns if abs(c.index - column.index) <= 1
                and rows.group_of_region[rows.left_region[c.index]] == rows.group_of_region[rows.left_region[column.index]]]
        n_top = placement.n_bottom + max(um(c.wn) for c in near)
        p_bottom = placement.p_top - max(um(c.wp) for c in near)
        allowed[column.index] = {t for t, y in enumerate(placement.track_y)
                                 if y - half >= n_top + r("Cnt.e") and y + half <= p_bottom - r("Cnt.e")}
    return allowed


class Search:
    """Tracks for every net's trunks: a depth-first search over each net's options (one
    Metal1 trunk; for a net of both rows with a straight gate, a trunk over each row's pins
    joined by that gate's poly; one Metal2 trunk), in that order, nets with the widest span
    first; at most `limit` steps (a count, so the result never depends on the machine)."""

    def __init__(self, rows: Rows, plan: ColumnPlan, placement: Placement, limit: int = 200000):
        self.rows, self.plan = rows, plan
        self.T = len(placement.track_y)
        self.grid = Grid(rows, self.T, plan)
        self.pads = pad_tracks(rows, placement)
        self.pins = net_pins(rows, plan)
        self.limit, self.steps = limit, 0
        self.ports = {port.net: port.track for port in plan.ports}
        for jog in plan.jogs:
            self.grid.stub_low[jog.top] = jog.top_track
            self.grid.stub_high[jog.bottom] = jog.bottom_track

    # one trunk's cells and conditions
    def trunk_cells(self, net: str, trunk: Trunk):
        g, T = self.grid, self.T
        t = trunk.track
        cells = []          # (layer, slot, track)
        keep = []           # cells other nets' Metal1 may not use
        stubs = []          # (column, "low"/"high", track)
        pins = [self._pin(text, net) for text in trunk.pins]
        slots = [g.slot(p) if p.kind != "J" else g.slot_of_gate[self._jog_column(p, t)] for p in pins]
        if any(s is None for s in slots):
            return None
        lo, hi = min(slots), max(slots)
        layer = "m2" if trunk.layer == METAL2 else "m1"
        for s in range(lo, hi + 1):
            cells.append((layer, s, t))
            if layer == "m2":
                cells += [("m2", s, k) for k in (t - 1, t + 1) if 0 <= k < T]
        for pin, s in zip(pins, slots):
            if pin.kind == "P":
                cells += [("m1", s, k) for k in range(t, T)]
            elif pin.kind == "N":
                cells += [("m1", s, k) for k in range(0, t + 1)]
            elif pin.kind == "L":
                cells.append(("m1", s, t))
            else:
                column = self._column_of(pin, t)
                if t not in self.pads[column]:
                    return None
                cells.append(("m1", s, t))
                kind = pin.kind if pin.kind != "J" else ("GP" if column == self.plan.jogs[pin.index].top else "GN")
                if kind == "GP":
                    stubs.append((column, "low", t))
                elif kind == "GN":
                    stubs.append((column, "high", t))
            if layer == "m2":
                keep += [(s + ds, t + dt) for ds in (-1, 0, 1) for dt in (-1, 0, 1)
                         if 0 <= t + dt < T and (not ds or not ({s, s + ds} & g.wide_slots))]
        return cells, keep, stubs

    def _pin(self, text: str, net: str) -> Pin:
        kind, index = text[0], int(text[1:])
        if kind == "G":
            column = self.rows.columns[index]
            if not column.split:
                return Pin("G", index)
            return Pin("GP" if column.p == net else "GN", index)
        return Pin(kind, index)

    def _jog_column(self, pin: Pin, track: int) -> int:
        jog = self.plan.jogs[pin.index]
        return jog.top if track >= jog.top_track else jog.bottom

    def _column_of(self, pin: Pin, track: int) -> int:
        return self._jog_column(pin, track) if pin.kind == "J" else pin.index

    def fits(self, net: str, cells, keep, stubs) -> bool:
        g = self.grid
        for layer, s, t in cells:
            if not 0 <= t < self.T:
                return False
            table = g.m1 if layer == "m1" else g.m2
            for ds in (-1, 0, 1):
                if ds and layer == "m1" and (s in g.wide_slots or s + ds in g.wide_slots):
                    continue
                other = table.get((s + ds, t))
                if other is not None and other != net:
                    return False
            if layer == "m1" and g.keep.get((s, t), net) != net:
                return False
        for s, t in keep:
            if g.m1.get((s, t), net) != net:
                return False
        for column, side, t in stubs:
            low = min([t] + [v for k, v in [(column, g.stub_low.get(column))] if v is not None]) if side == "low" \
                else g.stub_low.get(column)
            high = max([t] + [v for v in [g.stub_high.get(column)] if v is not None]) if side == "high" \
                else g.stub_high.get(column)
            if low is not None and high is not None and low - high < 2:
                return False
        return True

    def put(self, net, cells, keep, stubs) -> list:
        g, undo = self.grid, []
        for layer, s, t in cells:
            table = g.m1 if layer == "m1" else g.m2
            if (s, t) not in table:
                table[(s, t)] = net
                undo.append((table, (s, t)))
        for s, t in keep:
            if (s, t) not in g.keep:
                g.keep[(s, t)] = net
                undo.append((g.keep, (s, t)))
        for column, side, t in stubs:
            table = g.stub_low if side == "low" else g.stub_high
            old = table.get(column)
            new = t if old is None else (min(old, t) if side == "low" else max(old, t))
            undo.append(("stub", table, column, old))
            table[column] = new
        return undo

    @staticmethod
    def take_back(undo: list) -> None:
        for entry in reversed(undo):
            if entry[0] == "stub":
                _, table, column, old = entry
                if old is None:
                    table.pop(column, None)
                else:
                    table[column] = old
            else:
                table, key = entry
                del table[key]

    @staticmethod
    def _text(pin: Pin) -> str:
        return f"G{pin.index}" if pin.kind in ("GP", "GN") else pin.text

    def options(self, net: str) -> list[tuple[Trunk, ...]]:
        pins = self.pins[net]
        texts = [self._text(p) for p in pins]
        tracks = [self.ports[net]] if net in self.ports else list(range(self.T))
        found = [(Trunk(net, t, tuple(texts)),) for t in tracks]
        p_side = [p for p in pins if p.kind == "P"]
        n_side = [p for p in pins if p.kind == "N"]
        joints = [p for p in pins if p.kind in ("G", "J")]
        joints += [Pin("L", p.index) for p in p_side if p.index in self.plan.links
                   and Pin("N", p.index) in n_side]
        if p_side and n_side and joints:
            for joint in joints:
                high = tuple(self._text(p) for p in pins if p.kind in ("P", "G", "GP", "J")) \
                    + ((joint.text,) if joint.kind == "L" else ())
                low = tuple(self._text(p) for p in pins if p.kind in ("N", "GN")) + (joint.text,)
                for t1 in range(self.T):
                    for t2 in range(t1):
                        found.append((Trunk(net, t1, high), Trunk(net, t2, low)))
        if net in self.plan.metal2:
            found += [(Trunk(net, t, tuple(texts), METAL2),) for t in tracks]
        return found

    def run(self) -> dict[str, tuple[Trunk, ...]] | None:
        nets = [n for n in self.pins if len(self.pins[n]) > 1 or n in self.ports]
        span = {n: max(self.grid.slot(p) if p.kind != "J" else self.grid.slot_of_gate[self.plan.jogs[p.index].top]
                       for p in self.pins[n])
                - min(self.grid.slot(p) if p.kind != "J" else self.grid.slot_of_gate[self.plan.jogs[p.index].top]
                      for p in self.pins[n]) for n in nets}
        order = sorted(nets, key=lambda n: (-span[n], n))
        chosen: dict[str, tuple[Trunk, ...]] = {}
        self.order, self.deepest, self.at_deepest = order, 0, {}

        def step(k: int) -> bool:
            if k > self.deepest:
                self.deepest, self.at_deepest = k, dict(chosen)
            if k == len(order):
                return True
            net = order[k]
            for option in self.options(net):
                self.steps += 1
                if self.steps > self.limit:
                    return False
                undo, ok = [], True
                for trunk in option:
                    laid = self.trunk_cells(net, trunk)
                    if laid is None or not self.fits(net, *laid):
                        ok = False
                        break
                    undo += self.put(net, *laid)
                if ok:
                    chosen[net] = option
                    if step(k + 1):
                        return True
                    del chosen[net]
                self.take_back(undo)
            return False

        return chosen if step(0) else None


def solve(plan: ColumnPlan, limit: int = 200000) -> dict[str, tuple[Trunk, ...]]:
    """Tracks for every routed net of `plan` (Search), or PlanError naming the first net the
    search could not place beside the ones before it, and the rule its model keeps (M1.b
    between two nets' Metal1 on a track; a Via1's landing; Gat.b between a split column's
    stubs)."""
    rows = parse(plan)
    search = Search(rows, plan, place(rows, plan), limit)
    found = search.run()
    if found is None:
        stuck = search.order[search.deepest] if search.deepest < len(search.order) else "?"
        placed = ", ".join(f"{net} on {'/'.join(str(t.track) for t in trunks)}"
                           for net, trunks in search.at_deepest.items())
        reason = "the step limit" if search.steps > limit else "every option"
        raise PlanError(f"no tracks for net {stuck} beside {placed or 'no other net'} "
                        f"({search.T} tracks, M1.b between nets, Gat.b "
                        f"between a split column's stubs; {reason} tried, {search.steps} steps)")
    return found


def draw_flop(cell, layout: db.Layout):
    """A flop's layout from its plan: the track search's result drawn. The drawing steps
    (strips, lines, pads, jogs, pins) are not written yet; a plan without tracks for every
    net is refused here, naming the net."""
    if cell.plan is None:
        raise PlanError(f"{cell.name}: no column plan")
    try:
        solve(cell.plan)
    except PlanError as error:
        raise PlanError(f"{cell.name}: {error}") from None
    raise PlanError(f"{cell.name}: the column-plan drawing steps are not written yet")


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
            strips[(group, row)] = draw_strip(cell, x0, y, align, row.lower(), segments, metal=False)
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
    half_pad = pad_reach()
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
    # poly contacts (gates' and links') with their Metal1
    end = r("M1.c1")
    for net, pads in routed.pads.items():
        for s, t in pads:
            canvas.poly_contact(xs[s] - cnt // 2, ys[t] - cnt // 2)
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
            else:
                add("Metal1", net, cx, low, cx + cnt, ys[0] + line // 2)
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
    return Drawn(cell, {}, m2_boxes, pin_boxes)
