"""Characterization speed: a benchmark (`make bench`), not a timed test.

`python -m elkeep.characterization.charbench [bench]` characterizes, on the extracted
netlist of every described cell (elkeep.cells.descriptions(), built and extracted as
`make` does) at every corner of tech.CORNERS, full tables with the characterizer's own
jobs (liberty_char's job builders and run_job, nothing of its own):

- 7x7 delay tables: the CLK->Y arc (its transients give the rising_edge cell_rise and the
  falling_edge cell_fall tables with their transitions and energies) and the data arc of
  one seeded pin (cell_rise, rise_transition, rise_power);
- 4x4 constraint tables: one seeded check kind (setup_rising, hold_rising, setup_falling,
  hold_falling) of the same pin, the kinds dealt in turn over the cells and corners.

The characterizer runs one job per state of the other data pins and writes the largest
over the states (liberty_char.arc_jobs, check_jobs); the bench runs one state of each
arc and check (Bench.states), taking the characterizer's own job of that state from
those builders by its label:

- CLK->Y, every table (the rise and the fall ones): the description's evaluation state
  (liberty_char.evaluation_levels; job clk_arc_<label>), whose transients give the
  rising_edge and the falling_edge tables with the 1s held, and the falling_edge tables
  with the 1s falling with CLK (the job holds both); the other f = 1 states are not run;
- the data arc of the seeded pin and its check: the pin's first sensitizing state
  (liberty_char.sensitizing_states(cell, pin)[0]; jobs data_<p>_arc_<label> and
  <kind>_<p>_<label>, one per table).

Both runs are compared per state (liberty_tables.arc_state_tables, check_state_tables, at
the bench's labels), so a state the bench did not run never reaches the comparison.

Each job runs alone on one core (the process pinned; one ngspice at a time), so its
seconds are per core. The same jobs run again with every transient at a fixed time step
10x finer than the characterizer's former one (tmax = min(slew / 500, 0.2 ps); checks
CHECK_STEP / 10) and no step-control options: the reference, kept under
<run-dir>/reference and reused while its decks stay the same (the first run costs two to
three hours on two cores). It prints seconds per 7x7 delay table per core (a CLK->Y job counts as
its three delay tables: cell_rise, cell_fall held and cell_fall falling), seconds per 4x4 constraint table per core, the largest differences
from the reference (which table and point) and PASS or MISS against the target:

- at most TARGET_SECONDS (5 s) per 7x7 delay table per core;
- every delay and transition within 1% or 0.5 ps of the reference, whichever is larger
  (DELAY);
- every constraint within 1% or 0.5 ps plus one bisection bracket (CONSTRAINT: both runs
  report the passing end of their last bracket, at most liberty_char.RESOLUTION wide, so
  two equal boundaries can come out one bracket apart);
- every arc energy within ENERGY of the reference (printed, not part of the target).

A point of a compared table that the reference or the timed run did not measure (a NaN,
or a table one side lacks) fails the comparison with its cause, as does a judged kind with
no point compared. It exits 0 on PASS, 1 on MISS, and 2 with the cause when it cannot run
(a job's measurement missing, a job untimed, an arc without a measured delay table,
liberty_char's builders without exactly one job of the bench's state per arc and row).

It also prints, not judged, the timed tables against the committed Liberty of the corner
(lib/): a committed value is the largest over its table's states, so a point is compared
only where the Liberty's comment (liberty_tables.recorded_states) names the bench's state as
the largest there; the points whose largest is another state, and the tables without a
comment, are counted as not compared.

`python -m elkeep.characterization.charbench project [junit.xml ...]` reads the JUnit
files `make test` writes (build/test-results/<stage>.xml), gives each test's seconds to
the described cell and the corner its id is parametrized by, and each sign-off batch's
seconds (a suite property the tests' conftest writes) to the owners of its items by their
count; what no cell is charged with is fixed cost (the stages' seconds less the cells').
It prints the measured CI seconds per stage, per cell and cell-corner and by kind of
check (sign-off, function, reports, Liberty: kind_of_module), and a projection of the
first release, on these assumptions: corner-parametrized seconds scale with the number of
corners (tech.CORNERS over the corners measured); a domino gate costs the mean of the
described cells; a flop costs a domino gate's sign-off, function and reports seconds and
its Liberty seconds times (the Liberty table count of the kit's FLOP_REFERENCE / a domino
gate's mean table count in our typ Liberty); a slice a domino gate's sign-off, function
and reports seconds (its timing is its cells'); a column a domino gate's sign-off,
COLUMN_BITS times its function, its reports and its Liberty seconds; the block is fixed
cost. Each part is set against its target (TARGETS). A module fixture's seconds land on
the test that first uses it (pytest's JUnit times); a batch's seconds overlap the tests
that ran beside it: the per-cell split can be off, the sum is the stages'.

The projection over CI_BUDGET (60 min) and each target missed are figures of UNMET.md,
not CI failures: `project` prints them as `MISS` and exits 0 (.ci/run calls it after `make test`). It exits
2, naming the cause, when it cannot run: a JUnit file missing, empty, garbled (not XML,
another root element, no test suite or test case, a time that is not a number, a sign-off
batch property that does not parse), a stage of
STAGES with no file or a file of no such stage, our typ Liberty or the kit's unreadable
or without the cells' tables, `--ci-seconds` under the stages' own seconds. `make bench`
prints the projection after its own verdict and does not judge it.
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import random
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from elkeep import tech
from elkeep.characterization import liberty_char, liberty_tables
from elkeep.views import liberty

REPO = liberty_char.REPO
SEED = 34
REFERENCE_FACTOR = 10         # the reference's time step: this much finer
REFERENCE_CHUNK = 7           # points per reference job (they run in parallel)
TARGET_SECONDS = 5.0          # per 7x7 delay table per core
CI_BUDGET = 3600.0            # s: .ci/run on 2 cores


@dataclass(frozen=True)
class Criterion:
    """|candidate - reference| <= max(relative * |reference|, absolute) + allowance."""
    relative: float
    absolute: float           # in the table's unit (ns, pJ)
    allowance: float = 0.0

    def limit(self, reference: float) -> float:
        return max(self.relative * abs(reference), self.absolute) + self.allowance


DELAY = Criterion(0.01, 0.5e-3)
CONSTRAINT = Criterion(0.01, 0.5e-3, liberty_char.RESOLUTION * 1e9)
ENERGY = Criterion(0.01, 1e-4)
# Per kind of figure: its criterion, whether the target judges it, its unit as printed
# (the table's unit, the scale to the small unit, the small unit).
CRITERIA = {"delay": DELAY, "constraint": CONSTRAINT, "energy": ENERGY}
JUDGED = ("delay", "constraint")
UNITS = {"delay": ("ns", 1e3, "ps"), "constraint": ("ns", 1e3, "ps"), "energy": ("pJ", 1e3, "fJ")}


class BenchError(ValueError):
    """The benchmark or the projection cannot run (an input missing, empty or garbled)."""


@dataclass
class Difference:
    """One point of a table against the reference; `cause` names a point (row and column
    -1: a whole table) that could not be compared, which counts as infinitely off."""
    table: str
    row: int
    column: int
    reference: float
    candidate: float
    limit: float
    cause: str = ""

    @property
    def ratio(self) -> float:
        """The difference over its limit: above 1 fails."""
        if self.cause or not (math.isfinite(self.candidate) and math.isfinite(self.reference)):
            return math.inf
        return abs(self.candidate - self.reference) / self.limit

    def text(self, unit: str = "ns", scale: float = 1e3, small: str = "ps") -> str:
        if self.cause:
            place = f"[{self.row}][{self.column}]" if self.row >= 0 else ""
            return f"{self.table}{place}: {self.cause}"
        d = self.candidate - self.reference
        relative = abs(d) / abs(self.reference) * 100 if self.reference else math.inf
        return (f"{self.table}[{self.row}][{self.column}]: {self.candidate:.6g} against {self.reference:.6g} {unit} "
                f"({relative:.2f}%, {abs(d) * scale:.3g} {small}; {self.ratio:.2f} of its limit)")


def differences(reference: dict[str, list[list[float]]], candidate: dict[str, list[list[float]]],
                criterion: Criterion | dict[str, Criterion], names: list[str] | None = None) -> list[Difference]:
    """Every point of the tables `names` (default: every table either side holds), the
    worst first. criterion: one for all, or per table name. A table one side lacks, tables
    of different shapes, or a point that is not a finite number on either side (a NaN: not
    measured) is a Difference with its cause, infinitely off."""
    out = []
    for name in sorted(reference.keys() | candidate.keys()) if names is None else names:
        rule = criterion[name] if isinstance(criterion, dict) else criterion
        lacking = [side for side, tables in (("reference", reference), ("candidate", candidate))
                   if name not in tables]
        if lacking:
            out.append(Difference(name, -1, -1, math.nan, math.nan, math.nan,
                                  f"no such table in the {' and the '.join(lacking)}"))
            continue
        shape = lambda values: [len(row) for row in values]
        if shape(reference[name]) != shape(candidate[name]):
            out.append(Difference(name, -1, -1, math.nan, math.nan, math.nan,
                                  f"the reference's rows {shape(reference[name])} and the candidate's "
                                  f"{shape(candidate[name])} differ"))
            continue
        for row, values in enumerate(reference[name]):
            for column, value in enumerate(values):
                got = candidate[name][row][column]
                cause = " and ".join(f"the {side}'s point is {number!r}, not a measured number"
                                     for side, number in (("reference", value), ("candidate", got))
                                     if not math.isfinite(number))
                limit = rule.limit(value) if math.isfinite(value) else math.nan
                out.append(Difference(name, row, column, value, got, limit, cause))
    return worst_first(out)


def worst_first(found: list[Difference]) -> list[Difference]:
    """The differences by ratio, the furthest over its limit first (ties in their order)."""
    return sorted(found, key=lambda d: -d.ratio)


def within(found: list[Difference]) -> bool:
    """Every difference within its limit; nothing compared is not a pass."""
    return bool(found) and all(d.ratio <= 1.0 for d in found)


DELAY_KINDS = (".cell_rise", ".cell_fall")


# ------------------------------------------------------------------------ the benchmark

@dataclass
class Bench:
    """The tables benchmarked of one cell at one corner, their seconds and differences."""
    setup: liberty_char.Setup
    pin: str                       # the data pin of the data arc and the checks
    check: str                     # the check kind (liberty_char.CHECK_KINDS)
    seconds: dict[str, float] = field(default_factory=dict)    # job -> wall s on one core
    cpu: dict[str, float] = field(default_factory=dict)        # job -> ngspice CPU s
    found: dict[str, list[Difference]] = field(default_factory=dict)   # delay, energy, constraint
    delay_tables: dict[str, int] = field(default_factory=dict)  # arc label -> 7x7 delay tables
    committed: dict[str, list[Difference]] = field(default_factory=dict)   # against lib/ (printed)
    committed_note: str = ""
    committed_skipped: dict[str, int] = field(default_factory=dict)   # kind -> points not compared
    committed_missing: list[str] = field(default_factory=list)        # tables not compared, why
    _chosen: tuple | None = field(default=None, repr=False, compare=False)

    def states(self) -> dict[str, str]:
        """The state label of the bench's tables per arc pin: CLK's (rise and fall) the
        description's evaluation state held; the seeded pin's (data arc and check) its
        first sensitizing state."""
        cell = self.setup.cell
        levels = liberty_char.sensitizing_states(cell, self.pin)[0]
        return {cell.clock: liberty_char.state_label(cell, liberty_char.evaluation_levels(cell)),
                self.pin: liberty_char.state_label(cell, levels, arc_pin=self.pin)}

    def _select(self) -> tuple[dict[str, list[liberty_char.Job]], dict[str, list[liberty_char.Job]]]:
        """The jobs of the bench's states among liberty_char's own (built once)."""
        if self._chosen is None:
            cell, states = self.setup.cell, self.states()
            arcs = {f"{pin}->{cell.output}": _of_state(liberty_char.arc_jobs(self.setup, pin), states[pin], 1,
                                                       f"{self.setup.name} {pin}->{cell.output}")
                    for pin in (cell.clock, self.pin)}
            name = f"{liberty_char.CHECK_KINDS[self.check][0]} {self.pin}"
            checks = {name: _of_state(liberty_char.check_jobs(self.setup, self.pin, self.check), states[self.pin],
                                      1, f"{self.setup.name} {name}")}
            self._chosen = (arcs, checks)
        return self._chosen

    def arcs(self) -> dict[str, list[liberty_char.Job]]:
        """'CLK->Y' and '<pin>->Y': the one job of each arc in the bench's state."""
        return self._select()[0]

    def checks(self) -> dict[str, list[liberty_char.Job]]:
        """'<timing_type> <pin>': the check's job (the whole table) in the bench's state."""
        return self._select()[1]

    def jobs(self) -> list[liberty_char.Job]:
        return [job for group in (self.arcs(), self.checks()) for jobs in group.values() for job in jobs]

    def arc_tables(self, per_state: dict[str, dict[str, list[list[float]]]]) -> dict[str, list[list[float]]]:
        """Of liberty_tables.arc_state_tables: the tables of the bench's two arcs, each in
        its state (a table whose state is absent is left out: differences names it)."""
        states = self.states()
        return {name: grids[states[_pin_of(name)]] for name, grids in per_state.items()
                if _pin_of(name) in states and states[_pin_of(name)] in grids}

    def check_tables(self, per_state: dict[str, dict[str, list[list[float]]]]) -> dict[str, list[list[float]]]:
        """Of liberty_tables.check_state_tables: the bench's check table in its state."""
        name, label = f"{self.check}.{self.pin}", self.states()[self.pin]
        return {name: per_state[name][label]} if label in per_state.get(name, {}) else {}


