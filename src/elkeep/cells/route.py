"""The column plans' router: every net of a plan joined on a grid of the band between the
rows, in Metal1, the gates' own poly and (at a cost, counted) Metal2.

The grid: slots left to right (a region, a gate, a region, ...; one more slot at each
diffusion break) by tracks (elkeep.cells.columns.place). Its rules are the kit's, read
at the grid's pitches:
  - Metal1 of two nets never in one cell, nor in neighbouring slots of one track (a gate
    contact's pad, Cnt.a + 2 M1.c1 wide, and the next region's line are closer than M1.b)
    unless one of the two slots is a region drawn wide for it; tracks are M1.a + M1.b apart.
  - A diffusion contact's line enters the band at its region's slot, from the top track
    (P row) or the bottom one (N row).
  - A gate is reached by a contact on its poly (a pad) at a track its column allows (Cnt.e
    from every Activ near it); a straight column's poly is the net at every track, a split
    column's P stub above its split and N stub below (Gat.b between the stubs' pads), a
    jog joins a P stub to its neighbour's N stub. Poly carries a net up and down its column.
  - A wide region without a jog may carry a poly link (a contact at each end, Gat.b from
    the gates beside it and from another net's link), so other nets' Metal1 passes between
    a net's P and N contacts there.
  - Metal2 (Mn.a, Mn.b: a track's neighbours kept) through Via1 (its landings, V1.a +
    2 V1.c1, keep their neighbours' Metal1; none in a wide region), costed ten times
    Metal1 so it is used only where Metal1 is not; a pin is a Via1 landing on a Metal2
    track (x = k * SITE_WIDTH), reached like a terminal.
Negotiated routing (as FPGA routers do): every round routes every net, in an order
shuffled from the fixed seed, each as a tree grown by A* from its first terminal to the
nearest one not yet joined, other nets' cells shared at a price; after each round the
cells still fought over cost more (history) and sharing costs more (pressure), until no
two nets break a rule or `rounds` rounds have run (a count: the result never depends on
the machine).
"""
from __future__ import annotations

import heapq
import random
from dataclasses import dataclass, field

from elkeep import tech
from elkeep.cells.columns import (ColumnPlan, PlanError, Rows, SUPPLIES, contact_tracks, contacted, jog_regions,
                                  pad_tracks, parse, place)

M1, M2, POLY = "m1", "m2", "poly"
COST = {M1: 1.0, M2: 10.0, POLY: 0.5, "pad": 2.0, "via": 20.0}
PRESSURE_START, PRESSURE_GROWTH, PRESSURE_CAP, HISTORY_STEP = 0.5, 1.1, 100.0, 1.0
EDGE_TRACK = 3.0


@dataclass
class Routed:
    """Per net: its Metal1, Metal2 and poly-contact (pad) cells, its Via1 cells."""
    m1: dict[str, set] = field(default_factory=dict)
    m2: dict[str, set] = field(default_factory=dict)
    pads: dict[str, set] = field(default_factory=dict)
    vias: dict[str, set] = field(default_factory=dict)
    links: dict[str, set] = field(default_factory=dict)     # poly in wide regions
    pins: dict[str, set] = field(default_factory=dict)      # each pin's Via1 landing cell
    order: list[str] = field(default_factory=list)
    rounds: int = 0

    def metal2_cells(self) -> int:
        return sum(len(cells) for cells in self.m2.values())


