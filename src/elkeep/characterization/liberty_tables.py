"""Liberty tables from a characterization's measurements: what elkeep.characterization.
liberty_char's jobs measured, turned into the tables, pins and cells elkeep.views.liberty
writes. This module and the Liberty writer are the code whose sum a Liberty records as
`tables sha256` (liberty_char.tables_fingerprint): a change here, or in the writer, makes
every cell stale; a change to the decks makes it stale through `decks sha256`.

Every table is the largest, point by point, over the states liberty_char simulates for it
(its states from the gate's structure, liberty_char.structure_states); each timing and
internal_power group's comment names the state at the largest and at the smallest of each
point (state_notes; recorded_states reads them back). Every figure is rounded to
SIGNIFICANT_DIGITS (liberty_char's docstring says why). Leakage is written for the states
simulated; cell_leakage_power is the mean over every state of the inputs, each state that
was not simulated taking the mean of the simulated states of its count_class (the same
count of 1s in each interchangeable group, the same level of every other pin): exact for
a cell whose states all ran, and for the others the figure a tool uses for the states no
`when` names (OpenSTA: cell_leakage_power for the duty the conditions leave).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from elkeep import tech
from elkeep.cells.description import Domino
from elkeep.characterization.liberty_char import (
    ARC_PIN, CHECK_KINDS, CONSTRAINT_TEMPLATE, DELAY_TEMPLATE, FALLING, FALLS, GLITCH_FRACTION, HELD,
    LEAKAGE_CHUNK, LOW_PULSE_ENDS, MPW_TEMPLATE, PASSIVE_POWER_TEMPLATE, POWER_TEMPLATE, TEMPLATES,
    CharacterizationError, Setup, cap_states, clock_arc_states, count_class, evaluating_states, expected_after,
    leakage_states, library_name, low_pulse_label, low_pulse_states, provenance_comment, quiet_states,
    sensitizing_states, state_label, when_text)
from elkeep.views import liberty

SIGNIFICANT_DIGITS = 4      # every figure is rounded to this many (liberty_char's docstring)
SETTLED_FRACTION = 0.02     # Y within 2% of its rail before the next edge
END_FRACTION = 0.10         # and past the lower slew threshold at the end of a run


def rounded(value: float) -> float:
    """A figure as written: SIGNIFICANT_DIGITS significant digits."""
    return float(f"{value:.{SIGNIFICANT_DIGITS - 1}e}")


def _get(results: dict[str, dict[str, float]], job: str, name: str, run_root: Path) -> float:
    """A measurement of a job; NaN if the job did not run (a partial regeneration)."""
    if job not in results:
        return math.nan
    if name not in results[job]:
        raise CharacterizationError(
            f"measurement {name} failed in job {job}: see {Path(run_root) / job / (job + '.out')}")
    return results[job][name]


# ------------------------------------------------------------------------ assembling

def _settled(setup: Setup, value: float, high: bool, what: str,
             fraction: float = SETTLED_FRACTION) -> None:
    limit = fraction * setup.vdd
    if math.isnan(value):
        return
    if (high and value < setup.vdd - limit) or (not high and value > limit):
        raise CharacterizationError(f"{setup.name} {setup.corner} {what}: Y = {value:.4g} V has not settled to its rail")


def _grid(rows: int, columns: int) -> list[list[float]]:
    return [[math.nan] * columns for _ in range(rows)]


@dataclass
class Extremes:
    """A table over states, point by point: the largest (what the Liberty holds), the
    state at the largest and at the smallest (first in state order on a tie)."""
    values: list[list[float]]      # NaN where a state's job did not run (a partial regeneration)
    largest: list[list[str]]       # state labels; "-" where values is NaN
    smallest: list[list[str]]
    states: list[str]              # every state label, in order


def extremes(per_state: dict[str, list[list[float]]]) -> Extremes:
    """The largest of every point over the states of per_state ({state label: grid})."""
    labels = list(per_state)
    if not labels:
        raise CharacterizationError("a table over no state")
    grids = [per_state[label] for label in labels]
    values, largest, smallest = [], [], []
    for row in range(len(grids[0])):
        values.append([]), largest.append([]), smallest.append([])
        for column in range(len(grids[0][row])):
            column_values = [grid[row][column] for grid in grids]
            if any(math.isnan(v) for v in column_values):
                values[-1].append(math.nan), largest[-1].append("-"), smallest[-1].append("-")
                continue
            high, low = max(column_values), min(column_values)
            values[-1].append(high)
            largest[-1].append(labels[column_values.index(high)])
            smallest[-1].append(labels[column_values.index(low)])
    return Extremes(values, largest, smallest, labels)


def arc_state_tables(setup: Setup, results: dict, run_root: Path) -> dict[str, dict[str, list[list[float]]]]:
    """Delay, transition and energy tables (ns, pJ) keyed 'CLK.cell_rise', 'A.rise_power' ...,
    each per state label (evaluating_states, sensitizing_states): rise tables of CLK from the
    held states, fall tables from the held and the falling ones (one job per state holds both)."""
    cell = setup.cell
    rows, columns = len(setup.slews), len(setup.loads)
    tables: dict[str, dict[str, list[list[float]]]] = {}

    def table(name: str, label: str) -> list[list[float]]:
        return tables.setdefault(name, {}).setdefault(label, _grid(rows, columns))

    v2 = setup.vdd ** 2
    clk = cell.clock

    def rise(pin: str, label: str, row: int, column: int, load: float, g) -> None:
        """An arc's rise tables at a point: delay, transition, and the supply's energy
        (-integral of i(vdd) is the charge it delivers; pJ) less the load's C VDD^2."""
        table(f"{pin}.cell_rise", label)[row][column] = g("cr") * 1e9
        table(f"{pin}.rise_transition", label)[row][column] = g("tr") * 1e9
        table(f"{pin}.rise_power", label)[row][column] = (-g("qr") * setup.vdd - load * 1e-12 * v2) * 1e12

    def points(job: str, prefix: str = HELD):
        """(row, column, load, key, g) of every point of a 7x7 job, g(name) its measurement."""
        for row in range(rows):
            for column, load in enumerate(setup.loads):
                key = f"{prefix}{row}_{column}"
                yield row, column, load, key, lambda name, key=key: _get(results, job, f"{name}_{key}", run_root)

    for levels, falling in clock_arc_states(cell):
        label = state_label(cell, levels, falling=falling)
        job = f"clk_arc_{state_label(cell, levels)}"
        for row, column, load, key, g in points(job, FALLS if falling else HELD):
            _settled(setup, g("yhigh"), True, f"{job} point {key} after CLK rise")
            _settled(setup, g("ylow"), False, f"{job} point {key} after CLK fall", END_FRACTION)
            if not falling:
                rise(clk, label, row, column, load, g)
            table(f"{clk}.cell_fall", label)[row][column] = g("cf") * 1e9
            table(f"{clk}.fall_transition", label)[row][column] = g("tf") * 1e9
            table(f"{clk}.fall_power", label)[row][column] = (-g("qf") * setup.vdd) * 1e12
    for pin in cell.data_pins:
        for levels in sensitizing_states(cell, pin):
            label = state_label(cell, levels, arc_pin=pin)
            job = f"data_{pin.lower()}_arc_{label}"
            for row, column, load, key, g in points(job):
                _settled(setup, g("ybefore"), False, f"{job} point {key} before the input edge")
                _settled(setup, g("yhigh"), True, f"{job} point {key} after the input edge", END_FRACTION)
                rise(pin, label, row, column, load, g)
    for name, per_state in tables.items():
        for label, values in per_state.items():
            if name.endswith("transition") and any(value <= 0 for row in values for value in row):
                raise CharacterizationError(f"{setup.name} {name} {label}: a transition is not positive: {values}")
            # a delay may be negative: on a slow ramp the high-skew inverter can switch before
            # the input's 50% point (CLK->Y, fast corner, 2.5 ns, 1 fF: -60 ps), but Y never
            # moves before the input starts to
            if name.endswith(("cell_rise", "cell_fall")) and any(
                    value <= -setup.ramp(slew) * 1e9 / 2 for slew, row in zip(setup.slews, values) for value in row):
                raise CharacterizationError(f"{setup.name} {name} {label}: a delay before the input edge began: {values}")
    return tables