def _of_state(jobs: list[liberty_char.Job], label: str, count: int, what: str) -> list[liberty_char.Job]:
    """The jobs of one state (the label ends each name), exactly `count` of them."""
    found = [job for job in jobs if job.name.rsplit("_", 1)[-1] == label]
    if len(found) != count:
        raise BenchError(f"{what}: {len(found)} of liberty_char's {len(jobs)} job(s) are of state {label} "
                         f"({[job.name for job in found]}), not {count}")
    return found


def plan(setups: list[liberty_char.Setup]) -> list[Bench]:
    """A seeded data pin per cell and corner; the check kinds dealt in turn."""
    kinds = list(liberty_char.CHECK_KINDS)
    out = []
    for number, setup in enumerate(setups):
        pin = random.Random(f"{SEED}/{setup.name}/{setup.corner}").choice(setup.cell.data_pins)
        out.append(Bench(setup, pin, kinds[(number + SEED) % len(kinds)]))
    return out


def reference_jobs(job: liberty_char.Job) -> list[liberty_char.Job]:
    """The job at a fixed step REFERENCE_FACTOR finer than its step (tmax = step) and
    without its step-control options, in chunks of REFERENCE_CHUNK points (run side by side)."""
    points = [dataclasses.replace(point, step=point.step / REFERENCE_FACTOR) for point in job.points]
    return [dataclasses.replace(job, name=f"{job.name}_ref{first // REFERENCE_CHUNK}", controlled=False,
                                points=points[first:first + REFERENCE_CHUNK])
            for first in range(0, len(points), REFERENCE_CHUNK)]