class Board:
    def __init__(self, plan: ColumnPlan, rows: Rows, placement, allowed_pads: dict[int, set[int]]):
        tracks = len(placement.track_y)
        self.plan, self.rows, self.T = plan, rows, tracks
        self.region_slot, self.gate_slot = {}, {}
        slot = 0
        for group, (first, last) in enumerate(rows.groups):
            if group:
                slot += 1
            self.region_slot[rows.left_region[first]] = slot
            for column in range(first, last + 1):
                self.gate_slot[column] = slot + 1
                self.region_slot[rows.right_region(column)] = slot + 2
                slot += 2
            slot += 1
        self.S = slot
        self.column_at = {s: c for c, s in self.gate_slot.items()}
        # x (dbu) of each slot: a region's contact centre, a gate's centre, a break's middle
        half = round(tech.rule("Gat.a") * 1000) // 2
        self.x = [0] * slot
        for region, s in self.region_slot.items():
            self.x[s] = placement.region_x[region]
        for column, s in self.gate_slot.items():
            self.x[s] = placement.gate_x[column] + half
        for s in range(slot):
            if s not in self.column_at and s not in self.region_slot.values():
                self.x[s] = (self.x[s - 1] + self.x[s + 1]) // 2
        jogged = jog_regions(rows, plan)
        self.wide = {self.region_slot[r] for r in set(plan.wide) | jogged}
        # poly links: wide regions without a jog, at tracks whose contact keeps Cnt.e from the
        # region's own Activ (as tall as its taller neighbour in each row)
        self.link_tracks: dict[int, set[int]] = {
            self.region_slot[region]: contact_tracks(placement, [
                c for c in rows.columns if region in (rows.left_region[c.index], rows.right_region(c.index))])
            for region in set(plan.wide) - jogged}
        self.allowed_pads = allowed_pads
        # poly: (slot, track) -> net, for each gate column's stubs
        self.poly: dict[tuple[int, int], str] = {}
        mid = tracks // 2
        jog_top = {j.top: j for j in plan.jogs}
        jog_bottom = {j.bottom: j for j in plan.jogs}
        self.poly_links: dict[tuple[int, int], list[tuple[int, int]]] = {}
        for column in rows.columns:
            s = self.gate_slot[column.index]
            if not column.split:
                for t in range(tracks):
                    self.poly[(s, t)] = column.p
                continue
            p_low = jog_top[column.index].top_track if column.index in jog_top else mid + 1
            n_high = jog_bottom[column.index].bottom_track if column.index in jog_bottom else mid - 1
            if column.index in jog_bottom:
                p_low = max(p_low, n_high + 2)
            if column.index in jog_top:
                n_high = min(n_high, p_low - 2)
            for t in range(p_low, tracks):
                self.poly[(s, t)] = column.p
            for t in range(0, n_high + 1):
                self.poly[(s, t)] = column.n
        for jog in plan.jogs:
            a = (self.gate_slot[jog.top], jog.top_track)
            b = (self.gate_slot[jog.bottom], jog.bottom_track)
            self.poly_links.setdefault(a, []).append(b)
            self.poly_links.setdefault(b, []).append(a)
        self.use1: dict[tuple[int, int], list[str]] = {}    # the nets in each Metal1 cell
        self.use2: dict[tuple[int, int], list[str]] = {}
        self.keepers: dict[tuple[int, int], list[str]] = {}  # Via1 landings' surroundings
        self.reserved: dict[tuple[int, int], str] = {}     # where diffusion contacts enter
        self.history: dict[tuple[str, int, int], float] = {}
        self.usep: dict[tuple[int, int], list[str]] = {}       # poly links in wide regions
        self.polypads: dict[tuple[int, int], list[str]] = {}   # poly contacts (gates' and links')
        self.region_slots = set(self.region_slot.values())
        self.pressure = 0.5

    def apart(self, a: int, b: int) -> bool:
        """Neighbouring slots a wide region keeps M1.b apart: the region and a gate beside it."""
        return (a in self.wide and b in self.column_at) or (b in self.wide and a in self.column_at)

    def pad_ok(self, net: str, s: int, t: int) -> bool:
        column = self.column_at.get(s)
        return column is not None and self.poly.get((s, t)) == net and t in self.allowed_pads[column]


def terminals(board: Board) -> dict[str, list[list[tuple]]]:
    """Per net, its terminals: each a list of grid states any of which joins it."""
    rows, found = board.rows, {}
    for region, net in enumerate(rows.p_regions):
        if net not in SUPPLIES and contacted(rows, "P", region):
            found.setdefault(net, []).append([(M1, board.region_slot[region], board.T - 1)])
    for region, net in enumerate(rows.n_regions):
        if net not in SUPPLIES and contacted(rows, "N", region):
            found.setdefault(net, []).append([(M1, board.region_slot[region], 0)])
    for column in rows.columns:
        s = board.gate_slot[column.index]
        for net in dict.fromkeys((column.p, column.n)):
            cells = sorted((POLY, s, t) for (s2, t), n in board.poly.items() if s2 == s and n == net)
            if cells:
                found.setdefault(net, []).append(cells)
    # a jog joins its two stubs: one terminal
    for jog in board.plan.jogs:
        top = [term for term in found[jog.net] if term and term[0][0] == POLY
               and term[0][1] == board.gate_slot[jog.top]]
        bottom = [term for term in found[jog.net] if term and term[0][0] == POLY
                  and term[0][1] == board.gate_slot[jog.bottom]]
        if top and bottom:
            found[jog.net].remove(top[0])
            found[jog.net].remove(bottom[0])
            found[jog.net].append(top[0] + bottom[0])
    return found