def arc_tables(setup: Setup, results: dict, run_root: Path) -> dict[str, list[list[float]]]:
    """The arc tables as the Liberty holds them: the largest over the states at each point."""
    return {name: extremes(per_state).values for name, per_state in arc_state_tables(setup, results, run_root).items()}


def _bound(setup: Setup, results: dict, job: str, key: str, run_root: Path, may_pass_low: bool) -> float:
    sawpass = _get(results, job, f"sawpass_{key}", run_root)
    sawfail = _get(results, job, f"sawfail_{key}", run_root)
    if not math.isnan(sawpass) and (sawpass != 1 or (sawfail != 1 and not may_pass_low)):
        raise CharacterizationError(f"{setup.name} {setup.corner} {job} point {key}: the search window "
                                    "did not bracket pass and fail")
    return _get(results, job, f"bound_{key}", run_root) * 1e9


def check_state_tables(setup: Setup, results: dict, run_root: Path) -> dict[str, dict[str, list[list[float]]]]:
    """Check tables (ns) keyed '<kind>.<pin>', rows by constrained slew, columns by related
    slew, each per state label of sensitizing_states (the Liberty takes the largest: a
    larger setup or hold asks more of the data)."""
    tables: dict[str, dict[str, list[list[float]]]] = {}
    size = len(setup.check_slews)
    cell = setup.cell
    for kind in CHECK_KINDS:
        for pin in cell.data_pins:
            for levels in sensitizing_states(cell, pin):
                label = state_label(cell, levels, arc_pin=pin)
                values = _grid(size, size)
                for row in range(size):
                    for column in range(size):
                        values[row][column] = _bound(setup, results, f"{kind}_{pin.lower()}_{label}",
                                                     f"{row}_{column}", run_root, False)
                tables.setdefault(f"{kind}.{pin}", {})[label] = values
    return tables