def _pinned(core: int):
    """Run the block on one core (ngspice, a child, inherits it)."""
    class Pin:
        def __enter__(self):
            self.before = os.sched_getaffinity(0)
            os.sched_setaffinity(0, {core})

        def __exit__(self, *exc):
            os.sched_setaffinity(0, self.before)
    return Pin()


def run_timed(benches: list[Bench], run_root: Path, core: int, progress: bool = True) -> dict[int, dict]:
    """Every job of every bench, one at a time on `core`; results per bench."""
    results = {}
    with _pinned(core):
        for number, bench in enumerate(benches):
            folder = run_root / "timed" / bench.setup.name / bench.setup.corner
            results[number] = {}
            for job in bench.jobs():
                cpu0, wall0 = os.times(), time.monotonic()
                results[number][job.name] = liberty_char.run_job(bench.setup, job, folder)
                cpu1 = os.times()
                bench.seconds[job.name] = time.monotonic() - wall0
                bench.cpu[job.name] = (cpu1.children_user - cpu0.children_user
                                       + cpu1.children_system - cpu0.children_system)
                if progress:
                    print(f"  {bench.setup.name} {bench.setup.corner}: {job.name} {bench.seconds[job.name]:.2f} s "
                          f"on core {core}", flush=True)
    return results


def run_reference(benches: list[Bench], run_root: Path, jobs: int, progress: bool = True) -> dict[int, dict]:
    """The reference of every job (kept under run_root/reference and reused while the
    decks are the same), `jobs` ngspice processes side by side; results per bench, keyed
    by the characterizer's job names."""
    runs, owners = [], []
    for number, bench in enumerate(benches):
        folder = run_root / "reference" / bench.setup.name / bench.setup.corner
        for job in bench.jobs():
            runs.append((bench.setup, folder, reference_jobs(job)))
            owners.append((number, job.name))
    cost = liberty_char.Cost()
    done = liberty_char.run_all(runs, jobs, progress=progress, cost=cost, reuse=True)
    results: dict[int, dict] = {number: {} for number in range(len(benches))}
    for (number, name), parts in zip(owners, done):
        merged: dict[str, float] = {}
        for part in parts.values():
            merged.update(part)
        results[number][name] = merged
    return results


def _split(tables: dict[str, list[list[float]]]) -> tuple[dict, dict]:
    energy = {k: v for k, v in tables.items() if k.endswith("_power")}
    return {k: v for k, v in tables.items() if k not in energy}, energy


def compare(bench: Bench, timed: dict, reference: dict, run_root: Path) -> None:
    """Fill bench.found (worst first per kind) and bench.delay_tables. The tables compared
    are those of the bench's jobs (the CLK and data arcs' tables, the check's table), each
    in the bench's state (Bench.states) on both sides, so the states it did not run (NaN
    in liberty_char's tables over every state) are not compared; each is named whether or
    not either side holds it: a table or point the reference or the timed run lacks is a
    Difference with its cause (differences). A measurement missing from a job that ran
    raises liberty_char's CharacterizationError naming it."""
    setup, folder = bench.setup, run_root / "timed" / bench.setup.name / bench.setup.corner
    reference_folder = run_root / "reference" / setup.name / setup.corner
    ours = bench.arc_tables(liberty_tables.arc_state_tables(setup, timed, folder))
    theirs = bench.arc_tables(liberty_tables.arc_state_tables(setup, reference, reference_folder))
    delays, energies = _split(ours)
    reference_delays, reference_energies = _split(theirs)
    both = lambda *sides: sorted({name for side in sides for name in side})
    bench.found["delay"] = differences(reference_delays, delays, DELAY, both(delays, reference_delays))
    bench.found["energy"] = differences(reference_energies, energies, ENERGY, both(energies, reference_energies))
    bench.found["constraint"] = differences(
        bench.check_tables(liberty_tables.check_state_tables(setup, reference, reference_folder)),
        bench.check_tables(liberty_tables.check_state_tables(setup, timed, folder)), CONSTRAINT,
        [f"{bench.check}.{bench.pin}"])
    for label, jobs in bench.arcs().items():
        names = {job.name for job in jobs}
        alone = liberty_tables.arc_state_tables(setup, {name: timed[name] for name in names if name in timed}, folder)
        pin = label.split("->")[0]
        # every delay table the job measured, in each state it holds (CLK->Y: the held and
        # the falling precharge); the comparison above takes the bench's state
        bench.delay_tables[label] = sum(1 for name, grids in alone.items()
                                        if name.split(".")[0] == pin and name.endswith(DELAY_KINDS)
                                        for values in grids.values()
                                        if all(math.isfinite(v) for row in values for v in row))