def _m1_conflicts(board: Board, net: str, s: int, t: int) -> int:
    """Other nets' Metal1 this cell would break a rule with (the cell, its neighbours on the
    track unless a wide region stands between, a Via1's surroundings)."""
    count = 0
    for ds in (-1, 0, 1):
        if ds and board.apart(s, s + ds):
            continue
        users = board.use1.get((s + ds, t), ())
        count += sum(1 for other in users if other != net)
    count += sum(1 for other in board.keepers.get((s, t), ()) if other != net)
    return count


def _link_conflicts(board: Board, net: str, s: int, t: int) -> int:
    """A poly link in a wide region: another net's link in the cell or the next track
    (their pads, Cnt.a + 2 Cnt.d, closer than Gat.b)."""
    return sum(1 for dt in (-1, 0, 1) for other in board.usep.get((s, t + dt), ()) if other != net)


def _pad_cost(board: Board, net: str, s: int, t: int) -> float:
    return COST["pad"] * (1.0 + board.history.get(("pad", s, t), 0.0)) \
        * (1.0 + board.pressure * _pad_conflicts(board, net, s, t))


def _pad_conflicts(board: Board, net: str, s: int, t: int) -> int:
    """A poly contact beside another net's poly contact one slot away on its track (a link's
    pad in a wide region and a gate's pad: Gat.b)."""
    return sum(1 for ds in (-1, 1) for dt in (-1, 0, 1) for other in board.polypads.get((s + ds, t + dt), ())
               if other != net)


def _m2_conflicts(board: Board, net: str, s: int, t: int) -> int:
    return sum(1 for ds, dt in ((0, 0), (-1, 0), (1, 0), (0, -1), (0, 1))
               for other in board.use2.get((s + ds, t + dt), ()) if other != net)


def _enter(board: Board, net: str, layer: str, s: int, t: int) -> float | None:
    """The cost of one more cell of `net` (None: never: off the grid, a diffusion contact's
    entry of another net); other nets' cells cost by how often the cell was fought over."""
    if not (0 <= s < board.S and 0 <= t < board.T):
        return None
    if layer == M1:
        if board.reserved.get((s, t), net) != net:
            return None
        for ds in (-1, 1):
            if not board.apart(s, s + ds) and board.reserved.get((s + ds, t), net) != net:
                return None
        conflicts = _m1_conflicts(board, net, s, t)
    elif layer == M2:
        conflicts = _m2_conflicts(board, net, s, t)
    elif s in board.column_at:
        conflicts = 0
    else:
        if t not in board.link_tracks.get(s, ()):
            return None
        conflicts = _link_conflicts(board, net, s, t)
    history = board.history.get((layer, s, t), 0.0)
    return COST[layer] * (1.0 + history) * (1.0 + board.pressure * conflicts)


def _neighbours(board: Board, net: str, state):
    layer, s, t = state
    if layer in (M1, M2):
        for ds, dt in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            step = _enter(board, net, layer, s + ds, t + dt)
            if step is not None:
                # along the outer tracks the rows' contacts enter the band: dearer
                if ds and layer == M1 and t in (0, board.T - 1):
                    step *= EDGE_TRACK
                yield (layer, s + ds, t + dt), step
        other = M2 if layer == M1 else M1
        step = _enter(board, net, other, s, t) if s not in board.wide else None
        if step is not None:
            yield (other, s, t), step + COST["via"]
        if layer == M1 and board.pad_ok(net, s, t):
            yield (POLY, s, t), _pad_cost(board, net, s, t)
        if layer == M1 and s in board.link_tracks:
            step = _enter(board, net, POLY, s, t)
            if step is not None:
                yield (POLY, s, t), step + _pad_cost(board, net, s, t)
    elif s not in board.column_at:                 # a link in a wide region
        for dt in (1, -1):
            step = _enter(board, net, POLY, s, t + dt)
            if step is not None:
                yield (POLY, s, t + dt), step
        step = _enter(board, net, M1, s, t)
        if step is not None:
            yield (M1, s, t), step + _pad_cost(board, net, s, t)
    else:
        for dt in (1, -1):
            if board.poly.get((s, t + dt)) == net:
                yield (POLY, s, t + dt), COST[POLY]
        for other in board.poly_links.get((s, t), ()):
            yield (POLY, *other), COST[POLY]
        if board.pad_ok(net, s, t):
            step = _enter(board, net, M1, s, t)
            if step is not None:
                yield (M1, s, t), step + _pad_cost(board, net, s, t)