def mpw_state_tables(setup: Setup, results: dict, run_root: Path) -> dict[str, dict[str, list[list[float]]]]:
    """Minimum pulse widths (ns) by CLK slew, one row per state label: 'mpw.high' over the
    f = 1 states, 'mpw.low' over the evaluations before it (low_pulse_states), their 1s
    falling with CLK or held, and the f = 0 states after it (low_pulse_label)."""
    size = len(setup.mpw_slews)
    cell = setup.cell
    high = {}
    for levels in evaluating_states(cell):
        label = state_label(cell, levels)
        high[label] = [[_bound(setup, results, f"mpw_high_{label}", str(column), run_root, True)
                        for column in range(size)]]
    low = {}
    for before in low_pulse_states(cell):
        job = f"mpw_low_{state_label(cell, before)}"
        for prefix, held in LOW_PULSE_ENDS:
            for number, after in enumerate(quiet_states(cell)):
                low[low_pulse_label(cell, before, held, after)] = [[
                    _bound(setup, results, job, f"{prefix}{number}_{column}", run_root, True)
                    for column in range(size)]]
    return {"mpw.high": high, "mpw.low": low}


def mpw_tables(setup: Setup, results: dict, run_root: Path) -> dict[str, list[float]]:
    """Minimum pulse widths (ns) by CLK slew as the Liberty holds them: 'high' and 'low',
    each the largest over its states."""
    tables = mpw_state_tables(setup, results, run_root)
    return {"high": extremes(tables["mpw.high"]).values[0], "low": extremes(tables["mpw.low"]).values[0]}


def state_tables(setup: Setup, results: dict, run_root: Path) -> dict[str, dict[str, list[list[float]]]]:
    """Every arc, check and pulse-width table of the cell per state label."""
    return {**arc_state_tables(setup, results, run_root), **check_state_tables(setup, results, run_root),
            **mpw_state_tables(setup, results, run_root)}


def table_place(cell: Domino, name: str) -> tuple[str, str, str, str]:
    """Where a table of state_tables ('CLK.cell_fall', 'setup_r.A', 'mpw.high') sits in the
    Liberty, as build_cell writes it: (pin, related pin, timing_type or 'internal_power',
    table), the key recorded_states gives its states under."""
    first, table = name.split(".")
    if first == "mpw":
        return cell.clock, cell.clock, "min_pulse_width", "rise_constraint" if table == "high" else "fall_constraint"
    if first in CHECK_KINDS:
        timing_type, kind = CHECK_KINDS[first]
        return table, cell.clock, timing_type, kind
    if table.endswith("_power"):
        return cell.output, first, "internal_power", table
    if first == cell.clock:
        return cell.output, first, "rising_edge" if "rise" in table else "falling_edge", table
    return cell.output, first, "combinational_rise", table