def _kind_of(name: str) -> str:
    """delay, energy or constraint for a table name of arc_state_tables / check_state_tables."""
    table = name.split(".")[1]
    if table.endswith("_power"):
        return "energy"
    return "delay" if table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") else "constraint"


def committed_tables(text: str, cell: str) -> dict[tuple[str, str, str, str], dict[tuple[int, int], float]]:
    """The timing and internal_power tables with a related pin of a cell in a Liberty
    text, keyed as liberty_tables.recorded_states keys them (pin, related pin, timing_type or
    'internal_power', table): {(row, column): value}."""
    place = re.compile(rf"^library\([^)]*\)/cell\({re.escape(cell)}\)/pin\((\w+)\)/(timing|internal_power)"
                       r"\(related_pin=(\w+)(?:,timing_type=(\w+))?\)/(\w+)\([^)]*\)/values\[(\d+)\]\[(\d+)\]$")
    out: dict[tuple[str, str, str, str], dict[tuple[int, int], float]] = {}
    for key, value in liberty.figures(liberty.parse(text)).items():
        found = place.match(key)
        if found:
            pin, group, related, timing_type, table, row, column = found.groups()
            kind = timing_type if group == "timing" else "internal_power"
            out.setdefault((pin, related, kind, table), {})[(int(row), int(column))] = value
    return out


def _pin_of(name: str) -> str:
    """The arc or checked pin of a table name: 'CLK.cell_rise' -> CLK, 'setup_r.A' -> A."""
    first, second = name.split(".")
    return second if first in liberty_char.CHECK_KINDS else first


def _committed_key(cell, name: str, keys) -> tuple[str, str, str, str] | None:
    """The committed table of a bench table name ('CLK.cell_rise', 'setup_r.A'), where
    liberty_tables.table_place puts it; None if the Liberty has no such table."""
    key = liberty_tables.table_place(cell, name)
    return key if key in keys else None


def against_committed(bench: Bench, timed: dict, run_root: Path, lib: Path | None = None) -> None:
    """bench.committed: the timed tables against the committed Liberty of the corner
    (default lib/; 4 digits, written by the characterizer of its provenance), per kind;
    printed, not judged. A committed value is the largest over its table's states: a
    point is compared only where the Liberty's comment (liberty_tables.recorded_states)
    names the bench's state as the largest there; the others are counted per kind in
    bench.committed_skipped, a table without a comment or absent in bench.committed_missing."""
    setup = bench.setup
    path = Path(lib) if lib else REPO / "lib" / f"{liberty_char.library_name(setup.corner)}.lib"
    text = path.read_text() if path.is_file() else ""
    if not re.search(rf"^\s*cell \({re.escape(setup.name)}\)", text, re.M):
        bench.committed_note = f"{path.name}: no {setup.name}"
        return
    recorded = liberty_tables.recorded_states(text, setup.name)
    theirs = committed_tables(text, setup.name)
    folder = run_root / "timed" / setup.name / setup.corner
    ours = {**bench.arc_tables(liberty_tables.arc_state_tables(setup, timed, folder)),
            **bench.check_tables(liberty_tables.check_state_tables(setup, timed, folder))}
    states = bench.states()
    for name, values in sorted(ours.items()):
        kind, rule = _kind_of(name), CRITERIA[_kind_of(name)]
        label = states[_pin_of(name)]
        key = _committed_key(setup.cell, name, theirs)
        if key is None or key not in recorded:
            bench.committed_missing.append(f"{name}: " + ("no such table" if key is None else
                                                          "no state comment (its state is unknown)"))
            continue
        for row, line in enumerate(values):
            for column, value in enumerate(line):
                committed = theirs[key].get((row, column), math.nan)
                if not math.isfinite(committed):
                    bench.committed_missing.append(f"{name}[{row}][{column}]: no such point")
                    continue
                if liberty_tables.state_at(recorded[key]["largest"], row, column) != label:
                    bench.committed_skipped[kind] = bench.committed_skipped.get(kind, 0) + 1
                    continue
                bench.committed.setdefault(kind, []).append(Difference(
                    f"{name} in {label}", row, column, committed, liberty_tables.rounded(value), rule.limit(committed)))
    bench.committed = {kind: worst_first(found) for kind, found in bench.committed.items()}
    recorded_provenance = liberty_char.recorded_provenance(text, setup.name)
    same = recorded_provenance["netlist"] == setup.provenance["netlist"]
    bench.committed_note = f"{path.name} ({'same' if same else 'another'} netlist)"


def _worst(benches: list[Bench], kind: str) -> tuple[Bench | None, Difference | None]:
    """The bench and point furthest over its limit (ratio) of one kind over all benches;
    each bench's list is worst first (differences); on a tie the earlier bench."""
    pairs = [(bench, bench.found[kind][0]) for bench in benches if bench.found.get(kind)]
    return max(pairs, key=lambda pair: pair[1].ratio) if pairs else (None, None)


def _seconds(bench: Bench, jobs: list[liberty_char.Job], what: str) -> float:
    missing = [job.name for job in jobs if job.name not in bench.seconds]
    if missing:
        raise BenchError(f"{bench.setup.name} {bench.setup.corner} {what}: no time for job(s) {missing}")
    return sum(bench.seconds[job.name] for job in jobs)