def _path(board: Board, net: str, sources: set, targets: set):
    goal_cells = {(s, t) for _, s, t in targets}

    def estimate(state):
        return min(abs(state[1] - s) + abs(state[2] - t) for s, t in goal_cells)

    queue = [(estimate(state), 0.0, state) for state in sorted(sources)]
    heapq.heapify(queue)
    cost = {state: 0.0 for state in sources}
    came: dict = {}
    while queue:
        _, spent, state = heapq.heappop(queue)
        if state in targets:
            path = [state]
            while path[-1] in came:
                path.append(came[path[-1]])
            return path[::-1]
        if spent > cost.get(state, float("inf")):
            continue
        for nxt, step in _neighbours(board, net, state):
            total = spent + step
            if total < cost.get(nxt, float("inf")):
                cost[nxt] = total
                came[nxt] = state
                heapq.heappush(queue, (total + estimate(nxt), total, nxt))
    return None


def _route_net(board: Board, net: str, terms: list, pin_terminal=None) -> tuple[set, set, set] | None:
    """The net's tree: its cells (layer, slot, track), pads and vias; None if a terminal
    cannot be reached at any cost."""
    pending = list(terms)
    first = pending.pop(0)
    pin_term = pin_terminal
    tree, pads, vias = set(first), set(), set()
    while pending:
        targets = {state for term in pending for state in term}
        path = _path(board, net, tree, targets)
        if path is None:
            return None
        for before, state in zip(path, path[1:]):
            if {before[0], state[0]} == {M1, POLY}:
                pads.add(state[1:])
            if {before[0], state[0]} == {M1, M2}:
                vias.add(state[1:])
        tree |= set(path)
        reached = next(term for term in pending if path[-1] in term)
        pending.remove(reached)
        if reached is pin_term:
            vias.add(("pin",) + path[-1][1:])
        else:
            tree |= set(reached)
    return tree, pads, vias


def _occupy(board: Board, net: str, tree: set, vias: set, sign: int, pads: set = frozenset()) -> None:
    for s, t in pads:
        users = board.polypads.setdefault((s, t), [])
        users.append(net) if sign > 0 else users.remove(net)
    for layer, s, t in tree:
        table = board.use1 if layer == M1 else board.use2 if layer == M2 else \
            board.usep if s not in board.column_at else None
        if table is not None:
            users = table.setdefault((s, t), [])
            users.append(net) if sign > 0 else users.remove(net)
    for *_, s, t in vias:
        for ds in (-1, 0, 1):
            for dt in (-1, 0, 1):
                if ds and board.apart(s, s + ds):
                    continue
                users = board.keepers.setdefault((s + ds, t + dt), [])
                users.append(net) if sign > 0 else users.remove(net)


def _overused(board: Board) -> list[tuple[str, int, int]]:
    """Cells where two nets break a rule: the negotiation's remaining conflicts."""
    found = []
    for label, table, breaks in ((M1, board.use1, _m1_conflicts), (M2, board.use2, _m2_conflicts),
                                 (POLY, board.usep, _link_conflicts), ("pad", board.polypads, _pad_conflicts)):
        found += [(label, s, t) for (s, t), users in table.items()
                  if any(breaks(board, net, s, t) for net in set(users))]
    return sorted(found)


# how far (dbu) a pin's cell may lie from a Metal2 track (x = k * SITE_WIDTH), its landing
# centred on the track: at a region (its neighbours a gate pitch away beyond the landing's
# kept cells) or at a gate (the next region's line half a pitch away)
from elkeep.cells.columns import PIN_SLACK  # noqa: E402 (the placement keeps room for it)


def pin_cells(board: Board) -> list[tuple]:
    """Metal1 cells whose line lies within PIN_SLACK of a Metal2 track: where a pin's Via1
    landing (V1.a + 2 V1.c1 along the track) can sit on it."""
    site = round(tech.SITE_WIDTH * 1000)
    near = [s for s in range(board.S) if s not in board.wide
            and abs(board.x[s] - round(board.x[s] / site) * site)
            <= PIN_SLACK["gate" if s in board.column_at else "region"]]
    return [(M1, s, t) for s in near for t in range(board.T)]