def _grid_text(grid: list[list[str]]) -> str:
    labels = {label for row in grid for label in row}
    if len(labels) == 1:
        return f"{labels.pop()} (every point)"
    return " | ".join(" ".join(row) for row in grid)


def state_notes(cell: Domino, kinds: dict[str, Extremes], arc_pin: str | None = None) -> list[str]:
    """The comment of a timing or internal_power group: per table, how many states its
    values are the largest over, and the state at the largest and the smallest of each
    point (rows by index_1 split by |)."""
    lines = [f"states: one character per data pin {' '.join(cell.data_pins)}: 0 or 1 held"
             + (f", {FALLING} a 1 falling with {cell.clock}" if any(FALLING in label for e in kinds.values()
                                                                    for label in e.states) else "")
             + (f", {ARC_PIN} this arc's pin" if arc_pin else "")
             + ("; a low pulse's state: the evaluation before it (1 held until CLK rises), >, the state after"
                if any(">" in label for e in kinds.values() for label in e.states) else "")
             + "; each value is the largest over the table's states"]
    for kind, found in kinds.items():
        count = len(found.states)
        lines.append(f"{kind} over {count} state{'' if count == 1 else 's'}, largest at: {_grid_text(found.largest)}")
        lines.append(f"{kind} smallest at: {_grid_text(found.smallest)}")
    return ["\n".join(lines)]


def recorded_states(text: str, cell: str) -> dict[tuple[str, str, str, str], dict]:
    """The states a Liberty text's cell names for its tables (state_notes): keyed (pin,
    related pin, timing_type or 'internal_power', table) -> {'states': count, 'largest':
    grid, 'smallest': grid}: a grid is rows of labels, or one label for every point (state_at)."""
    start = re.search(rf"^\s*cell \({re.escape(cell)}\) {{", text, re.M)
    if not start:
        raise CharacterizationError(f"the Liberty has no cell {cell}")
    following = re.search(r"^\s*cell \(", text[start.end():], re.M)
    body = text[start.end(): start.end() + following.start() if following else len(text)]
    out: dict[tuple[str, str, str, str], dict] = {}
    pins = list(re.finditer(r"^\s*pin \((\w+)\) {", body, re.M))
    for number, pin_match in enumerate(pins):
        end = pins[number + 1].start() if number + 1 < len(pins) else len(body)
        span = body[pin_match.end():end]
        for group in re.finditer(r"(timing|internal_power) \(\) {\s*/\*(.*?)\*/\s*related_pin : \"(\w+)\";"
                                 r"(?:\s*timing_sense : \w+;)?(?:\s*timing_type : (\w+);)?", span, re.S):
            kind_of_group = group.group(4) if group.group(1) == "timing" else "internal_power"
            if not kind_of_group:
                raise CharacterizationError(f"{cell} pin {pin_match.group(1)}: a timing group without timing_type")
            lines = [line.strip() for line in group.group(2).splitlines() if line.strip()]
            for line in lines:
                largest = re.fullmatch(r"(\w+) over (\d+) states?, largest at: (.*)", line)
                smallest = re.fullmatch(r"(\w+) smallest at: (.*)", line)
                if largest:
                    entry = out.setdefault((pin_match.group(1), group.group(3), kind_of_group, largest.group(1)), {})
                    entry["states"] = int(largest.group(2))
                    entry["largest"] = _parse_grid(largest.group(3))
                elif smallest:
                    entry = out.setdefault((pin_match.group(1), group.group(3), kind_of_group, smallest.group(1)), {})
                    entry["smallest"] = _parse_grid(smallest.group(2))
                elif not line.startswith("states: "):
                    raise CharacterizationError(f"{cell} pin {pin_match.group(1)}: unparsed state note {line!r}")
    for key, entry in out.items():
        if set(entry) != {"states", "largest", "smallest"}:
            raise CharacterizationError(f"{cell} {key}: incomplete state note {entry}")
    return out


def _parse_grid(text: str) -> list[list[str]] | str:
    every = re.fullmatch(r"(\S+) \(every point\)", text.strip())
    if every:
        return every.group(1)
    return [row.split() for row in text.split("|")]


def state_at(grid: list[list[str]] | str, row: int, column: int) -> str:
    """The label of a point in a recorded grid (one label: every point)."""
    return grid if isinstance(grid, str) else grid[row][column]


@dataclass
class PinCapacitance:
    """Rise and fall capacitance (pF) per state of the other inputs, and the states' names."""
    states: list[str]
    rise: list[float]
    fall: list[float]