def report(benches: list[Bench], core: int) -> tuple[str, bool]:
    """The printed figures and whether the target is met: the slowest arc (the most
    seconds per 7x7 delay table) at most TARGET_SECONDS, and every judged kind (JUDGED)
    within its criterion at every point, a kind with no point compared failing. Raises
    BenchError when a job has no time or an arc no finite delay table."""
    if not benches:
        raise BenchError("no cell-corner benchmarked")
    lines = [f"Characterization speed: each job alone on core {core} (seconds per core); reference: the "
             f"same jobs at a {REFERENCE_FACTOR}x finer fixed time step"]
    per_table, per_check = [], []
    for bench in benches:
        setup, states = bench.setup, bench.states()
        lines.append(f"{setup.name} {setup.corner} (states: one character per data pin "
                     f"{' '.join(setup.cell.data_pins)}, {liberty_char.ARC_PIN} the arc's pin):")
        for label, jobs in bench.arcs().items():
            seconds = _seconds(bench, jobs, label)
            cpu = sum(bench.cpu.get(job.name, math.nan) for job in jobs)
            count = bench.delay_tables.get(label, 0)
            if not count:
                raise BenchError(f"{setup.name} {setup.corner} {label}: no delay table with every point "
                                 "measured: nothing to time per table")
            per_table.append((seconds / count, f"{setup.name} {setup.corner} {label}"))
            points = sum(len(job.points) for job in jobs)
            lines.append(f"  {label:<18} state {states[label.split('->')[0]]}: {points} points in {len(jobs)} job(s): "
                         f"{seconds:6.2f} s ({cpu:.2f} s CPU), "
                         f"{count} delay table(s): {seconds / count:.2f} s per 7x7 delay table")
        for label, jobs in bench.checks().items():
            seconds = _seconds(bench, jobs, label)
            per_check.append((seconds, f"{setup.name} {setup.corner} {label}"))
            lines.append(f"  {label:<18} state {states[bench.pin]}: 4x4 in {len(jobs)} job(s): {seconds:6.2f} s per "
                         "4x4 constraint table")
        for kind in ("delay", "energy", "constraint"):
            if bench.found.get(kind):
                lines.append(f"  worst {kind:<10} {bench.found[kind][0].text(*UNITS[kind])}")
        if bench.committed_note:
            lines.append(f"  against the committed {bench.committed_note}, printed only (a committed value is "
                         "the largest over its table's states; compared where its comment names the bench's "
                         "state as the largest, elsewhere the bench's state may lie below it):")
            for kind in [k for k in CRITERIA if k in bench.committed or k in bench.committed_skipped]:
                found, skipped = bench.committed.get(kind, []), bench.committed_skipped.get(kind, 0)
                same = all(d.candidate == d.reference for d in found)
                lines.append(f"    {kind:<10} " + ("none compared" if not found else f"all {len(found)} figures equal"
                                                     if same else found[0].text(*UNITS[kind]))
                             + (f"; {skipped} point(s) not compared (the largest at another state)" if skipped else ""))
            for missing in bench.committed_missing:
                lines.append(f"    not compared: {missing}")
    mean = lambda pairs: sum(p[0] for p in pairs) / len(pairs)
    slowest = max(per_table, key=lambda pair: pair[0])
    speed_ok = slowest[0] <= TARGET_SECONDS
    lines.append(f"Summary over {len(benches)} cell-corners:")
    lines.append(f"  s per 7x7 delay table per core: mean {mean(per_table):.2f}, max {slowest[0]:.2f} "
                 f"({slowest[1]}); target <= {TARGET_SECONDS:g} s: {'PASS' if speed_ok else 'MISS'}")
    if per_check:
        slowest_check = max(per_check, key=lambda pair: pair[0])
        lines.append(f"  s per 4x4 constraint table per core: mean {mean(per_check):.2f}, max {slowest_check[0]:.2f} "
                     f"({slowest_check[1]})")
    ok = speed_ok
    for kind, criterion in CRITERIA.items():
        unit, judged = UNITS[kind], kind in JUDGED
        bench, worst = _worst(benches, kind)
        passed = within([d for b in benches for d in b.found.get(kind, [])])
        if judged:
            ok = ok and passed
        if worst is None:
            lines.append(f"  largest {kind} difference: none, no point compared: "
                         f"{'MISS' if judged else 'printed, not judged'}")
            continue
        lines.append(f"  largest {kind} difference: {bench.setup.name} {bench.setup.corner} {worst.text(*unit)}: "
                     f"{'PASS' if passed else 'MISS'} ({describe(criterion, unit)}"
                     f"{'' if judged else '; printed, not judged'})")
    lines.append(f"RESULT: {'PASS' if ok else 'MISS'} (<= {TARGET_SECONDS:g} s per 7x7 delay table per core, "
                 "every delay and transition within 1% or 0.5 ps of the reference, every constraint within "
                 "1% or 0.5 ps plus one bisection bracket)")
    return "\n".join(lines), ok


def describe(criterion: Criterion, unit: tuple[str, float, str]) -> str:
    text = f"within {criterion.relative * 100:g}% or {criterion.absolute * unit[1]:g} {unit[2]}"
    if criterion.allowance:
        text += f" + {criterion.allowance * unit[1]:g} {unit[2]}"
    return text


def bench(names: list[str], corners: list[str], run_root: Path, core: int, jobs: int) -> tuple[list[Bench], str, bool]:
    setups = []
    for name in names:
        item = liberty_char.sign_off_input(name, run_root)
        for corner in corners:
            setups.append(liberty_char.load_setup(item.netlist, item.cell, corner))
    benches = plan(setups)
    print(f"reference ({jobs} ngspice processes; reused while the decks are the same):", flush=True)
    reference = run_reference(benches, run_root, jobs)
    print(f"timed (one job at a time on core {core}):", flush=True)
    timed = run_timed(benches, run_root, core)
    for number, bench_ in enumerate(benches):
        compare(bench_, timed[number], reference[number], run_root)
        against_committed(bench_, timed[number], run_root)
    text, ok = report(benches, core)
    return benches, text, ok


# ------------------------------------------------------------------------ CI projection

FLOP_REFERENCE = "sg13g2_dfrbp_1"   # the kit flop whose Liberty table count stands for a flop's
# The first release (README, "Releases"): the described cells are its domino gates; these
# parts are not built yet and are projected.
FLOPS = 4
SLICES = 2
COLUMNS = 2
COLUMN_BITS = 8                     # bits of a datapath column
# Targets on 2 cores (the issue "CI that holds the whole first release"), seconds.
TARGETS = {"fixed": 900.0, "domino": 120.0, "flop": 180.0, "slice": 120.0, "column": 240.0,
           "release": 2700.0}
# A test module's kind of check, for the parts not yet built: Liberty (characterization,
# its views and re-checks), function (ngspice on the cell against its logic), reports
# (the keeper rule and the speed and power reports), and sign-off (every other module:
# layout, LVS, extraction, LEF and the other views, and the sign-off batches' share).
LIBERTY_MODULES = ("test_34_charbench", "test_40_liberty", "test_41_liberty_regen", "test_42_liberty_units",
                   "test_42_max_capacitance", "test_43_recheck_states", "test_51_verilog")
FUNCTION_MODULES = ("test_52_functional",)
REPORT_MODULES = ("test_31_keeper", "test_32_report", "test_33_speed")
KINDS = ("sign-off", "function", "reports", "Liberty")
BATCH_PROPERTY = "batch_seconds"    # a test suite's property: a sign-off batch's seconds and owners


def kind_of_module(name: str) -> str:
    """The kind of a test id's module ('tests.test_41_liberty_regen::...')."""
    module = name.split("::")[0].split(".")[-1]
    for kind, modules in (("Liberty", LIBERTY_MODULES), ("function", FUNCTION_MODULES), ("reports", REPORT_MODULES)):
        if module in modules:
            return kind
    return "sign-off"


@dataclass
class Case:
    """One test of a JUnit file: its stage (the file's name), id and seconds."""
    stage: str
    name: str
    seconds: float