def route(plan: ColumnPlan, rounds: int = 600, seed: int = 1, pins: tuple[str, ...] = ()) -> Routed:
    """Negotiated routing: every net routed, its cells shared at a price; after each round
    the cells still fought over cost more (history) and sharing costs more (pressure),
    until no two nets break a rule or `rounds` rounds have run."""
    rows = parse(plan)
    placement = place(rows, plan)
    allowed = pad_tracks(rows, placement)
    board = Board(plan, rows, placement, allowed)
    terms = terminals(board)
    for net, found in terms.items():
        for term in found:
            if term[0][0] == M1:
                board.reserved[term[0][1:]] = net
    landing = pin_cells(board)
    if pins and not landing:
        raise PlanError(f"no slot of the band lies within {PIN_SLACK} dbu of a Metal2 track "
                        f"(x = k * {tech.SITE_WIDTH} um): no pin landing for {', '.join(pins)}")
    for net in pins:
        if net not in terms:
            raise PlanError(f"pin {net} reaches no device of the plan")
        terms[net].append(landing)              # the last terminal: reached by a path's end
    nets = sorted(net for net, found in terms.items() if len(found) > 1)
    for net in nets:
        if any(not term for term in terms[net]):
            raise PlanError(f"net {net} has a terminal with no cell in the band (a stub with no track)")
    trees: dict[str, tuple] = {}
    conflicts: list = []
    shuffle = random.Random(seed)
    for number in range(rounds):
        board.pressure = min(PRESSURE_START * PRESSURE_GROWTH ** number, PRESSURE_CAP)
        order = list(nets)
        shuffle.shuffle(order)
        for net in order:
            if net in trees:
                _occupy(board, net, trees[net][0], trees[net][2], -1, trees[net][1])
            found = _route_net(board, net, terms[net], terms[net][-1] if net in pins else None)
            if found is None:
                raise PlanError(f"net {net} cannot reach all its terminals (its gates' pads, "
                                "Cnt.e from Activ, or its contacts' lines)")
            trees[net] = found
            _occupy(board, net, found[0], found[2], +1, found[1])
        conflicts = _overused(board)
        if not conflicts:
            routed = Routed(order=nets, rounds=number + 1)
            for net, (tree, pads, vias) in trees.items():
                routed.m1[net] = {(s, t) for layer, s, t in tree if layer == M1}
                routed.m2[net] = {(s, t) for layer, s, t in tree if layer == M2}
                routed.pads[net] = pads
                routed.vias[net] = {v for v in vias if v[0] != "pin"}
                routed.pins[net] = {v[1:] for v in vias if v[0] == "pin"}
                routed.links[net] = {(s, t) for layer, s, t in tree if layer == POLY and s not in board.column_at}
            return routed
        for cell in conflicts:
            board.history[cell] = board.history.get(cell, 0.0) + HISTORY_STEP
    where = ", ".join(f"{layer} slot {s} track {t} ({'/'.join(sorted(set(board.use1.get((s, t), []) if layer == M1 else board.use2.get((s, t), []))))})"
                      for layer, s, t in conflicts[:4])
    raise PlanError(f"no routing in {rounds} rounds: {len(conflicts)} cells still shared, e.g. {where} "
                    "(M1.b between nets' Metal1; Mn.b between Metal2)")


# ---------------------------------------------------------------- a search kept as a record
# A search over seeds costs minutes (each seed up to `rounds` rounds); `main --out` keeps its
# outcome with the sums of what it ran on: the plan, the router's grid (the rules read into
# slots, tracks, pads, links and the diffusion contacts' entries) and the router's settings.
# tests/test_14_route_record.py recomputes the sums and routes one seed again.

SEARCH_SUMS = ("plan", "grid", "settings")


def outcome(plan: ColumnPlan, seed: int, rounds: int, pins: tuple[str, ...]) -> str:
    """One seed's line: routed (rounds, Metal2 cells) or the router's refusal."""
    try:
        routed = route(plan, rounds=rounds, seed=seed, pins=pins)
        return f"seed {seed}: routed in {routed.rounds} rounds, {routed.metal2_cells()} Metal2 cells"
    except PlanError as error:
        return f"seed {seed}: {error}"