def pin_capacitance(setup: Setup, pin: str, results: dict, run_root: Path) -> PinCapacitance:
    """A pin's rise and fall capacitance in every state of the other inputs."""
    cell = setup.cell
    job = f"cap_{pin.lower()}"
    states = cap_states(cell, pin)
    rises, falls = [], []
    for number, state in enumerate(states):
        key = f"{number}_0"
        after_rise, after_fall = expected_after(cell, pin, state)
        what = f"{job} state {when_text(state)}"
        _settled(setup, _get(results, job, f"yr_{key}", run_root), bool(after_rise), what + " after the rise")
        _settled(setup, _get(results, job, f"yf_{key}", run_root), bool(after_fall), what + " after the fall")
        rises.append(-_get(results, job, f"qin_r_{key}", run_root) / setup.vdd * 1e12)
        falls.append(_get(results, job, f"qin_f_{key}", run_root) / setup.vdd * 1e12)
    if any(value <= 0 for value in rises + falls):
        raise CharacterizationError(f"{setup.name} pin {pin}: a capacitance is not positive: {rises} {falls}")
    return PinCapacitance([when_text(state) for state in states], rises, falls)


def clock_pin_power(setup: Setup, results: dict, run_root: Path) -> list[tuple[str, list[float], list[float]]]:
    """(when, rise energies, fall energies) of CLK toggling while Y stays 0, pJ per slew."""
    job = "clk_power"
    out = []
    for number, state in enumerate(quiet_states(setup.cell)):
        rises, falls = [], []
        for slew_number in range(len(setup.slews)):
            key = f"{number}_{slew_number}"
            if _get(results, job, f"ypeak_{key}", run_root) > GLITCH_FRACTION * setup.vdd:
                raise CharacterizationError(f"{setup.name} {job} {key}: Y switched in a quiet state")
            rises.append(-_get(results, job, f"qr_{key}", run_root) * setup.vdd * 1e12)
            falls.append(-_get(results, job, f"qf_{key}", run_root) * setup.vdd * 1e12)
        out.append((when_text(state), rises, falls))
    return out


def leakage(setup: Setup, results: dict, run_root: Path) -> list[tuple[str, float]]:
    """(when, pW) per input state (NaN where the job did not run)."""
    cell = setup.cell
    out = []
    for number, state in enumerate(leakage_states(cell)):
        job = f"leakage{number // LEAKAGE_CHUNK}"
        y = _get(results, job, f"yop_{number}", run_root)
        _settled(setup, y, bool(cell.output_level(state)), f"leakage state {when_text(state)}")
        out.append((when_text(state), -_get(results, job, f"ivdd_{number}", run_root) * setup.vdd * 1e12))
    return out


def leakage_mean(cell: Domino, values: list[float]) -> float:
    """cell_leakage_power: the mean over every state of the inputs, each state taking the
    mean of the simulated states (leakage_states, `values` in their order) of its
    count_class; NaN if a value is (a partial regeneration)."""
    classes: dict[tuple, list[float]] = {}
    for state, value in zip(leakage_states(cell), values, strict=True):
        classes.setdefault(count_class(cell, state), []).append(value)
    total = covered = 0
    for (counts, _), members in classes.items():
        # states of the class: the ways to place each group's count; every other pin is fixed
        size = math.prod(math.comb(len(group), count) for group, count in zip(cell.interchangeable, counts))
        total += size * sum(members) / len(members)
        covered += size
    if covered != 2 ** len(cell.inputs):
        raise CharacterizationError(f"{cell.name}: the leakage states cover {covered} of "
                                    f"{2 ** len(cell.inputs)} states of the inputs")
    return total / covered


def _round_table(values: list[list[float]]) -> list[list[float]]:
    return [[rounded(v) if math.isfinite(v) else v for v in row] for row in values]


def _range_ends(values: list[float], states: list[str]) -> tuple[float, float, str, str]:
    """min, max (rounded) and the first state reaching each."""
    values = [rounded(v) for v in values]
    low, high = min(values), max(values)
    return low, high, states[values.index(low)], states[values.index(high)]