STAGES = ("cells", "block")          # make test's stages (the Makefile's STAGES), one JUnit file each


def _seconds_of(element: ElementTree.Element, what: str) -> float:
    text = element.get("time")
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not (math.isfinite(value) and value >= 0):
        raise BenchError(f"{what}: time {text!r} is not a number of seconds")
    return value


def _batch_cases(stage: str, suite: ElementTree.Element, path: Path) -> list[Case]:
    """A sign-off batch's seconds (the suite property BATCH_PROPERTY, written by the tests'
    conftest) as cases: each owner's share by its count of items, named
    `signoff_batch::batch[<owner>]` (an owner that is no cell: fixed)."""
    found = []
    for prop in suite.iter("property"):
        if prop.get("name") != BATCH_PROPERTY:
            continue
        try:
            record = json.loads(prop.get("value", ""))
            seconds, items = float(record["seconds"]), {str(k): int(v) for k, v in record["items"].items()}
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise BenchError(f"{path}: property {BATCH_PROPERTY} {prop.get('value')!r} does not parse "
                             f"({error})") from None
        total = sum(items.values())
        if not (math.isfinite(seconds) and seconds >= 0) or total <= 0 or min(items.values()) < 0:
            raise BenchError(f"{path}: property {BATCH_PROPERTY} {prop.get('value')!r}: seconds or item "
                             "counts out of range")
        found += [Case(stage, f"tests.signoff_batch::batch[{owner}]" if owner else "tests.signoff_batch::batch",
                       seconds * count / total) for owner, count in sorted(items.items())]
    return found


def read_junit(paths: list[Path], stages: tuple[str, ...] | None = STAGES) -> tuple[dict[str, float], list[Case]]:
    """Stage seconds (each file's test suites' time) and every test case of JUnit files
    as pytest writes them (--junitxml), with each sign-off batch's seconds as cases of
    their owners (_batch_cases); the stage is the file's stem. Raises BenchError naming
    the file and cause for a file that cannot be read or parsed, another root element, no
    test suite, no test case, a time that is missing or not a number, a batch property
    that does not parse, two files of one stage, and (unless stages is None) a stage of
    `stages` with no file or a file of no such stage."""
    stages_read: dict[str, float] = {}
    cases = []
    for path in paths:
        path = Path(path)
        try:
            root = ElementTree.parse(path).getroot()
        except (OSError, ElementTree.ParseError) as error:
            raise BenchError(f"{path}: not a readable JUnit XML file ({error})") from None
        if root.tag not in ("testsuite", "testsuites"):
            raise BenchError(f"{path}: root element <{root.tag}>, not <testsuites> or <testsuite>")
        suites = [root] if root.tag == "testsuite" else root.findall("testsuite")
        if not suites:
            raise BenchError(f"{path}: no <testsuite>")
        stage = path.stem
        if stage in stages_read:
            raise BenchError(f"{path}: a second JUnit file of stage {stage}")
        stages_read[stage] = sum(_seconds_of(suite, f"{path}: <testsuite {suite.get('name', '')}>")
                                 for suite in suites)
        found = 0
        for suite in suites:
            for case in suite.iter("testcase"):
                name = f"{case.get('classname', '')}::{case.get('name', '')}"
                cases.append(Case(stage, name, _seconds_of(case, f"{path}: test {name}")))
                found += 1
            cases += _batch_cases(stage, suite, path)
        if not found:
            raise BenchError(f"{path}: no <testcase>")
    if stages is not None:
        missing = [stage for stage in stages if stage not in stages_read]
        if missing:
            raise BenchError(f"no JUnit file of stage(s) {', '.join(missing)} among "
                             f"{', '.join(str(p) for p in paths) or 'none'} (make test writes "
                             f"build/test-results/<stage>.xml for each of {', '.join(stages)})")
        unknown = [stage for stage in stages_read if stage not in stages]
        if unknown:
            raise BenchError(f"JUnit file(s) of {', '.join(unknown)}: not a stage of make test "
                             f"({', '.join(stages)})")
    return stages_read, cases


def parameters(name: str, cells: list[str], corners: list[str]) -> tuple[list[str], list[str]]:
    """The described cells and the corners a test id is parametrized by: whole words of
    its [...] part ('test_x[ek_a-typ]' -> ['ek_a'], ['typ'])."""
    match = re.search(r"\[(.*)\]$", name)
    words = set(re.split(r"[^\w.]+", match.group(1))) if match else set()
    return [c for c in cells if c in words], [c for c in corners if c in words]


@dataclass
class Costs:
    """Measured CI seconds, attributed. `fixed` is what no cell is charged with: the stages'
    seconds less every cell's (so the parts add up to the stages)."""
    stages: dict[str, float]
    fixed: float = 0.0                                    # no cell, no corner (and suite overhead)
    corner: dict[str, float] = field(default_factory=dict)             # a corner, no cell
    cell: dict[str, float] = field(default_factory=dict)               # a cell, no corner
    cell_corner: dict[tuple[str, str], float] = field(default_factory=dict)
    kinds: dict[tuple[str, str], float] = field(default_factory=dict)          # (cell, kind), no corner
    kind_corner: dict[tuple[str, str, str], float] = field(default_factory=dict)  # (cell, kind, corner)

    @property
    def total(self) -> float:
        return sum(self.stages.values())

    def of_cell(self, name: str) -> float:
        return self.cell.get(name, 0.0) + sum(v for (c, _), v in self.cell_corner.items() if c == name)


def attribute(stages: dict[str, float], cases: list[Case], cells: list[str], corners: list[str]) -> Costs:
    """Each test's seconds to the cells and corners its id names (shared equally when it
    names several), and within a cell to its module's kind (kind_of_module); the rest,
    and each stage's time outside its tests (collection, session fixtures), to fixed cost."""
    costs = Costs(dict(stages))
    for case in cases:
        named_cells, named_corners = parameters(case.name, cells, corners)
        share = case.seconds / (max(len(named_cells), 1) * max(len(named_corners), 1))
        kind = kind_of_module(case.name)
        for cell in named_cells:
            for corner in named_corners or [None]:
                if corner:
                    costs.cell_corner[(cell, corner)] = costs.cell_corner.get((cell, corner), 0.0) + share
                    key = (cell, kind, corner)
                    costs.kind_corner[key] = costs.kind_corner.get(key, 0.0) + share
                else:
                    costs.cell[cell] = costs.cell.get(cell, 0.0) + share
                    costs.kinds[(cell, kind)] = costs.kinds.get((cell, kind), 0.0) + share
        if not named_cells:
            for corner in named_corners:
                costs.corner[corner] = costs.corner.get(corner, 0.0) + share
    costs.fixed = (costs.total - sum(costs.cell.values()) - sum(costs.cell_corner.values())
                   - sum(costs.corner.values()))
    return costs