def search_sums(plan: ColumnPlan, rounds: int, pins: tuple[str, ...], metal2_cost: float) -> dict[str, str]:
    """sha256 of the plan, of the grid the router searches (Board and terminals) and of its
    settings (costs, pressure, history, pin slack, rounds, pins)."""
    import hashlib
    rows = parse(plan)
    placement = place(rows, plan)
    board = Board(plan, rows, placement, pad_tracks(rows, placement))
    grid = repr((board.S, board.T, board.x, sorted(board.wide), sorted(board.poly.items()),
                 sorted((k, sorted(v)) for k, v in board.allowed_pads.items()),
                 sorted((k, sorted(v)) for k, v in board.link_tracks.items()),
                 sorted(board.poly_links.items()), placement.track_y, terminals(board)))
    costs = dict(COST, **{M2: metal2_cost, "via": metal2_cost})
    settings = repr((sorted(costs.items()), PRESSURE_START, PRESSURE_GROWTH, PRESSURE_CAP, HISTORY_STEP,
                     EDGE_TRACK, sorted(PIN_SLACK.items()), rounds, pins))
    return {key: hashlib.sha256(text.encode()).hexdigest()
            for key, text in (("plan", repr(plan)), ("grid", grid), ("settings", settings))}


def record_text(command: str, sums: dict[str, str], lines: list[str]) -> str:
    return "\n".join(["# A routing search kept with the sums of what it ran on", "",
                      f"Written by `{command}`. tests/test_14_route_record.py recomputes the sums (a changed",
                      "one fails: run the command again) and routes seed 1 again, whose line must be the same.",
                      "", *[f"{key} sha256 {sums[key]}" for key in SEARCH_SUMS], "", *lines, ""])


def read_record(path) -> tuple[str, dict[str, str], list[str]]:
    """(command, sums, seed lines) of a record; PlanError naming what is missing or garbled."""
    import re
    from pathlib import Path
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"no search record {path}")
    text = path.read_text()
    command = re.search(r"^Written by `([^`]+)`", text, re.M)
    sums = dict(re.findall(r"^(plan|grid|settings) sha256 ([0-9a-f]{64})$", text, re.M))
    lines = re.findall(r"^seed \d+: .+$", text, re.M)
    if not command or set(sums) != set(SEARCH_SUMS) or not lines:
        raise PlanError(f"{path}: no command, not the sums {list(SEARCH_SUMS)} or no seed line")
    return command[1], sums, lines


def sum_problems(recorded: dict[str, str], current: dict[str, str], command: str) -> list[str]:
    """Each sum of a record that differs from the one computed now, named with the command
    that writes the record again."""
    return [f"the {key} sum is {recorded.get(key)}, now {current[key]}: the search ran on another {key} "
            f"(`{command}` writes it again)" for key in SEARCH_SUMS if recorded.get(key) != current[key]]


def main(argv: list[str] | None = None) -> int:
    """Route a flop's plan and print the outcome per seed: what `UNMET.md` cites for a plan in
    Metal1 and poly alone (Metal2 and Via1 priced out with --metal2-cost)."""
    import argparse
    from elkeep import cells
    parser = argparse.ArgumentParser(prog="python -m elkeep.cells.route", description=main.__doc__)
    parser.add_argument("--cell", required=True, help="a flop of the library")
    parser.add_argument("--metal2-cost", type=float, default=COST[M2],
                        help=f"the cost of a Metal2 cell and of a Via1 against Metal1's {COST[M1]:g}")
    parser.add_argument("--seeds", type=int, default=1, help="seeds 1 to this count (default: 1)")
    parser.add_argument("--rounds", type=int, default=600)
    parser.add_argument("--out", help="write the outcome with its sums (the record a test proves)")
    args = parser.parse_args(argv)
    if args.cell not in cells.flops():
        parser.error(f"unknown flop {args.cell!r}; Elkeep has {sorted(cells.flops())}")
    flop = cells.flop(args.cell)
    saved = dict(COST)
    COST[M2] = COST["via"] = args.metal2_cost
    pins = tuple(pin for pin in flop.pins if pin not in flop.supplies)
    try:
        lines = []
        for seed in range(1, args.seeds + 1):
            lines.append(outcome(flop.plan, seed, args.rounds, pins))
            print(lines[-1])
        if args.out:
            from elkeep.files import write_text_atomic
            command = (f"python -m elkeep.cells.route --cell {args.cell} --metal2-cost {args.metal2_cost:g} "
                       f"--seeds {args.seeds} --rounds {args.rounds} --out {args.out}")
            write_text_atomic(args.out, record_text(command, search_sums(flop.plan, args.rounds, pins, args.metal2_cost), lines))
    finally:
        COST.update(saved)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