def input_pin(name: str, measured: PinCapacitance | None, slews: list[float]) -> liberty.Pin:
    """An input pin's capacitances from its states (NaN when its job did not run): the
    ranges min..max over the states, rise_ and fall_capacitance their maxima,
    capacitance the larger of the two; max_transition the largest of the kit's slews."""
    max_slew = max(slews)
    if measured is None:
        nan = math.nan
        return liberty.Pin(name, "input", capacitance=nan, rise_capacitance=nan, fall_capacitance=nan,
                           rise_capacitance_range=(nan, nan), fall_capacitance_range=(nan, nan),
                           max_transition=max_slew)
    rise_low, rise_high, rise_low_at, rise_high_at = _range_ends(measured.rise, measured.states)
    fall_low, fall_high, fall_low_at, fall_high_at = _range_ends(measured.fall, measured.states)
    notes = [f'rise_capacitance_range: min when "{rise_low_at}", max when "{rise_high_at}" '
             f"({len(measured.states)} states)",
             f'fall_capacitance_range: min when "{fall_low_at}", max when "{fall_high_at}" '
             f"({len(measured.states)} states)"]
    return liberty.Pin(name, "input", capacitance=max(rise_high, fall_high), rise_capacitance=rise_high,
                       fall_capacitance=fall_high, rise_capacitance_range=(rise_low, rise_high),
                       fall_capacitance_range=(fall_low, fall_high), max_transition=max_slew, notes=notes)


def output_pin(cell: Domino, loads: list[float]) -> liberty.Pin:
    """Y without its arcs: min_capacitance the smallest of the kit's loads,
    max_capacitance Y's rated load (description.max_load)."""
    return liberty.Pin(cell.output, "output", function=cell.liberty_function,
                       min_capacitance=min(loads), max_capacitance=cell.max_load)


def build_cell(setup: Setup, results: dict, run_root: Path, area: float | None) -> liberty.Cell:
    """The Liberty cell from the results of every job (a partial regeneration leaves NaN
    where a job did not run)."""
    cell, kit = setup.cell, setup.kit
    delay, power = kit.template(DELAY_TEMPLATE), kit.template(POWER_TEMPLATE)
    constraint, passive = kit.template(CONSTRAINT_TEMPLATE), kit.template(PASSIVE_POWER_TEMPLATE)
    mpw = kit.template(MPW_TEMPLATE)
    if power.indices != delay.indices or passive.indices[0] != delay.indices[0]:
        raise CharacterizationError("the kit's power templates do not share the delay template's indices")
    if constraint.variables != ["constrained_pin_transition", "related_pin_transition"]:
        raise CharacterizationError(f"unexpected variables of {CONSTRAINT_TEMPLATE}: {constraint.variables}")
    if mpw.variables != ["constrained_pin_transition"]:
        raise CharacterizationError(f"unexpected variables of {MPW_TEMPLATE}: {mpw.variables}")
    # every table is the largest over the states in which its arc or check occurs, the
    # states at the largest and the smallest of each point in the group's comment
    found = {k: extremes(v) for k, v in state_tables(setup, results, run_root).items()}
    values = {k: _round_table(v.values) for k, v in found.items()}
    caps = {pin: pin_capacitance(setup, pin, results, run_root) for pin in cell.inputs
            if f"cap_{pin.lower()}" in results}

    def t(name: str) -> liberty.Table:
        return liberty.Table(DELAY_TEMPLATE, delay.indices, values[name])

    def p(name: str) -> liberty.Table:
        return liberty.Table(POWER_TEMPLATE, power.indices, values[name])

    def notes(kinds: dict[str, str], arc_pin: str | None = None) -> list[str]:
        return state_notes(cell, {kind: found[name] for kind, name in kinds.items()}, arc_pin)

    clk = cell.clock
    y = output_pin(cell, setup.loads)
    y.timings.append(liberty.Timing(clk, "rising_edge", None, {
        "cell_rise": t(f"{clk}.cell_rise"), "rise_transition": t(f"{clk}.rise_transition")},
        notes({"cell_rise": f"{clk}.cell_rise", "rise_transition": f"{clk}.rise_transition"})))
    y.timings.append(liberty.Timing(clk, "falling_edge", None, {
        "cell_fall": t(f"{clk}.cell_fall"), "fall_transition": t(f"{clk}.fall_transition")},
        notes({"cell_fall": f"{clk}.cell_fall", "fall_transition": f"{clk}.fall_transition"})))
    for pin in cell.data_pins:
        y.timings.append(liberty.Timing(pin, "combinational_rise", "positive_unate", {
            "cell_rise": t(f"{pin}.cell_rise"), "rise_transition": t(f"{pin}.rise_transition")},
            notes({"cell_rise": f"{pin}.cell_rise", "rise_transition": f"{pin}.rise_transition"}, pin)))
    y.powers.append(liberty.InternalPower(clk, None, {
        "rise_power": p(f"{clk}.rise_power"), "fall_power": p(f"{clk}.fall_power")},
        notes({"rise_power": f"{clk}.rise_power", "fall_power": f"{clk}.fall_power"})))
    for pin in cell.data_pins:
        y.powers.append(liberty.InternalPower(pin, None, {"rise_power": p(f"{pin}.rise_power")},
                                              notes({"rise_power": f"{pin}.rise_power"}, pin)))

    pins = []
    for name in cell.data_pins:
        pin = input_pin(name, caps.get(name), setup.slews)
        for kind, (timing_type, table) in CHECK_KINDS.items():
            pin.timings.append(liberty.Timing(clk, timing_type, None, {
                table: liberty.Table(CONSTRAINT_TEMPLATE, constraint.indices, values[f"{kind}.{name}"])},
                notes({table: f"{kind}.{name}"}, name)))
        pins.append(pin)
    clock = input_pin(clk, caps.get(clk), setup.slews)
    clock.clock = True
    clock.timings.append(liberty.Timing(clk, "min_pulse_width", None, {
        "rise_constraint": liberty.Table(MPW_TEMPLATE, mpw.indices, values["mpw.high"]),
        "fall_constraint": liberty.Table(MPW_TEMPLATE, mpw.indices, values["mpw.low"])},
        notes({"rise_constraint": "mpw.high", "fall_constraint": "mpw.low"})))
    for when, rises, falls in clock_pin_power(setup, results, run_root):
        clock.powers.append(liberty.InternalPower(None, when, {
            "rise_power": liberty.Table(PASSIVE_POWER_TEMPLATE, passive.indices, _round_table([rises])),
            "fall_power": liberty.Table(PASSIVE_POWER_TEMPLATE, passive.indices, _round_table([falls]))}))
    pins.append(clock)
    pins.append(y)
    measured = leakage(setup, results, run_root)
    leak = [(when, rounded(value) if math.isfinite(value) else value) for when, value in measured]
    mean = leakage_mean(cell, [value for _, value in leak])     # of the figures as written
    if not cell.footprint:
        raise CharacterizationError(f"{cell.name}: the description has no footprint (cell_footprint)")
    # the area is geometry (sites x height), exact: not rounded
    return liberty.Cell(cell.name, area, leak, pins, provenance_comment(setup),
                        footprint=cell.footprint, dont_use=True, leakage_mean=mean)