def table_count(text: str, cell: str) -> int:
    """Lookup tables (groups with `values`) of a cell in a Liberty text; comments (the
    tables' state notes among them) are skipped by the parser, so they count nothing."""
    def count(group: liberty.Group) -> int:
        return int("values" in group.complex) + sum(count(child) for child in group.groups)
    return count(liberty.parse(liberty.excerpt(text, cell)))


@dataclass
class Projection:
    costs: Costs
    corners: list[str]                 # the corners projected (tech.CORNERS)
    measured_corners: list[str]
    cells: list[str]
    domino_tables: dict[str, int]
    flop_tables: int
    flops: int = FLOPS
    slices: int = SLICES
    columns: int = COLUMNS
    column_bits: int = COLUMN_BITS
    extra: float = 0.0                 # CI seconds outside the JUnit stages (set-up)

    @property
    def corner_scale(self) -> float:
        """Corner-parametrized seconds scale by projected / measured corners."""
        return len(self.corners) / len(self.measured_corners) if self.measured_corners else 1.0

    def cell_cost(self, name: str, kind: str | None = None) -> float:
        """A described cell's seconds at every projected corner (of one kind if given)."""
        if kind is None:
            corners = sum(v for (c, _), v in self.costs.cell_corner.items() if c == name)
            return self.costs.cell.get(name, 0.0) + corners * self.corner_scale
        corners = sum(v for (c, k, _), v in self.costs.kind_corner.items() if (c, k) == (name, kind))
        return self.costs.kinds.get((name, kind), 0.0) + corners * self.corner_scale

    def domino_kind(self, kind: str) -> float:
        """A domino gate's seconds of one kind: the mean over the described cells."""
        return sum(self.cell_cost(c, kind) for c in self.cells) / len(self.cells)

    @property
    def domino(self) -> float:
        """A domino gate's projected cost: the mean over the described cells."""
        return sum(self.cell_cost(c) for c in self.cells) / len(self.cells)

    @property
    def domino_table_mean(self) -> float:
        return sum(self.domino_tables.values()) / len(self.domino_tables)

    @property
    def flop(self) -> float:
        """A flop: a domino gate's sign-off, function and reports, its Liberty seconds
        scaled by the kit flop's table count over a domino gate's."""
        return (self.domino_kind("sign-off") + self.domino_kind("function") + self.domino_kind("reports")
                + self.flop_tables / self.domino_table_mean * self.domino_kind("Liberty"))

    @property
    def slice(self) -> float:
        """A slice: a domino gate's sign-off, function and reports; no Liberty of its own
        (its timing is its cells')."""
        return self.domino_kind("sign-off") + self.domino_kind("function") + self.domino_kind("reports")

    @property
    def column(self) -> float:
        """A column: a domino gate's sign-off (one layout, one LVS item), COLUMN_BITS times
        its function (a netlist of that many bits), its reports, and its Liberty seconds
        (the column's timing model, one arc of each kind re-simulated)."""
        return (self.domino_kind("sign-off") + self.column_bits * self.domino_kind("function")
                + self.domino_kind("reports") + self.domino_kind("Liberty"))

    @property
    def fixed(self) -> float:
        return self.costs.fixed + self.extra + sum(self.costs.corner.values()) * self.corner_scale

    @property
    def total(self) -> float:
        return (self.fixed + sum(self.cell_cost(c) for c in self.cells) + self.flops * self.flop
                + self.slices * self.slice + self.columns * self.column)

    def checks(self) -> list[tuple[str, float, float]]:
        """(what, seconds, target) of each target: the fixed cost, each described domino
        gate, a flop, a slice, a column, the whole release."""
        rows = [("fixed cost", self.fixed, TARGETS["fixed"])]
        rows += [(f"domino gate {name}", self.cell_cost(name), TARGETS["domino"]) for name in self.cells]
        rows += [("a flop", self.flop, TARGETS["flop"]), ("a slice", self.slice, TARGETS["slice"]),
                 ("a column", self.column, TARGETS["column"]), ("the first release", self.total, TARGETS["release"])]
        return rows

    @property
    def fits(self) -> bool:
        return self.total <= CI_BUDGET

    def verdict(self) -> str:
        """fits, or MISS: a row of UNMET.md, printed (the command still exits 0)."""
        if self.fits:
            return "fits"
        return (f"MISS, OVER by {(self.total - CI_BUDGET) / 60:.1f} min (a figure of UNMET.md: printed, "
                "not a failure)")

    def text(self) -> str:
        c = self.costs
        lines = ["CI as measured (JUnit, wall seconds of the run; a sign-off batch's seconds shared by its "
                 "items' owners):"]
        lines += [f"  stage {stage}: {seconds:.0f} s" for stage, seconds in c.stages.items()]
        if self.extra:
            lines.append(f"  outside the stages (set-up): {self.extra:.0f} s")
        lines.append(f"  all: {c.total + self.extra:.0f} s ({(c.total + self.extra) / 60:.1f} min)")
        lines.append(f"  fixed (charged to no cell): {c.fixed + self.extra:.0f} s" + "".join(
            f"; {corner} (no cell) {seconds:.0f} s" for corner, seconds in sorted(c.corner.items())))
        for name in self.cells:
            parts = [f"{corner} {c.cell_corner[(name, corner)]:.0f} s" for corner in self.measured_corners
                     if (name, corner) in c.cell_corner]
            kinds = [f"{kind} {self.cell_cost(name, kind):.0f} s" for kind in KINDS]
            lines.append(f"  {name}: {c.of_cell(name):.0f} s (no corner {c.cell.get(name, 0.0):.0f} s"
                         + "".join(f", {p}" for p in parts) + "; by kind " + ", ".join(kinds) + ")")
        lines.append(f"Projection of the first release on 2 cores: {len(self.corners)} corners "
                     f"({', '.join(self.corners)}), the {len(self.cells)} described domino gates, {self.flops} flops, "
                     f"{self.slices} slices, {self.columns} {self.column_bits}-bit columns, the block (fixed):")
        lines.append(f"  corners: seconds parametrized by a corner x "
                     f"{len(self.corners)}/{len(self.measured_corners) or 1}"
                     f" (measured {', '.join(self.measured_corners) or 'none'})")
        lines.append("  a domino gate's mean by kind: " + ", ".join(
            f"{kind} {self.domino_kind(kind):.0f} s" for kind in KINDS))
        lines.append(f"  a flop: {self.flop:.0f} s = sign-off + function + reports + Liberty x {FLOP_REFERENCE}'s "
                     f"{self.flop_tables} tables (kit, typ) / a domino gate's {self.domino_table_mean:.0f} ("
                     + ", ".join(f"{n} {k}" for n, k in self.domino_tables.items()) + ")")
        lines.append(f"  a slice: {self.slice:.0f} s = sign-off + function + reports")
        lines.append(f"  a column: {self.column:.0f} s = sign-off + {self.column_bits} x function + reports + Liberty")
        lines.append(f"  projected CI: fixed {self.fixed:.0f} + domino gates "
                     f"{sum(self.cell_cost(n) for n in self.cells):.0f} + flops {self.flops * self.flop:.0f} "
                     f"+ slices {self.slices * self.slice:.0f} + columns {self.columns * self.column:.0f} = "
                     f"{self.total:.0f} s ({self.total / 60:.1f} min) of {CI_BUDGET / 60:.0f} min on 2 cores: "
                     + self.verdict())
        lines.append("Targets (a MISS is a row of UNMET.md, not a failure):")
        for what, seconds, target in self.checks():
            lines.append(f"  {what}: {seconds:.0f} s of at most {target:.0f} s: "
                         + ("PASS" if seconds <= target else "MISS"))
        return "\n".join(lines)


def _read(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{what} {path} cannot be read ({error})") from None


def project(paths: list[Path], extra: float = 0.0, domino_lib: Path | None = None,
            stages: tuple[str, ...] | None = STAGES) -> Projection:
    """The projection from JUnit files (one per stage of `stages`, read_junit); domino
    table counts from our typ Liberty (default lib/), the flop's from the kit's typ
    Liberty. Raises BenchError naming its cause when an input is missing, unreadable or
    holds none of what it needs."""
    from elkeep.cells import descriptions
    if not paths:
        raise BenchError("no JUnit files (make test writes build/test-results/<stage>.xml)")
    cells, corners = list(descriptions()), list(tech.CORNERS)
    stages_read, cases = read_junit(paths, stages)
    costs = attribute(stages_read, cases, cells, corners)
    measured = [corner for corner in corners
                if any(k[1] == corner for k in costs.cell_corner) or corner in costs.corner]
    ours = Path(domino_lib) if domino_lib else REPO / "lib" / f"{liberty_char.library_name('typ')}.lib"
    text = _read(ours, "our typ Liberty")
    try:
        domino_tables = {name: table_count(text, name) for name in cells
                         if re.search(rf"^\s*cell \({re.escape(name)}\)", text, re.M)}
    except liberty.LibertyError as error:
        raise BenchError(f"{ours}: {error}") from None
    empty = [name for name, count in domino_tables.items() if not count]
    if not domino_tables or empty:
        raise BenchError(f"{ours}: no lookup table of the described cell(s) {empty or cells}")
    kit = tech.kit_liberty("typ")
    try:
        flop_tables = table_count(_read(kit, "the kit's typ Liberty"), FLOP_REFERENCE)
    except liberty.LibertyError as error:
        raise BenchError(f"{kit}: {error}") from None
    if not flop_tables:
        raise BenchError(f"{kit}: no lookup table of {FLOP_REFERENCE}")
    return Projection(costs, corners, measured, cells, domino_tables, flop_tables, extra=extra)


# ------------------------------------------------------------------------ CLI

RESULTS = REPO / "build" / "test-results"


def main_project(argv: list[str]) -> int:
    """Exit 0 with the projection printed, a MISS of the hour included (.ci/run: a figure
    of UNMET.md, not a CI failure); exit 2 with the cause when it cannot run."""
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.charbench project",
                                     description="CI seconds per stage, cell and corner from JUnit files, and the "
                                                 "projection with flops and a column added.")
    parser.add_argument("junit", nargs="*", type=Path, help=f"JUnit files (default {RESULTS}/*.xml)")
    parser.add_argument("--ci-seconds", type=float,
                        help="the whole CI's wall seconds (what lies outside the stages counts as fixed)")
    parser.add_argument("--lib", type=Path, help="our typ Liberty for the cells' table counts (default lib/)")
    args = parser.parse_args(argv)
    paths = args.junit or sorted(RESULTS.glob("*.xml"))
    if not paths:
        parser.error(f"no JUnit files given and none in {RESULTS} (make test writes them)")
    missing = [str(p) for p in paths if not Path(p).is_file()]
    if missing:
        parser.error(f"no such JUnit file(s): {', '.join(missing)}")
    try:
        projection = project(paths, domino_lib=args.lib)
    except BenchError as error:
        parser.error(str(error))
    if args.ci_seconds is not None:
        # .ci/run's whole seconds (date +%s) may lie up to 1 s under the stages' JUnit sum
        if not math.isfinite(args.ci_seconds) or args.ci_seconds + 1 < projection.costs.total:
            parser.error(f"--ci-seconds {args.ci_seconds:g} is less than the JUnit stages' "
                         f"{projection.costs.total:.0f} s it includes")
        projection.extra = max(0.0, args.ci_seconds - projection.costs.total)
    print(projection.text())
    return 0


def main(argv: list[str]) -> int:
    if argv[:1] == ["project"]:
        return main_project(argv[1:])
    if argv[:1] == ["bench"]:
        argv = argv[1:]
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.charbench [bench]",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("--cell", action="append", help="repeat; default every described cell")
    parser.add_argument("--corner", action="append", help="repeat; default every corner of tech.CORNERS")
    parser.add_argument("--run-dir", type=Path, default=REPO / "build" / "bench")
    parser.add_argument("--core", type=int, help="the core of the timed runs (default: the first this process may use)")
    parser.add_argument("--jobs", type=int, help="reference processes (default: the cores this process may use)")
    args = parser.parse_args(argv)
    from elkeep.cells import descriptions
    cores = sorted(os.sched_getaffinity(0))
    names = list(dict.fromkeys(args.cell or descriptions()))
    corners = list(dict.fromkeys(args.corner or tech.CORNERS))
    unknown = [c for c in corners if c not in tech.CORNERS]
    if unknown:
        parser.error(f"unknown corner(s) {unknown}; known: {sorted(tech.CORNERS)}")
    core = cores[0] if args.core is None else args.core
    if core not in cores:
        parser.error(f"--core {core} is not among the cores this process may use {cores}")
    try:
        _, text, ok = bench(names, corners, args.run_dir, core, args.jobs or len(cores))
    except (BenchError, liberty_char.CharacterizationError) as error:
        print(f"error: the benchmark cannot run: {error}", file=sys.stderr)
        return 2
    print(text)
    # the projection is printed here, not judged (.ci/run runs `project` itself)
    results = sorted(RESULTS.glob("*.xml"))
    if results:
        try:
            print(project(results).text())
        except BenchError as error:
            print(f"(no CI projection: {error})")
    else:
        print(f"(no {RESULTS}/*.xml: run make test for the CI projection)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