def build_library(corner: str, cells: list[liberty.Cell]) -> liberty.Library:
    kit = liberty.kit_header(tech.kit_liberty(corner))
    name = library_name(corner)
    # nominal conditions are ours (equal to the kit's corner, checked in load_setup)
    process, voltage, temperature = kit.operating_conditions[1:]
    comment = (f"Elkeep domino cells, corner {corner}: {tech.CORNERS[corner]['model']} "
               f"{voltage:g} V {temperature:g} C.\n"
               "Generated by `python -m elkeep.characterization.liberty_char`; do not edit (the seal\n"
               "on the last line breaks).\n"
               "Units, thresholds and table indices are the kit's (sg13g2_stdcell "
               f"{tech.CORNERS[corner]['lib']}).\n"
               "Domino cells are dont_use: instantiate them; synthesis must not map static logic on them.\n"
               "Checks on each data pin, relative to CLK (the input discipline): setup_rising (a 0\n"
               "valid before CLK rises), hold_rising (a 1 kept until Y reaches 90% VDD),\n"
               "setup_falling (a rise during the evaluation early enough for Y to reach 90% VDD),\n"
               "hold_falling (a rise after CLK falls late enough to leave Y below 10% VDD); full\n"
               "swing at Y's max_capacitance, glitches at the smallest load. CLK carries\n"
               "min_pulse_width.")
    templates = [kit.template(n) for n in TEMPLATES]
    return liberty.Library(name, list(kit.attributes.items()), list(kit.complex_attributes.items()),
                           (name, process, voltage, temperature), templates,
                           sorted(cells, key=lambda c: c.name), comment)


