"""Cell reports and speed targets: each domino cell next to the kit's static gates its
description names (reference and beside), on one bench (elkeep.characterization.bench);
each flop next to the kit's flops its description names (area, transistors, Metal2).

    python -m elkeep.characterization.compare report [--cell NAME ...] [--out-dir reports] [--jobs N]
    python -m elkeep.characterization.compare check [--cell NAME ...] [--reports reports]
    python -m elkeep.characterization.compare states [--cell NAME ...] [--jobs N] [--build build] [--out F]
    python -m elkeep.characterization.compare flop-report [--cell NAME ...] [--build build] [--out-dir reports]

`flop-report` (`make reports`) writes a flop's report: its area, transistors and Metal2 next
to the kit flops its description names (flop_figures, flop_report_text); nothing simulated.

`states` (`make states`) measures the evaluation on the same bench in the description's
evaluation_state and in the state the committed Liberty names the slowest at each report
corner and point (state_runs, state_delays), and prints each delay and the largest excess
of another state over the evaluation state (states_text); with --out it writes the record
(reports/states.md: each cell's figures with the sums of what made them, states_sums);
exit 2 with the cause when it cannot.

Ours is the netlist Magic extracts from the GDS (parasitic C, elkeep.signoff.pex) or,
before a cell has a layout, its hand schematic (`measure` takes a .cdl); the references
are the kit's own pre-layout SPICE (elkeep.characterization.references). Everything runs
on the kit's models, one ngspice thread per run, one run at a time unless `jobs` says.

What is measured, per corner and per point p<i> of the kit's delay index diagonal
(slew index = load index = i; the description's target points and the middle one),
each run starting from its DC operating point:
- ours: evaluation t_E (CLK rises, the data at the description's evaluation_state) then
  precharge (CLK falls) in one run (the Liberty's tables are the largest over every state:
  liberty_char); per data pin a run in which CLK rises
  with the pin at 0 and the others at description.sensitizing(pin), and the pin rises
  DATA_AFTER_CLOCK after the CLK ramp;
- each kit gate (the description's reference and `beside`): per input it reads a run in
  which that input rises with the others at the non-controlling level (the timed input
  then falls too), so the report shows every input path and which one is `timed`.
At the middle point only (the report's main table), power at 500 MHz with the output
toggling every cycle and held at 0, and the output swing, for ours and each kit gate.
The speed table divides our rising delays by the reference's `timed` rise at the same
corner and point; `speed_table` returns it with the entries that miss the description's
targets (and its area limit); `liberty_problems` holds the kit gates against the kit's
Liberty. The report's Liberty rows of ours are read from lib/elkeep_<corner>.lib
(`our_liberty`).

A figure that cannot be measured or read (a run without its measurement, a Liberty file,
cell or table missing or unreadable, a value that is not a number) is a CompareError
naming it, in the report, the speed table and the Liberty check alike; the report writes
`-` only where a figure does not exist (the kit gates have no clock; our area before a
layout; an area limit the description does not set).

`measure` caches its result per description, netlist content, cell area and corners for
the life of the process, so the report test and the target test share one set of runs.
"""
from __future__ import annotations

import argparse
import concurrent.futures
import functools
import hashlib
import math
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from elkeep import tech
from elkeep.cells import description, descriptions, flops
from elkeep.cells.description import Domino, Flop, SpeedTargets, StaticReference
from elkeep.characterization import ngspice, references
from elkeep.characterization.bench import (  # noqa: F401  (keeper and tests use these through compare)
    CLOCK_PERIOD, DELAY_TEMPLATE, FIRST_EDGE, POWER_CYCLES, SETTLE, WARMUP_CYCLES, Arc,
    CompareError, Conditions, Edge, Power, Schedule, Stimulus, arc, average_power, clocked,
    arcs_deck, kit_conditions, middle_index, point, run_arcs)
from elkeep.files import write_text_atomic
from elkeep.views import liberty
from elkeep.views.lef import area_um2, outline, outline_area

REPO = Path(__file__).resolve().parents[3]
DATA_AFTER_CLOCK = 0.3e-9                    # CLK ramp done -> data edge starts (data arcs)
REGENERATION_TOLERANCE = 0.01                # committed report vs regenerated: 1%
WINDOW_TRIES = 5                             # runs of an arc, the last window doubled each time
PRECHARGE_WINDOW = 1e-9                      # added: a narrow precharge PMOS outlasts the load term
DEFAULT_POINTS = (0, 1, 3)                   # when a description has no targets
# The reports' corners: those of the speed targets. The fast corner is in the Liberty, the
# functional check and the block's hold sign-off, not in the reports.
REPORT_CORNERS = ("typ", "slow")
MISSING = "-"
MET, MISSED = "met", "MISSED"


# ------------------------------------------------------------------ what is measured

@dataclass
class Subject:
    """One circuit on the bench: ours or a reference."""
    label: str
    text: str                  # SPICE with the .subckt
    subckt: str
    output: str
    area: float | None         # um2; None before a layout exists
    transistors: int


@dataclass
class Figures:
    """Everything the report and the speed table read, in SI units."""
    cell: Domino
    netlist: str                                  # what our netlist is, for the report
    corners: tuple[str, ...]
    points: tuple[int, ...]
    main: int                                     # the main table's point
    ours: Subject
    references: list[tuple[StaticReference, Subject]]
    delays: dict[tuple[str, str, int], dict[str, Arc]] = field(default_factory=dict)   # (who, corner, i)
    power: dict[tuple[str, str], tuple[Power, Power]] = field(default_factory=dict)     # (who, corner): toggle, held
    liberty: dict[tuple[str, str, str, int], float] = field(default_factory=dict)      # (who, key, corner, i)
    conditions: dict[tuple[str, int], Conditions] = field(default_factory=dict)
    seconds: float = 0.0                          # wall time of the runs

    @property
    def reference(self) -> tuple[StaticReference, Subject]:
        return self.references[0]

    def arc(self, who: str, name: str, corner: str, index: int) -> Arc:
        try:
            return self.delays[(who, corner, index)][name]
        except KeyError:
            raise CompareError(f"no measurement of {who} {name} at {corner} p{index}") from None

    def power_of(self, who: str, corner: str) -> tuple[Power, Power]:
        """(output toggling, output held at 0) of `who` at `corner`."""
        try:
            return self.power[(who, corner)]
        except KeyError:
            raise CompareError(f"no power measurement of {who} at {corner}") from None

    def liberty_delay(self, who: str, key: str, corner: str, index: int) -> float:
        """The Liberty delay (s) of `who`'s arc `key` at a corner and point."""
        try:
            return self.liberty[(who, key, corner, index)]
        except KeyError:
            raise CompareError(f"no Liberty figure of {who} {key} at {corner} p{index}") from None


def figure_points(cell: Domino) -> tuple[int, ...]:
    return tuple(cell.targets.points) if cell.targets else DEFAULT_POINTS


def held_state(cell: Domino) -> dict[str, int]:
    """Data levels with Y held at 0 that differ from the evaluation state in one pin: the
    first pin at 1 there goes to 0, the others take its sensitizing levels."""
    pin = next(p for p, level in zip(cell.data_pins, cell.evaluation_state) if level)
    return {**cell.sensitizing(pin), pin: 0}


def _evaluation_state(cell: Domino) -> dict[str, int]:
    if not cell.evaluation_state:
        raise CompareError(f"{cell.name}: the description has no evaluation_state")
    return dict(zip(cell.data_pins, cell.evaluation_state))


# A run: (name, stimulus, edges, stop). Every arc starts from the DC operating point of
# its own run (CLK low: the node precharged), as a Liberty characterization does; a short
# run per arc costs less than waiting in one long run for the output to settle.
Run = tuple[str, Stimulus, list[Edge], float]


def evaluation_run(cell: Domino, cond: Conditions, levels: dict[str, int]) -> Run:
    """Ours: evaluation ("eval": CLK rises, Y rises) then precharge ("precharge": CLK
    falls after Y settles), the data held at `levels`."""
    clock = cell.clock
    schedule = Schedule({**levels, clock: 0})
    schedule.measure("eval", clock, FIRST_EDGE, 1, "rise")
    precharge = FIRST_EDGE + cond.ramp + cond.settle("rise")
    schedule.measure("precharge", clock, precharge, 0, "fall")
    stop = precharge + cond.ramp + cond.window("fall") + PRECHARGE_WINDOW
    return ("eval", schedule.stimulus, schedule.edges, stop)


def domino_runs(cell: Domino, cond: Conditions) -> list[Run]:
    """Ours: evaluation then precharge from the evaluation state (evaluation_run); per data
    pin, CLK rises with the pin at 0 and the others at its sensitizing levels, and the pin
    rises DATA_AFTER_CLOCK after the CLK ramp."""
    clock = cell.clock
    runs = [evaluation_run(cell, cond, _evaluation_state(cell))]
    for pin in cell.data_pins:
        schedule = Schedule({**cell.sensitizing(pin), pin: 0, clock: 0})
        schedule.change(FIRST_EDGE, {clock: 1})
        edge = FIRST_EDGE + cond.ramp + DATA_AFTER_CLOCK
        schedule.measure(f"data_{pin}", pin, edge, 1, "rise")
        runs.append((f"data_{pin}", schedule.stimulus, schedule.edges, edge + cond.ramp + cond.window("rise")))
    return runs


def reference_runs(reference: StaticReference, cond: Conditions) -> list[Run]:
    """A reference: each input it reads rises with the others at non-controlling; the
    timed input then falls too."""
    inputs = references.driven_inputs(reference)
    runs = []
    for net in inputs:
        schedule = Schedule({other: reference.non_controlling for other in inputs} | {net: 0})
        schedule.measure(f"rise_{net}", net, FIRST_EDGE, 1, "rise")
        stop = FIRST_EDGE + cond.ramp + cond.window("rise")
        if net == reference.timed:
            fall = FIRST_EDGE + cond.ramp + cond.settle("rise")
            schedule.measure(f"fall_{net}", net, fall, 0, "fall")
            stop = fall + cond.ramp + cond.window("fall")
        runs.append((f"path_{net}", schedule.stimulus, schedule.edges, stop))
    return runs


def _power_patterns(levels_toggle: dict[str, int], levels_held: dict[str, int],
                    clocked_pin: str, held_clocked: bool) -> tuple[Stimulus, Stimulus]:
    cycles = WARMUP_CYCLES + POWER_CYCLES
    toggle = {pin: (level, []) for pin, level in levels_toggle.items()} | {clocked_pin: clocked(0, cycles)}
    held = {pin: (level, []) for pin, level in levels_held.items()}
    if held_clocked:
        held[clocked_pin] = clocked(0, cycles)
    return toggle, held


def our_subject(cell: Domino, netlist: Path, gds: Path | None) -> Subject:
    raw = Path(netlist).read_text()
    text = ngspice.subckt_from_cdl(raw) if Path(netlist).suffix.lower() == ".cdl" else raw
    area = outline_area(gds, cell.name) if gds is not None else None
    return Subject(cell.name, text, cell.name, cell.output, area, references.device_count(text))


def reference_subject(reference: StaticReference) -> Subject:
    text, name = references.netlist(reference)
    return Subject(reference.label, text, name, reference.output, references.area(reference),
                   references.transistors(reference))


LIBERTY_DIR = REPO / "lib"


def _our_liberty_cell(cell: Domino, corner: str, lib_dir: Path,
                      use: str) -> tuple[Path, str, liberty.Group, liberty.Group]:
    """(path, text, library, cell group) of <lib_dir>/elkeep_<corner>.lib for `use` (what
    reads it, for the error). A file that is missing, edited after it was sealed or
    unparsed, or without the cell, is an error naming it."""
    path = Path(lib_dir) / f"elkeep_{tech.CORNERS[corner]['lib']}.lib"
    if not path.is_file():
        raise CompareError(f"{cell.name}: no Liberty {path} for {use} (`make lib`)")
    text = path.read_text()
    problem = liberty.seal_problem(text)
    if problem:
        raise CompareError(f"{cell.name}: Liberty {path}: {problem}")
    try:
        lib = liberty.parse(liberty.excerpt(text, cell.name))
        return path, text, lib, lib.one("cell", cell.name)
    except liberty.LibertyError as error:
        raise CompareError(f"{cell.name}: Liberty {path}: {error}") from None


def our_liberty(cell: Domino, cond: Conditions, lib_dir: Path = LIBERTY_DIR) -> dict[str, float]:
    """Our Liberty rows at this point (s), from <lib_dir>/elkeep_<corner>.lib: CLK->Y rise,
    the precharge fall and each data pin's rise. A file that is missing, edited after it
    was sealed or unparsed, a cell or table it lacks, is an error naming it."""
    from elkeep.views.verilog import table_value
    path, _, lib, group = _our_liberty_cell(cell, cond.corner, lib_dir, "the report's Liberty rows")
    wanted = [("eval", cell.clock, ("rising_edge",), "cell_rise"),
              ("precharge", cell.clock, ("falling_edge",), "cell_fall")]
    wanted += [(f"data_{pin}", pin, ("combinational_rise", "combinational"), "cell_rise") for pin in cell.data_pins]
    out = {}
    for key, related, types, kind in wanted:
        table = references.liberty_table(lib, group, cell.output, related, types, kind)
        if table is None:
            raise CompareError(f"{cell.name}: Liberty {path} has no {kind} table of {cell.output} "
                               f"from {related} ({' or '.join(types)})")
        try:
            out[key] = table_value(lib, table, cond.slew_ns, cond.load_pf) * 1e-9
        except liberty.LibertyError as error:
            raise CompareError(f"{cell.name}: Liberty {path}, {kind} from {related}: {error}") from None
    return out


_CACHE: dict[tuple, Figures] = {}


def _content_key(path: Path) -> str:
    """A digest of a netlist that ignores element order, names and terminal order: Magic
    writes the same extraction in another order, numbered anew, from run to run."""
    from elkeep.signoff.pex import joined_lines
    lines = sorted(" ".join(sorted(re.sub(r"^([ap])[ds]=", r"\1=", word) for word in line.split()[1:]))
                   if line[0] in "XxCcRrMm" else line for line in joined_lines(Path(path).read_text()))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def measure(cell: Domino, netlist: Path, gds: Path | None, run_dir: Path,
            corners: tuple[str, ...] = REPORT_CORNERS, netlist_label: str = "",
            jobs: int = 1, progress: bool = False, lib_dir: Path = LIBERTY_DIR) -> Figures:
    """Every figure of a cell and its references (see the module docstring). `gds` gives
    our area (None: a hand schematic, no layout yet). `jobs` ngspice runs at a time (each
    one thread); progress: a line per run done (cell, corner, runs done of the total);
    lib_dir: our Liberty files (our_liberty). Cached per process."""
    netlist = Path(netlist)
    key = (repr(cell), _content_key(netlist), corners,
           None if gds is None else round(outline_area(gds, cell.name), 6), str(lib_dir))
    if key in _CACHE:
        return _CACHE[key]
    began = time.monotonic()
    run_dir = Path(run_dir)
    points = figure_points(cell)
    main = middle_index(corners[0])
    label = netlist_label or ("hand schematic (pre-layout)" if netlist.suffix.lower() == ".cdl"
                              else "extracted from the GDS (Magic, parasitic C)")
    fig = Figures(cell, label, corners, points, main, our_subject(cell, netlist, gds),
                  [(ref, reference_subject(ref)) for ref in (cell.reference, *cell.beside)])
    labels = [fig.ours.label] + [subject.label for _, subject in fig.references]
    if len(set(labels)) != len(labels):
        raise CompareError(f"{cell.name}: references share a label: {labels}")
    tasks: list[tuple[tuple, Callable[[], object]]] = []     # (where the result goes, run)
    subjects = [(fig.ours, None)] + [(subject, ref) for ref, subject in fig.references]
    for corner in corners:
        for index in sorted(set(points) | {main}):
            cond = point(corner, index)
            fig.conditions[(corner, index)] = cond
            folder = run_dir / corner / f"p{index}"
            for number, (subject, ref) in enumerate(subjects):
                runs = domino_runs(cell, cond) if ref is None else reference_runs(ref, cond)
                for name, stimulus, edges, stop in runs:
                    tasks.append((("delay", subject.label, corner, index), functools.partial(
                        run_arcs, subject.text, subject.subckt, subject.output, stimulus, edges, cond,
                        stop, folder, f"s{number}_{name}_{corner}_p{index}", WINDOW_TRIES)))
            for arc_name, value in our_liberty(cell, cond, lib_dir).items():     # not `key`: the cache's
                fig.liberty[(fig.ours.label, arc_name, corner, index)] = value
            for ref, subject in fig.references:
                for net in references.driven_inputs(ref):
                    for edge in ("rise", "fall"):
                        delay, _ = references.liberty_path(ref, net, edge, cond)
                        fig.liberty[(subject.label, f"{edge}_{net}", corner, index)] = delay
        cond = fig.conditions[(corner, main)]
        folder = run_dir / corner / "power"
        for number, (subject, ref) in enumerate(subjects):
            if ref is None:
                patterns = _power_patterns(_evaluation_state(cell), held_state(cell), cell.clock, True)
            else:
                quiet = {net: ref.non_controlling for net in references.driven_inputs(ref) if net != ref.timed}
                patterns = _power_patterns(quiet, quiet | {ref.timed: 0}, ref.timed, False)
            for pattern, stimulus in zip(("toggle", "held"), patterns):
                tasks.append((("power", subject.label, corner, pattern), functools.partial(
                    average_power, subject.text, subject.subckt, subject.output, stimulus, cond, folder,
                    f"s{number}_{corner}_{pattern}")))
    totals = {corner: sum(task[0][2] == corner for task in tasks) for corner in corners}
    done = dict.fromkeys(corners, 0)
    lock = threading.Lock()

    def run(task: tuple[tuple, Callable[[], object]]) -> object:
        result = task[1]()
        corner = task[0][2]
        with lock:
            done[corner] += 1
            if progress:
                print(f"{cell.name} {corner}: {done[corner]}/{totals[corner]} runs (all "
                      f"{sum(done.values())}/{len(tasks)}, {time.monotonic() - began:.0f} s)", flush=True)
        return result

    if jobs > 1:
        # the power runs (ten clock cycles, the longest) start first, so that no long run
        # is left alone at the end; the results keep the tasks' order
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            started = {number: pool.submit(run, tasks[number])
                       for number in sorted(range(len(tasks)), key=lambda n: tasks[n][0][0] != "power")}
            results = [started[number].result() for number in range(len(tasks))]
    else:
        results = [run(task) for task in tasks]
    powers: dict[tuple[str, str], dict[str, Power]] = {}
    for (where, result) in zip((task[0] for task in tasks), results):
        if where[0] == "delay":
            fig.delays.setdefault(where[1:], {}).update(result)
        else:
            powers.setdefault(where[1:3], {})[where[3]] = result
    fig.power = {key: (value["toggle"], value["held"]) for key, value in powers.items()}
    fig.seconds = time.monotonic() - began
    _CACHE[key] = fig
    return fig


def extracted(cell: str, run_dir: Path) -> tuple[Path, Path]:
    """(gds, netlist): the cell built from our generators and extracted into run_dir."""
    from elkeep.signoff import pex
    return pex.build_and_extract(cell, Path(run_dir) / "gds", Path(run_dir) / "pex")


# ------------------------------------------------------------------ speed table

@dataclass(frozen=True)
class Entry:
    """One target: a figure at a corner and point (ratio to the reference's rise), or the
    area (corner '', point -1)."""
    figure: str
    corner: str
    point: int
    value: float
    limit: float

    @property
    def met(self) -> bool:
        return self.value <= self.limit


def data_arc(cell: Domino, pin: str) -> str:
    return f"{pin}->{cell.output} rise"


def eval_arc(cell: Domino) -> str:
    return f"{cell.clock}->{cell.output} rise"


def slowest_data_pin(fig: Figures, corner: str, index: int) -> str:
    """Our data pin with the largest rising delay at a corner and point (the first of equals)."""
    return max(fig.cell.data_pins, key=lambda pin: fig.arc(fig.ours.label, f"data_{pin}", corner, index).delay)


def ratios(fig: Figures) -> dict[tuple[str, str, int], float]:
    """{(figure, corner, point): our rising delay / the reference's timed rise}."""
    ref, subject = fig.reference
    out = {}
    for corner in fig.corners:
        for index in fig.points:
            base = fig.arc(subject.label, f"rise_{ref.timed}", corner, index).delay
            if not base > 0:
                raise CompareError(f"{subject.label} rise_{ref.timed} at {corner} p{index}: delay {base!r}, "
                                   "not a positive number to divide by")
            out[(eval_arc(fig.cell), corner, index)] = fig.arc(fig.ours.label, "eval", corner, index).delay / base
            for pin in fig.cell.data_pins:
                out[(data_arc(fig.cell, pin), corner, index)] = \
                    fig.arc(fig.ours.label, f"data_{pin}", corner, index).delay / base
    return out


def speed_table(fig: Figures, targets: SpeedTargets | None = None,
                max_area: float | None = None) -> tuple[list[Entry], list[Entry]]:
    """(every entry, the entries that miss): speed ratios against `targets` (default the
    description's) at its points and corners, area against `max_area` (default the
    description's; no entry while the cell has no layout)."""
    targets = fig.cell.targets if targets is None else targets
    max_area = fig.cell.max_area if max_area is None else max_area
    if targets is None:
        raise CompareError(f"{fig.cell.name}: the description has no speed targets")
    if len(targets.evaluation) != len(targets.points):
        raise CompareError(f"{fig.cell.name}: {len(targets.evaluation)} evaluation targets for "
                           f"points {targets.points}")
    measured = ratios(fig)
    entries = []
    for corner in targets.corners:
        for index, limit in zip(targets.points, targets.evaluation):
            key = (eval_arc(fig.cell), corner, index)
            if key not in measured:
                raise CompareError(f"{fig.cell.name}: no {key} measured (corners {fig.corners}, "
                                   f"points {fig.points})")
            entries.append(Entry(key[0], corner, index, measured[key], limit))
            for pin in fig.cell.data_pins:
                key = (data_arc(fig.cell, pin), corner, index)
                if key not in measured:
                    raise CompareError(f"{fig.cell.name}: no {key} measured")
                entries.append(Entry(key[0], corner, index, measured[key], targets.data))
    if max_area is not None and fig.ours.area is not None:
        entries.append(Entry("area (um2)", "", -1, fig.ours.area, max_area))
    return entries, [entry for entry in entries if not entry.met]


UNMET = REPO / "UNMET.md"
ISSUE = "5"                                   # the issue that set the speed targets
UNMET_TOLERANCE = 0.01                        # a row's value vs the measured one, of the measured


def unmet_groups(fig: Figures, misses: list[Entry]) -> dict[str, float]:
    """The misses as UNMET.md figures, worst value per group: the evaluation, the data pins
    together, the area; each at a corner and point. Figure text -> measured value."""
    cell, (ref, _) = fig.cell, fig.reference
    groups: dict[str, float] = {}
    for entry in misses:
        if entry.point < 0:
            key = f"{cell.name} area (um2), at most {entry.limit:.2f}"
        else:
            arc = entry.figure if entry.figure == eval_arc(cell) else \
                f"{'/'.join(cell.data_pins)}->{cell.output} rise (worst)"
            key = (f"{cell.name} {arc} / {ref.label} {ref.timed} rise, {entry.corner} p{entry.point}, "
                   f"at most {entry.limit:.2f}")
        groups[key] = max(groups.get(key, entry.value), entry.value)
    return groups


def head_commit() -> str:
    """The short hash of the checkout's HEAD, 'with changes not committed' after it when
    the tracked files differ from it; 'no git commit' outside a git checkout. Only for
    the source text of printed rows (unmet_source)."""
    def git(*words: str) -> str:
        return subprocess.run(["git", "-C", str(REPO), *words], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short=7", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return head + (" with changes not committed" if changed else "")


def unmet_source(cell: str, run: str) -> str:
    """The source of a speed row's figure: the report and the command that write it, and
    `run`, the run that made it ('... commit <hash> ...'; recorded_unmet asks for both)."""
    return f"reports/{cell}.md, `make reports`; {run}"


def unmet_rows(fig: Figures, misses: list[Entry], run: str) -> list[str]:
    """UNMET.md rows for the misses (see unmet_groups), each value followed by its source
    (unmet_source of `run`) in brackets."""
    source = unmet_source(fig.cell.name, run)
    return [f"| {ISSUE} | {key} | {value:.3f} ({source}) |" for key, value in unmet_groups(fig, misses).items()]


# A row's state: the value, then its source in brackets naming a command (in backquotes)
# and the commit that made the figure.
# (one bracket level inside it: "(`make reports`; the CI run of commit c022b8c (`.ci/run`))").
UNMET_STATE = re.compile(r"(?P<value>\S+) \((?P<source>(?=[^`]*`[^`]+`)(?=.*\bcommit [0-9a-f]{7,40}\b)"
                         r"[^()]*(?:\([^()]*\)[^()]*)*)\)")


def recorded_unmet(cell: str, path: Path = UNMET) -> dict[str, float]:
    """The rows of UNMET.md about this cell's speed and area: figure text -> the value. A
    missing file, a row of this cell whose state is not a number followed by its source
    (UNMET_STATE: a command and a commit in brackets), or that comes twice, is an error."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no {path}")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.startswith("|"):
            continue
        words = [word.strip() for word in line.strip().strip("|").split("|")]
        if len(words) < 2 or words[0] != ISSUE or not words[1].startswith(f"{cell} "):
            continue
        if len(words) != 3:
            raise CompareError(f"{path}: row {line!r} has {len(words)} entries, not 3")
        if words[1] in rows:
            raise CompareError(f"{path}: {words[1]!r} has two rows")
        state = UNMET_STATE.fullmatch(words[2])
        if not state:
            raise CompareError(f"{path}: row {words[1]!r} holds {words[2]!r}, not a number followed by its "
                               "source: a command in backquotes and the commit, in brackets")
        try:
            value = float(state["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{path}: row {words[1]!r} holds {state['value']!r}, not a number")
        rows[words[1]] = value
    return rows


def unmet_problems(measured: dict[str, float], recorded: dict[str, float],
                   tolerance: float = UNMET_TOLERANCE) -> list[str]:
    """A miss (unmet_groups) with no row of UNMET.md, a row whose figure is met (stale), a
    row whose value is more than `tolerance` (relative, of the measured value) off."""
    problems = [f"{key}: measured {measured[key]:.3f}, no row in UNMET.md"
                for key in sorted(set(measured) - set(recorded))]
    problems += [f"{key}: a row of UNMET.md ({recorded[key]}), the figure is met"
                 for key in sorted(set(recorded) - set(measured))]
    for key in sorted(set(measured) & set(recorded)):
        if not abs(recorded[key] - measured[key]) <= tolerance * abs(measured[key]):
            problems.append(f"{key}: UNMET.md holds {recorded[key]}, measured {measured[key]:.4f} "
                            f"(more than {tolerance:.0%} apart)")
    return problems


# ------------------------------------------------------------------ the kit's Liberty

# The bench against the kit's Liberty on the kit's gates: at the middle point as close as
# today's and2_1 check; at the light points the kit's characterization lands 4-6 % above
# a linear ramp (its input waveform is not one), so the bound there is wider.
LIBERTY_TOLERANCE_MAIN = 0.03
LIBERTY_TOLERANCE = 0.07


def liberty_problems(fig: Figures) -> list[str]:
    """Every input path (rise) and the timed fall of every kit gate at every corner and
    point, bench against the kit's Liberty (a composite: along its path), relative to the
    Liberty's value. A figure missing on either side is an error (CompareError)."""
    problems = []
    for ref, subject in fig.references:
        names = [f"rise_{net}" for net in references.driven_inputs(ref)] + [f"fall_{ref.timed}"]
        for corner in fig.corners:
            for index in sorted(set(fig.points) | {fig.main}):
                tolerance = LIBERTY_TOLERANCE_MAIN if index == fig.main else LIBERTY_TOLERANCE
                for name in names:
                    lib = fig.liberty_delay(subject.label, name, corner, index)
                    simulated = fig.arc(subject.label, name, corner, index).delay
                    if not abs(simulated - lib) <= tolerance * abs(lib):
                        problems.append(f"{subject.label} {name} {corner} p{index}: bench "
                                        f"{simulated * 1e12:.1f} ps, kit Liberty {lib * 1e12:.1f} ps "
                                        f"(more than {tolerance:.0%} apart)")
    return problems


# ------------------------------------------------------------------ report

def _finite(value: float, scale: float) -> float:
    if not isinstance(value, (int, float)) or not math.isfinite(value * scale):
        raise CompareError(f"the figure is {value!r}, not a number")
    return value * scale


def _ps(value: float) -> str:
    scaled = _finite(value, 1e12)
    return f"{scaled:.4g}" if scaled < 100 else f"{scaled:.1f}"


def _number(value: float, scale: float = 1.0) -> str:
    scaled = _finite(value, scale)
    return f"{scaled:.4g}" if abs(scaled) < 100 else f"{scaled:.1f}"


def _pins_text(levels: dict[str, int]) -> str:
    """'B = 1, A = 0', 'A = 1, the rest 0', 'all at 0'."""
    ones = [pin for pin, level in levels.items() if level]
    zeros = [pin for pin, level in levels.items() if not level]
    if not levels:
        return "no other inputs"
    if not ones:
        return "all at 0"
    text = ", ".join(f"{pin} = 1" for pin in ones)
    return text if not zeros else text + (f", {zeros[0]} = 0" if len(zeros) == 1 else ", the rest 0")


def _conditions_text(fig: Figures) -> str:
    corner = fig.corners[0]
    return "; ".join(f"p{i} {fig.conditions[(corner, i)].label}" for i in sorted(set(fig.points) | {fig.main}))


def report_text(fig: Figures) -> str:
    cell, ours = fig.cell, fig.ours
    ref, ref_subject = fig.reference
    subjects = [ours] + [subject for _, subject in fig.references]
    columns = [(subject, corner) for corner in fig.corners for subject in subjects]
    main = fig.main
    cond = fig.conditions[(fig.corners[0], main)]
    corner_text = ", ".join(f"{c} ({tech.CORNERS[c]['model']}, {tech.CORNERS[c]['vdd']:.2f} V, "
                            f"{tech.CORNERS[c]['temp']:.0f} C)" for c in fig.corners)
    kit_cells = ", ".join(subject.label if r.cells == [subject.label] else f"{subject.label} ({', '.join(r.cells)})"
                          for r, subject in fig.references)
    absent = ["the kit gates have no clock, so they have no evaluation t_E and no Liberty "
              f"{cell.clock}->{cell.output} arc"]
    if ours.area is None:
        absent.append("ours has no area (and no area verdict) before it has a layout")
    if cell.max_area is None:
        absent.append("the description sets no area limit")
    out = [f"# {cell.name} next to the kit's static gates", "",
           f"Made by `make reports`, which runs `python -m elkeep.characterization.compare report "
           f"--cell {cell.name} --build build --out-dir reports` (`--jobs N` only sets how many "
           "runs go at once) on the cell's GDS and extraction that `make` builds and on the "
           "committed `lib/elkeep_*.lib`, at the commit that holds this file. No commit hash is "
           "written here (it would change the file at every commit): tests/test_54_rebuild.py "
           "writes the report again from that commit's sources and fails on any byte that "
           "differs, and tests/test_32_report.py measures it again and fails on any table entry "
           "more than 1% off. Do not edit.", "",
           f"- Netlists: ours is {fig.netlist}. The kit's gates, {kit_cells}, are the kit's own "
           "SPICE netlists, **pre-layout** (the kit ships no extracted netlist), wired as the "
           "description says; they lack the wiring capacitance ours carries. The bench "
           "reproduces the kit's Liberty on them (Liberty rows).",
           f"- Corners: {corner_text}. Everything on the kit's models.",
           f"- Points of the kit Liberty's {DELAY_TEMPLATE} index diagonal (input slew 20-80%, "
           f"linear ramp of slew / {cond.slew_upper - cond.slew_lower:.1f}; output load): "
           f"{_conditions_text(fig)}. The figure table is at p{main}, the middle of the index. "
           f"Delays at {cond.delay_threshold:.0%} VDD, transitions "
           f"{cond.slew_lower:.0%}-{cond.slew_upper:.0%}, as the kit's Liberty.",
           f"- Ours, {cell.output} = {cell.liberty_function}: evaluation t_E, {cell.clock} rises "
           f"with {_pins_text(_evaluation_state(cell))} (the description's evaluation state); "
           f"precharge, {cell.clock} falls after it, the data held. The Liberty rows are the "
           "largest over every state in which the arc occurs (the precharge is slowest with "
           "every input held at 1; the file's comments name the state of each point); data, "
           "each pin rises "
           f"{DATA_AFTER_CLOCK * 1e9:.1f} ns after the {cell.clock} ramp with the others at "
           "the levels under which Y follows it (" +
           "; ".join(f"{pin}: {_pins_text(cell.sensitizing(pin))}" for pin in cell.data_pins) + ").",
           "- Kit gates: each input they read rises and falls with the others at their "
           "non-controlling level (" + "; ".join(f"{r.label}: {r.non_controlling}" for r, _ in fig.references) +
           "). Speed ratios divide our rising delays by the rising delay of "
           f"{ref.label} from {ref.timed} (its `timed` input).",
           f"- Power at 500 MHz ({CLOCK_PERIOD * 1e9:.0f} ns period) at p{main}, averaged over "
           f"{POWER_CYCLES} cycles after {WARMUP_CYCLES}. Output toggling every cycle: ours with "
           f"the evaluation state and {cell.clock} at 50% duty (Y evaluates and precharges each "
           f"cycle); the kit gates with their timed input a 500 MHz 50% square wave. Output held "
           f"at 0: ours with {_pins_text(held_state(cell))} and {cell.clock} running; the kit "
           "gates with the timed input at 0 (nothing switches). Supply power: VDD * I(VDD), load "
           "charging included. Input drive power: VDD times the charge the input sources push "
           "into the pins (a driver's pull-up takes it from its supply); for ours mostly the clock.",
           "- Liberty rows: ours from `lib/elkeep_*.lib`; the kit's from its Liberty, along the "
           "path through each gate for a composite (an STA estimate, not a simulation).",
           f"- `{MISSING}` stands only where a figure does not exist: " + "; ".join(absent) + ". "
           "Every other figure is measured or read; one that cannot be (a run without its "
           "measurement, a Liberty file or table missing or unreadable, a value that is not a "
           "number) stops the report with its cause, and no report is written.", ""]

    # ---- the figure table at the main point
    def value(label: str, subject: Subject, corner: str, getter) -> str:
        try:
            return getter(subject, corner)
        except CompareError as error:
            raise CompareError(f"{cell.name} report, {label!r} of {subject.label} {corner}: {error}") from None

    def arc_of(subject: Subject, corner: str, name: str) -> Arc:
        return fig.arc(subject.label, name, corner, main)

    def slowest_data(corner: str) -> str:
        return slowest_data_pin(fig, corner, main)

    def rise_name(subject: Subject, corner: str) -> str:
        return "eval" if subject is ours else f"rise_{_timed(subject)}"

    def fall_name(subject: Subject) -> str:
        return "precharge" if subject is ours else f"fall_{_timed(subject)}"

    def _timed(subject: Subject) -> str:
        return next(r.timed for r, s in fig.references if s is subject)

    def ours_only(getter):
        return lambda subject, corner: getter(subject, corner) if subject is ours else MISSING

    def refs_and_ours(ours_getter, ref_getter):
        return lambda subject, corner: ours_getter(subject, corner) if subject is ours else ref_getter(subject, corner)

    def power(index: int, field_name: str, scale: float):
        return lambda subject, corner: _number(getattr(fig.power_of(subject.label, corner)[index], field_name), scale)

    def lib(key_ours, key_ref):
        def get(subject: Subject, corner: str) -> str:
            key = key_ours(corner) if subject is ours else key_ref(subject)
            return _ps(fig.liberty_delay(subject.label, key, corner, main))
        return get

    def area(subject: Subject, corner: str) -> str:
        if subject is ours and subject.area is None:
            return MISSING                            # no layout yet
        return f"{_finite(subject.area, 1.0):.2f}"

    rows = [
        ("area (um2)", area),
        ("transistors", lambda s, c: f"{s.transistors}"),
        (f"evaluation t_E: {cell.clock}->{cell.output} rise (ps)",
         ours_only(lambda s, c: _ps(arc_of(s, c, "eval").delay))),
        ("rise: slowest data pin (ours), timed input (kit) (ps)",
         refs_and_ours(lambda s, c: _ps(arc_of(s, c, f"data_{slowest_data(c)}").delay),
                       lambda s, c: _ps(arc_of(s, c, rise_name(s, c)).delay))),
        (f"precharge {cell.clock}->{cell.output} fall (ours), timed input fall (kit) (ps)",
         lambda s, c: _ps(arc_of(s, c, fall_name(s)).delay)),
        ("output rise transition 20-80% (ps)", lambda s, c: _ps(arc_of(s, c, rise_name(s, c)).transition)),
        ("output fall transition 20-80% (ps)", lambda s, c: _ps(arc_of(s, c, fall_name(s)).transition)),
        ("supply power, output toggling every cycle (uW)", power(0, "supply", 1e6)),
        ("input drive power, same pattern (uW)", power(0, "inputs", 1e6)),
        ("output swing in the last cycle, same pattern (% VDD)", power(0, "swing", 100.0)),
        ("supply power, output held at 0 (uW)", power(1, "supply", 1e6)),
        ("input drive power, output held at 0 (uW)", power(1, "inputs", 1e6)),
        (f"Liberty: {cell.clock}->{cell.output} rise (ps)", ours_only(lib(lambda c: "eval", None))),
        ("Liberty: rise, slowest data pin (ours), timed input (kit) (ps)",
         lib(lambda c: f"data_{slowest_data(c)}", lambda s: f"rise_{_timed(s)}")),
        ("Liberty: precharge fall (ours), timed input fall (kit) (ps)",
         lib(lambda c: "precharge", lambda s: f"fall_{_timed(s)}")),
    ]
    out += [f"## Figures at p{main} ({cond.label})", "",
            "| figure | " + " | ".join(f"{s.label} {c}" for s, c in columns) + " |",
            "|---|" + "---|" * len(columns)]
    for label, getter in rows:
        out.append(f"| {label} | " + " | ".join(value(label, s, c, getter) for s, c in columns) + " |")

    # ---- the speed table
    entries, misses = speed_table(fig) if cell.targets else ([], [])
    if cell.targets:
        targets = cell.targets
        out += ["", f"## Speed against the targets (ratio to {ref.label} {ref.timed} rise)", "",
                "Each ratio: our rising delay over the reference's at the same corner and point; "
                "the target beside it is the largest ratio allowed.", "",
                "| arc, corner | " + " | ".join(f"p{i} | p{i} target" for i in targets.points) + " | verdict |",
                "|---|" + "---|---|" * len(targets.points) + "---|"]
        for corner in targets.corners:
            for figure in [eval_arc(cell)] + [data_arc(cell, pin) for pin in cell.data_pins]:
                row = [e for e in entries if e.figure == figure and e.corner == corner]
                if [e.point for e in row] != list(targets.points):
                    raise CompareError(f"{cell.name}: speed entries of {figure}, {corner} at points "
                                       f"{[e.point for e in row]}, not {list(targets.points)}")
                out.append(f"| {figure}, {corner} | " +
                           " | ".join(f"{e.value:.3f} | {e.limit:.2f}" for e in row) +
                           f" | {MET if all(e.met for e in row) else MISSED} |")
        area_entries = [e for e in entries if e.point < 0]
        out += ["", "| area | ours (um2) | at most (um2) | verdict |", "|---|---|---|---|"]
        if area_entries:
            entry = area_entries[0]
            out.append(f"| {cell.name} | {entry.value:.2f} | {entry.limit:.2f} | {MET if entry.met else MISSED} |")
        elif ours.area is None:
            out.append(f"| {cell.name} | {MISSING} | "
                       f"{MISSING if cell.max_area is None else f'{cell.max_area:.2f}'} | no layout |")
        else:
            out.append(f"| {cell.name} | {ours.area:.2f} | {MISSING} | no limit |")

    # ---- every delay along the diagonal
    keys = [(c, i) for c in fig.corners for i in fig.points]
    out += ["", "## Rising delays along the kit index diagonal (ps)", "",
            "Every input path of each kit gate (timed: the reference's `timed` input), its "
            "Liberty value, and ours.", "",
            "| arc | " + " | ".join(f"{c} p{i}" for c, i in keys) + " |",
            "|---|" + "---|" * len(keys)]

    def line(label: str, getter) -> str:
        try:
            return f"| {label} | " + " | ".join(getter(c, i) for c, i in keys) + " |"
        except CompareError as error:
            raise CompareError(f"{cell.name} report, {label!r}: {error}") from None

    out.append(line(f"{ours.label} {eval_arc(cell)} (t_E)",
                    lambda c, i: _ps(fig.arc(ours.label, "eval", c, i).delay)))
    for pin in cell.data_pins:
        out.append(line(f"{ours.label} {data_arc(cell, pin)}",
                        lambda c, i, pin=pin: _ps(fig.arc(ours.label, f"data_{pin}", c, i).delay)))
    out.append(line(f"{ours.label} {cell.clock}->{cell.output} fall (precharge)",
                    lambda c, i: _ps(fig.arc(ours.label, "precharge", c, i).delay)))
    for r, subject in fig.references:
        for net in references.driven_inputs(r):
            mark = " (timed)" if net == r.timed else ""
            out.append(line(f"{subject.label} {net}->{r.output} rise{mark}",
                            lambda c, i, s=subject, n=net: _ps(fig.arc(s.label, f"rise_{n}", c, i).delay)))
            out.append(line(f"{subject.label} {net}->{r.output} rise{mark}, Liberty",
                            lambda c, i, s=subject, n=net: _ps(fig.liberty_delay(s.label, f"rise_{n}", c, i))))
        out.append(line(f"{subject.label} {r.timed}->{r.output} fall",
                        lambda c, i, s=subject, r=r: _ps(fig.arc(s.label, f"fall_{r.timed}", c, i).delay)))
    out += ["", "## What the numbers show", ""]
    out += _summary(fig, entries, misses)
    return "\n".join(out) + "\n"


def _summary(fig: Figures, entries: list[Entry], misses: list[Entry]) -> list[str]:
    cell, ours = fig.cell, fig.ours
    ref, subject = fig.reference
    out = []
    for corner in fig.corners:
        toggle, held = fig.power_of(ours.label, corner)
        ref_toggle, ref_held = fig.power_of(subject.label, corner)
        base = fig.arc(subject.label, f"rise_{ref.timed}", corner, fig.main).delay
        evaluation = fig.arc(ours.label, "eval", corner, fig.main).delay
        area = (f"takes {ours.area / subject.area:.2f}x the area of {subject.label}"
                if ours.area is not None else "has no layout yet (no area)")
        sentence = (f"- {corner}, p{fig.main}: ours {area}. Evaluation t_E is "
                    f"{evaluation / base:.2f}x the reference's {ref.timed} rise. With the output "
                    f"toggling every cycle ours draws {(toggle.supply + toggle.inputs) * 1e6:.1f} uW "
                    f"(supply and inputs) against {(ref_toggle.supply + ref_toggle.inputs) * 1e6:.1f} uW; "
                    f"with the output held at 0 the clock costs ours {(held.supply + held.inputs) * 1e6:.2f} uW, "
                    f"where the reference draws only leakage ({(ref_held.supply + ref_held.inputs) * 1e6:.2g} uW).")
        if toggle.swing < 0.9:
            sentence += (f" Y swings only {toggle.swing:.0%} of VDD in the last cycle: it does not "
                         "reach both rails within a 1 ns phase here, so ours is not a full-swing "
                         "500 MHz gate at this slew and load and its power is not a full-swing figure.")
        out.append(sentence)
    corner = fig.corners[0]
    for ref, subject in fig.references:
        inputs = references.driven_inputs(ref)
        if len(inputs) < 2:
            continue
        parts = []
        for index in (min(fig.points), fig.main):
            delays = {net: fig.arc(subject.label, f"rise_{net}", corner, index).delay for net in inputs}
            order = sorted(inputs, key=lambda net: delays[net], reverse=True)
            rank = order.index(ref.timed) + 1
            parts.append(f"at p{index} {min(delays.values()) * 1e12:.1f} to {max(delays.values()) * 1e12:.1f} ps, "
                         f"the timed {ref.timed} " + ("the slowest" if rank == 1 else
                                                     f"number {rank} of {len(inputs)} from the slowest ({order[0]}, "
                                                     f"{delays[order[0]] / delays[ref.timed]:.2f}x its delay)"))
        out.append(f"- {subject.label}, rising delay of its input paths ({corner}): " + "; ".join(parts) + ".")
    if entries:
        speed = [e for e in entries if e.point >= 0]
        out.append(f"- Speed targets: {len(speed) - len([m for m in misses if m.point >= 0])} of "
                   f"{len(speed)} ratios met (ratios {min(e.value for e in speed):.2f} to "
                   f"{max(e.value for e in speed):.2f}). " +
                   ("Every target is met." if not misses else
                    f"{len(misses)} entries miss; each is a row of UNMET.md."))
    return out


# ------------------------------------------------------------------ regeneration check

def table_entries(text: str):
    """Every entry of a report's Markdown tables, in order: (table's first header, row
    label, column, text). A row whose entry count is not its table's, or a table that
    repeats a column name, is an error."""
    header: list[str] | None = None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        words = [word.strip() for word in line.strip().strip("|").split("|")]
        if header is None:
            header = words
            continue
        if set(line) <= set("|-"):
            continue
        if len(words) != len(header):
            raise CompareError(f"report row {words[0]!r} has {len(words)} entries, its table {len(header)}")
        if len(set(header)) != len(header):
            raise CompareError(f"report table {header[0]!r} repeats a column name: {header}")
        for column, word in zip(header[1:], words[1:]):
            yield header[0], words[0], column, word


def report_figures(text: str) -> dict[tuple[str, str, str], float | str]:
    """Every entry of a report's tables: {(table's first header, row label, column): value},
    numbers as floats, words (verdicts) as text; MISSING entries are left out."""
    out: dict[tuple[str, str, str], float | str] = {}
    for table, label, column, word in table_entries(text):
        if word == MISSING:
            continue
        key = (table, label, column)
        if key in out:
            raise CompareError(f"report repeats {key}")
        try:
            number = float(word)
        except ValueError:
            out[key] = word
            continue
        if not math.isfinite(number):
            raise CompareError(f"report entry {key} is {word!r}, not a number")
        out[key] = number
    if not out:
        raise CompareError("report has no figure table")
    return out


def regeneration_problems(committed: str, regenerated: str,
                          tolerance: float = REGENERATION_TOLERANCE) -> list[str]:
    """Differences between two report texts' tables: an entry missing on either side, a
    number more than `tolerance` (relative; of the larger) apart, a word that differs."""
    old, new = report_figures(committed), report_figures(regenerated)
    problems = [f"{key}: regenerated {new[key]}, not in the committed report" for key in sorted(set(new) - set(old))]
    problems += [f"{key}: in the committed report ({old[key]}), not regenerated" for key in sorted(set(old) - set(new))]
    for key in sorted(set(old) & set(new)):
        a, b = old[key], new[key]
        if isinstance(a, str) or isinstance(b, str):
            if a != b:
                problems.append(f"{key}: committed {a!r}, regenerated {b!r}")
        elif not abs(a - b) <= tolerance * max(abs(a), abs(b)):
            problems.append(f"{key}: committed {a}, regenerated {b}")
    return problems


def regenerate(cell: str, run_dir: Path, corners: tuple[str, ...] = REPORT_CORNERS,
               jobs: int = 1, build: Path | None = None, progress: bool = False) -> tuple[str, Figures]:
    """(report text, figures) of a cell of the library, extracted into run_dir, or from
    make's build folder (build/gds/<cell>.gds, build/pex/<cell>.pex.spice) if given."""
    if build is None:
        gds, netlist = extracted(cell, Path(run_dir))
    else:
        gds, netlist = Path(build) / "gds" / f"{cell}.gds", Path(build) / "pex" / f"{cell}.pex.spice"
    fig = measure(description(cell), netlist, gds, Path(run_dir) / "runs", corners, jobs=jobs, progress=progress)
    return report_text(fig), fig


# ------------------------------------------------------------------ the evaluation's state

# The reports and the speed targets take the evaluation (CLK->Y rise) in the description's
# evaluation_state; the Liberty's CLK->Y cell_rise is the largest over every f = 1 state,
# and its comment names the state of the largest at each point (liberty_tables.state_notes).
# `states` measures the evaluation on the report's bench in both and prints how far the
# named state is over the evaluation state: printed, not judged.

@dataclass(frozen=True)
class StateDelay:
    """Our CLK->Y rising delay (s) at a report corner and point with the data held at
    `state` (one character per data pin); `evaluation`: the description's evaluation_state."""
    corner: str
    point: int
    state: str
    delay: float
    evaluation: bool


@dataclass(frozen=True)
class Excess:
    """A state's delay over the evaluation state's at the same corner and point."""
    other: StateDelay
    base: StateDelay

    @property
    def absolute(self) -> float:
        return self.other.delay - self.base.delay

    @property
    def relative(self) -> float:
        return self.absolute / self.base.delay


def _state_levels(cell: Domino, label: str, where: str) -> dict[str, int]:
    """The data levels of a held state label ('01000000'); a label the evaluation bench
    cannot run (another length, a falling or arc-pin character, an f = 0 state) is an error."""
    if len(label) != len(cell.data_pins) or set(label) - set("01"):
        raise CompareError(f"{cell.name}: {where} names state {label!r}, not one held level (0 or 1) per "
                           f"data pin {' '.join(cell.data_pins)}: the evaluation bench cannot run it")
    levels = {pin: int(level) for pin, level in zip(cell.data_pins, label)}
    if not cell.logic(levels):
        raise CompareError(f"{cell.name}: {where} names state {label!r}, in which Y does not evaluate (f = 0)")
    return levels


def largest_states(cell: Domino, corner: str, points: tuple[int, ...],
                   lib_dir: Path = LIBERTY_DIR) -> dict[int, str]:
    """{point: the state the committed Liberty's comment names the largest of CLK->Y
    cell_rise there} at a corner (<lib_dir>/elkeep_<corner>.lib, liberty_tables.recorded_states).
    A file missing, edited after its seal or unparsed, a cell, table or state comment it
    lacks or garbles, a table whose index does not hold the point: an error naming it."""
    from elkeep.characterization import liberty_char, liberty_tables
    path, text, lib, group = _our_liberty_cell(cell, corner, lib_dir, "the evaluation's states")
    try:
        recorded = liberty_tables.recorded_states(text, cell.name)
    except liberty_char.CharacterizationError as error:
        raise CompareError(f"{cell.name}: Liberty {path}: {error}") from None
    key = liberty_tables.table_place(cell, f"{cell.clock}.cell_rise")
    table = references.liberty_table(lib, group, cell.output, cell.clock, (key[2],), key[3])
    if table is None or key not in recorded:
        raise CompareError(f"{cell.name}: Liberty {path}: " + ("no" if table is None else "no state comment of the")
                           + f" {key[3]} table of {cell.output} from {cell.clock} ({key[2]})")
    axes = []
    for index_name in ("index_1", "index_2"):
        words = table.complex.get(index_name)
        if not words:
            raise CompareError(f"{cell.name}: Liberty {path}: the {key[3]} table from {cell.clock} has no {index_name}")
        axes.append(liberty.numbers(" ".join(words[0]).replace('"', " ")))
    out = {}
    for index in points:
        cond = point(corner, index)
        at = (cond.slew_index, cond.load_index)
        if not all(position < len(axis) for position, axis in zip(at, axes)) or \
                not (math.isclose(axes[0][at[0]], cond.slew_ns, rel_tol=1e-6) and
                     math.isclose(axes[1][at[1]], cond.load_pf, rel_tol=1e-6)):
            raise CompareError(f"{cell.name}: Liberty {path}: the {key[3]} table from {cell.clock} holds no "
                               f"point {at} at slew {cond.slew_ns} ns and load {cond.load_pf} pF (p{index})")
        try:
            label = liberty_tables.state_at(recorded[key]["largest"], *at)
        except IndexError:
            raise CompareError(f"{cell.name}: Liberty {path}: the state comment of {key[3]} from {cell.clock} "
                               f"has no point {at}") from None
        _state_levels(cell, label, f"Liberty {path} ({key[3]} from {cell.clock}, {corner} p{index})")
        out[index] = label
    return out


@dataclass(frozen=True)
class StateRun:
    """One evaluation run of `states`: its corner, point and held state, and the bench run
    (evaluation_run) at those conditions."""
    corner: str
    point: int
    state: str
    evaluation: bool            # the description's evaluation_state
    cond: Conditions
    run: Run

    @property
    def name(self) -> str:
        return f"eval_{self.state}_{self.corner}_p{self.point}"


def state_runs(cell: Domino, corners: tuple[str, ...] = REPORT_CORNERS,
               lib_dir: Path = LIBERTY_DIR) -> list[StateRun]:
    """The runs of `states`: at every report corner and point (figure_points), the
    evaluation in the evaluation_state and in the state the committed Liberty names the
    largest there (largest_states; one run where the two are the same)."""
    from elkeep.characterization import liberty_char
    evaluation = liberty_char.state_label(cell, _evaluation_state(cell))
    points = figure_points(cell)
    runs = []
    for corner in corners:
        named = largest_states(cell, corner, points, lib_dir)
        for index in points:
            cond = point(corner, index)
            for label in dict.fromkeys((evaluation, named[index])):
                run = evaluation_run(cell, cond, _state_levels(cell, label, "the evaluation run"))
                runs.append(StateRun(corner, index, label, label == evaluation, cond, run))
    return runs


def state_delays(cell: Domino, netlist: Path, runs: list[StateRun], run_dir: Path,
                 jobs: int = 1) -> list[StateDelay]:
    """Our CLK->Y rising delay on the report's bench in each of `runs` (state_runs), `jobs`
    ngspice runs at a time. A run without its measurement is an error (run_arcs)."""
    subject = our_subject(cell, netlist, None)

    def measure(one: StateRun) -> StateDelay:
        _, stimulus, edges, stop = one.run
        arcs = run_arcs(subject.text, subject.subckt, subject.output, stimulus, edges, one.cond, stop,
                        Path(run_dir) / one.corner / f"p{one.point}", one.name, WINDOW_TRIES)
        return StateDelay(one.corner, one.point, one.state, arcs["eval"].delay, one.evaluation)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(measure, runs))


def state_excesses(found: list[StateDelay]) -> list[Excess]:
    """Each state that is not the evaluation state against the evaluation state at its
    corner and point; a corner and point without exactly one evaluation delay is an error."""
    out = []
    for other in found:
        if other.evaluation:
            continue
        bases = [d for d in found if d.evaluation and (d.corner, d.point) == (other.corner, other.point)]
        if len(bases) != 1:
            raise CompareError(f"{len(bases)} evaluation-state delays at {other.corner} p{other.point}, not one")
        if not (bases[0].delay > 0 and math.isfinite(other.delay)):
            raise CompareError(f"{other.corner} p{other.point}: delays {bases[0].delay!r} and {other.delay!r}, "
                               "not a positive number and a number")
        out.append(Excess(other, bases[0]))
    return out


def largest_excess(found: list[StateDelay]) -> tuple[Excess | None, Excess | None]:
    """(largest relative, largest absolute) excess of another state over the evaluation
    state (state_excesses), each the first of equals; (None, None) where no other state
    was measured. A negative excess: the evaluation state was the slower."""
    excesses = state_excesses(found)
    if not excesses:
        return None, None
    return max(excesses, key=lambda e: e.relative), max(excesses, key=lambda e: e.absolute)


def _excess_text(excess: Excess) -> str:
    return (f"{excess.relative:+.5%} ({excess.absolute * 1e12:+.4f} ps: {excess.other.state} "
            f"{excess.other.delay * 1e12:.4f} against {excess.base.state} {excess.base.delay * 1e12:.4f} ps, "
            f"{excess.other.corner} p{excess.other.point})")


def _same_in_report(excess: Excess) -> bool:
    """The two delays print the same in a report (_ps: 4 digits, 0.1 ps from 100 ps)."""
    return _ps(excess.other.delay) == _ps(excess.base.delay)


def states_text(cell: Domino, netlist: str, found: list[StateDelay]) -> str:
    """What `states` prints: each delay with its state, then the largest excesses."""
    out = [f"{cell.name} {eval_arc(cell)} on the report's bench, {netlist}; states: one character per "
           f"data pin {' '.join(cell.data_pins)}, the description's evaluation_state and the state the "
           f"committed Liberty names the largest of its {cell.clock}->{cell.output} cell_rise at each point"]
    for corner in dict.fromkeys(d.corner for d in found):
        for index in dict.fromkeys(d.point for d in found if d.corner == corner):
            cond = point(corner, index)
            here = [d for d in found if (d.corner, d.point) == (corner, index)]
            words = [f"{d.state} ({_role(d, found)}) {d.delay * 1e12:.4f} ps" for d in here]
            line = (f"  {corner} p{index} ({cond.slew_ns * 1e3:.1f} ps, {cond.load_pf * 1e3:.1f} fF): "
                    + "; ".join(words))
            for excess in state_excesses(here):
                line += (f": {excess.relative:+.5%} ({excess.absolute * 1e12:+.4f} ps), "
                         f"{'the same' if _same_in_report(excess) else 'not the same'} in the report's 4 digits")
            out.append(line)
    return "\n".join(out + _states_summary(found)) + "\n"


def _role(delay: StateDelay, found: list[StateDelay]) -> str:
    """Which state a delay was measured in: the evaluation_state, the state the Liberty
    names the largest at its point, or both (the only run there)."""
    alone = sum((d.corner, d.point) == (delay.corner, delay.point) for d in found) == 1
    if not delay.evaluation:
        return "the Liberty's largest"
    return "evaluation_state" + (", the Liberty's largest" if alone else "")


def _states_summary(found: list[StateDelay]) -> list[str]:
    """Whether the states print the same in a report, and the largest excesses."""
    relative, absolute = largest_excess(found)
    if relative is None:
        return ["No other state: the Liberty names the evaluation_state the largest at every point."]
    apart = [f"{e.other.corner} p{e.other.point}" for e in state_excesses(found) if not _same_in_report(e)]
    return ["The evaluation_state's delay and the other state's are " +
            (f"NOT the same in the report's 4 digits at {', '.join(apart)}." if apart else
             "the same in the report's 4 digits at every point."),
            f"Largest relative excess of another state over the evaluation_state: {_excess_text(relative)}",
            f"Largest absolute excess of another state over the evaluation_state: {_excess_text(absolute)}"]


# ------------------------------------------------------------------ the states' record (reports/states.md)

# `make states` keeps its figures in STATES_RECORD, each cell's with the sums of what made
# them (states_sums); CI recomputes the sums without simulating and runs a sample again.
STATES_RECORD = REPO / "reports" / "states.md"
STATES_SUMS = ("netlist", "decks", "kit", "simulator")
_SUM_LINE = re.compile(r"^(netlist|decks|kit) sha256 ([0-9a-f]{64})$|^(simulator) (\S+)$")
_DELAY_ROW = re.compile(r"^\| (\w+) \| p(\d+) \| ([01]+) \| ([^|]+?) \| (-?\d+\.\d{4}) \|$")
_TABLE_HEAD = ("| corner | point | state | role | CLK->Y rise (ps) |", "|---|---|---|---|---|")


def states_sums(cell: Domino, netlist: Path, runs: list[StateRun]) -> dict[str, str]:
    """What the states' figures are made from: the extracted netlist (its content, in any
    element order: _content_key), every deck the runs simulate (bench.arcs_deck: the
    bench, the conditions and the held states the Liberty names), the kit's model files
    at each corner run (liberty_char.kit_fingerprint) and ngspice's version."""
    from elkeep.characterization import liberty_char
    subject = our_subject(cell, netlist, None)
    decks = hashlib.sha256()
    for one in runs:
        _, stimulus, edges, stop = one.run
        decks.update(arcs_deck(subject.text, subject.subckt, subject.output, stimulus, edges, one.cond,
                                     stop, one.name).encode() + b"\0")
    kit = hashlib.sha256()
    for corner in dict.fromkeys(one.corner for one in runs):
        kit.update(f"{corner} {liberty_char.kit_fingerprint(corner)}\n".encode())
    return {"netlist": _content_key(netlist), "decks": decks.hexdigest(), "kit": kit.hexdigest(),
            "simulator": liberty_char.ngspice_version()}


def states_section(cell: Domino, found: list[StateDelay], sums: dict[str, str]) -> str:
    """A cell's part of STATES_RECORD: its sums, each delay (ps, 4 decimals) and the summary."""
    lines = [f"## {cell.name}", ""]
    lines += [f"{key} {sums[key]}" if key == "simulator" else f"{key} sha256 {sums[key]}" for key in STATES_SUMS]
    lines += ["", *_TABLE_HEAD]
    lines += [f"| {d.corner} | p{d.point} | {d.state} | {_role(d, found)} | {d.delay * 1e12:.4f} |" for d in found]
    return "\n".join(lines + ["", *_states_summary(found), ""])


def states_record_text(sections: list[str]) -> str:
    return "\n".join([
        "# The evaluation's data state",
        "",
        "Written by `make states` (`python -m elkeep.characterization.compare states --out reports/states.md`):",
        "each cell's CLK->Y rise on the reports' bench and extracted netlist, at the reports' corners",
        "and points, in the description's evaluation_state and in the state the committed Liberty",
        "names the slowest there; printed, not judged. Each cell's sums are what its figures were",
        "made from: the extracted netlist, the decks simulated, the kit's models, the simulator.",
        "tests/test_36_states_record.py recomputes them without simulating (a changed sum fails:",
        "`make states` writes the file again) and runs one seeded corner and point again.",
        "", *sections])


@dataclass
class StatesRecord:
    sums: dict[str, str]
    delays: dict[tuple[str, int, str], str]         # (corner, point, state) -> ps as written


def read_states_record(path: Path = STATES_RECORD) -> dict[str, StatesRecord]:
    """Each cell's sums and delays from STATES_RECORD. A missing file, a cell without its
    four sums (or with one twice), a delay row that does not parse or comes twice, a cell
    without a row: an error naming it."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no {path} (`make states`)")
    found: dict[str, StatesRecord] = {}
    current: StatesRecord | None = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith("## "):
            name = line[3:].strip()
            if name in found:
                raise CompareError(f"{where}: cell {name} twice")
            current = found[name] = StatesRecord({}, {})
            continue
        if current is None:
            continue
        if line.startswith("|") and line not in _TABLE_HEAD:
            row = _DELAY_ROW.match(line)
            if not row:
                raise CompareError(f"{where}: a delay row that does not parse: {line!r}")
            key = (row[1], int(row[2]), row[3])
            if key in current.delays:
                raise CompareError(f"{where}: {key} twice")
            current.delays[key] = row[5]
        elif re.match(r"^(netlist|decks|kit|simulator) ", line):
            matched = _SUM_LINE.match(line)
            key = matched and (matched[1] or matched[3])
            if not matched or key in current.sums:
                raise CompareError(f"{where}: a sum line that does not parse or comes twice: {line!r}")
            current.sums[key] = matched[2] or matched[4]
    for name, record in found.items():
        missing = [key for key in STATES_SUMS if key not in record.sums]
        if missing or not record.delays:
            raise CompareError(f"{path}: cell {name} has " + (f"no {', '.join(missing)} sum" if missing
                                                               else "no delay row"))
    return found


def states_delay_problems(name: str, recorded: dict[tuple[str, int, str], str],
                          found: list[StateDelay]) -> list[str]:
    """Each delay measured now against the record's at its corner, point and state, as the
    record writes it (ps, 4 decimals): a run the record lacks, or a delay that differs."""
    problems = []
    for d in found:
        key, now = (d.corner, d.point, d.state), f"{d.delay * 1e12:.4f}"
        if recorded.get(key) != now:
            problems.append(f"{name} {d.corner} p{d.point} state {d.state}: the record holds "
                            f"{recorded.get(key, 'no delay')}, measured now {now} ps (`make states`)")
    return problems


def states_sum_problems(name: str, recorded: dict[str, str], current: dict[str, str]) -> list[str]:
    """Each sum of a cell's record that differs from the one computed now, named, with the
    command that writes the record again."""
    return [f"{name}: the {key} sum of {STATES_RECORD.relative_to(REPO)} is {recorded.get(key)}, now "
            f"{current[key]}: its figures were made from another {key} (`make states` writes it again)"
            for key in STATES_SUMS if recorded.get(key) != current[key]]


# ------------------------------------------------------------------ flops

# A flop's report sets its area, transistors and Metal2 beside the kit flops its description
# names; nothing is simulated. Ours: the GDS `make` builds (prBoundary, the Metal2 and Via1
# the router drew), the hand schematic's devices and those the kit's LVS (run_lvs.py)
# extracts from the GDS, which must be as many. The kit's: its LEF SIZE, its CDL's devices,
# its GDS's Metal2 and Via1.

FLOP_REPORT_COMMAND = "python -m elkeep.characterization.compare flop-report --cell {name} --build build --out-dir reports"
SITES_ROW = f"sites ({tech.SITE_NAME}, {tech.SITE_WIDTH} um wide)"
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.I)


@dataclass(frozen=True)
class FlopSubject:
    """One flop's figures: ours or a kit flop."""
    label: str
    area: float                # um2 (prBoundary, the LEF SIZE)
    sites: int
    transistors: int           # MOS devices of the hand schematic (ours) or the kit CDL
    metal2_shapes: int         # Metal2 polygons in the cell, merged
    metal2_area: int           # dbu2
    via1: int                  # Via1 cuts


@dataclass(frozen=True)
class FlopFigures:
    """Everything a flop's report reads."""
    cell: Flop
    ours: FlopSubject
    kits: tuple[FlopSubject, ...]
    extracted: int             # MOS devices the kit's LVS extracts from our GDS
    lvs: str                   # its verdict against the hand schematic
    aim: float | None          # um2: area_aim_ratio x the first kit flop's area

    def area_entries(self) -> list[Entry]:
        """The area against the description's max_area and against the aim (each one
        that is set)."""
        entries = []
        if self.cell.max_area is not None:
            entries.append(Entry("at most (the description's max_area)", "", -1, self.ours.area, self.cell.max_area))
        if self.aim is not None:
            entries.append(Entry(f"aim: {self.cell.area_aim_ratio:g} x {self.kits[0].label}", "", -1,
                                 self.ours.area, self.aim))
        return entries


def cdl_transistors(text: str, cell: str) -> int:
    """MOS devices (M lines of the kit's MOS models, times m=) in a CDL's `.SUBCKT cell`;
    another element there is an error."""
    from elkeep.signoff.pex import joined_lines
    count, inside = 0, False
    for line in joined_lines(text):
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].upper() == ".ENDS":
            inside = False
            continue
        if inside and words[0][0] not in "*.":
            # any other element (a subcircuit call, a resistor) would go uncounted
            if words[0][0] not in "Mm" or len(words) < 6 or not MOS_MODEL.match(words[5]):
                raise CompareError(f".SUBCKT {cell}: device {words[0]} is no MOS of the kit: {line!r}")
            multiplier = re.search(r"\bm=(\d+)\b", line)
            count += int(multiplier.group(1)) if multiplier else 1
    if not count:
        raise CompareError(f"no MOS device in a .SUBCKT {cell}")
    return count


def _flop_layers(layout, cell) -> tuple[int, int, int]:
    """(merged Metal2 polygons, their area in dbu2, Via1 cuts) of a cell."""
    def region(name: str) -> db.Region:
        index = layout.find_layer(*tech.LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    metal2, via1 = region("Metal2"), region("Via1")
    return metal2.count(), metal2.area(), via1.count()


def _sites(width_um: float, label: str) -> int:
    sites = tech.um(width_um) / tech.um(tech.SITE_WIDTH)
    if sites != int(sites):
        raise CompareError(f"{label}: width {width_um} um is not a whole number of {tech.SITE_NAME} sites")
    return int(sites)


def kit_flop_subject(cell: str, layout: db.Layout) -> FlopSubject:
    """A kit flop from the kit's LEF (SIZE), CDL (devices) and GDS (`layout`: Metal2, Via1)."""
    width, height = references.kit_lef_size(cell)
    if not layout.has_cell(cell):
        raise CompareError(f"the kit GDS has no cell {cell}")
    shapes, area, cuts = _flop_layers(layout, layout.cell(cell))
    return FlopSubject(cell, width * height, _sites(width, cell),
                       cdl_transistors(tech.kit_path(tech.KIT_CDL).read_text(), cell), shapes, area, cuts)


def lvs_devices(lvsdb: Path, cell: str) -> int:
    """MOS devices of the cell's layout netlist in a kit LVS database (.lvsdb)."""
    if not Path(lvsdb).is_file():
        raise CompareError(f"no LVS database {lvsdb}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise CompareError(f"{lvsdb} cannot be read: {error}") from None
    circuit = lvs.netlist().circuit_by_name(cell) if lvs.netlist() else None
    if circuit is None:
        raise CompareError(f"{lvsdb} holds no layout circuit {cell}")
    return sum(1 for device in circuit.each_device() if MOS_MODEL.match(device.device_class().name))


def flop_figures(cell: Flop, gds: Path, run_dir: Path) -> FlopFigures:
    """A flop's figures: ours from its GDS (the kit's LVS of it against the hand schematic
    runs in run_dir) and hand schematic, each kit flop's from the kit. The schematic's
    devices and the extracted ones must be as many."""
    from elkeep.signoff import lvs
    if not Path(gds).is_file():
        raise CompareError(f"{cell.name}: no GDS {gds} (`make gds`)")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell.name):
        raise CompareError(f"{gds} has no cell {cell.name}")
    box = outline(layout, layout.cell(cell.name))
    shapes, metal2, cuts = _flop_layers(layout, layout.cell(cell.name))
    ours = FlopSubject(cell.name, box.width() * layout.dbu * box.height() * layout.dbu,
                       _sites(box.width() * layout.dbu, cell.name),
                       cdl_transistors(cell.schematic.read_text(), cell.name), shapes, metal2, cuts)
    result = lvs.run_lvs(Path(gds), cell.schematic, cell.name, Path(run_dir), ports=cell.pins)
    if result.error is not None:
        raise CompareError(f"{cell.name}: the kit's LVS gave no verdict: {result.error}")
    extracted = lvs_devices(lvs.kit_outputs(Path(gds), Path(run_dir))[1], cell.name)
    if extracted != ours.transistors:
        raise CompareError(f"{cell.name}: the kit's LVS extracts {extracted} transistors from {gds}, the hand "
                           f"schematic has {ours.transistors}")
    if not cell.kit_flops:
        raise CompareError(f"{cell.name}: the description names no kit flop to set it beside")
    kit_gds = db.Layout()
    kit_gds.read(str(tech.kit_path(tech.KIT_GDS)))
    kits = tuple(kit_flop_subject(kit.cell, kit_gds) for kit in cell.kit_flops)
    aim = None if cell.area_aim_ratio is None else cell.area_aim_ratio * kits[0].area
    return FlopFigures(cell, ours, kits, extracted, result.verdict, aim)


def flop_report_text(fig: FlopFigures, commit: str) -> str:
    """The report: the figure table (ours and each kit flop), the area targets, what the
    numbers show; `commit` names the commit whose sources made it (head_commit)."""
    cell, ours = fig.cell, fig.ours
    subjects = (ours, *fig.kits)
    command = FLOP_REPORT_COMMAND.format(name=cell.name)

    def row(label: str, getter, ours_only: bool = False) -> str:
        return f"| {label} | " + " | ".join(MISSING if ours_only and s is not ours else getter(s)
                                            for s in subjects) + " |"
    kit_names = ", ".join(kit.label for kit in fig.kits)
    out = [f"# {cell.name} next to the kit's flops", "",
           f"Made by `make reports`, which runs `{command}`, at commit {commit}. Nothing is simulated. "
           "tests/test_37_flop_report.py draws the cell, runs the kit's LVS and reads the kit "
           "again and fails on any table entry that differs. Do not edit.", "",
           f"- Ours: the GDS `make` builds (build/gds/{cell.name}.gds, drawn by the column-plan "
           "generator and its router): area and sites from its prBoundary (the LEF SIZE), Metal2 "
           "and Via1 as the GDS holds them (the router's; Metal2 merged, each shape counted once). "
           f"Transistors: the hand schematic's MOS devices (schematics/{cell.name}.cdl), and the "
           "MOS devices the kit's LVS (run_lvs.py) extracts from the GDS, with its verdict "
           "against that schematic; the two counts must be equal or no report is written.",
           f"- Kit flops ({kit_names}): area and sites from the kit LEF's SIZE, transistors from the "
           "kit CDL's MOS devices, Metal2 and Via1 from the kit GDS.",
           f"- `{MISSING}` stands where a row is ours alone: the kit's LVS is not run on the kit's flops.", "",
           "## Figures", "",
           "| figure | " + " | ".join(s.label for s in subjects) + " |",
           "|---|" + "---|" * len(subjects),
           row("area (um2)", lambda s: f"{s.area:.2f}"),
           row(SITES_ROW, lambda s: str(s.sites)),
           row("transistors (ours: hand schematic; kit: CDL)", lambda s: str(s.transistors)),
           row("transistors the kit's LVS extracts from the GDS", lambda s: str(fig.extracted), ours_only=True),
           row("the kit's LVS of the GDS against the hand schematic", lambda s: fig.lvs, ours_only=True),
           row("Metal2 shapes in the cell", lambda s: str(s.metal2_shapes)),
           row("Metal2 area in the cell (um2)", lambda s: area_um2(s.metal2_area)),
           row("Via1 cuts in the cell", lambda s: str(s.via1)),
           "", "## Area targets", "",
           f"| area target | limit (um2) | {cell.name} (um2) | verdict |", "|---|---|---|---|"]
    entries = fig.area_entries()
    for entry in entries:
        out.append(f"| {entry.figure} | {entry.limit:.2f} | {entry.value:.2f} | {MET if entry.met else MISSED} |")
    if not entries:
        out.append(f"| none set | {MISSING} | {ours.area:.2f} | no limit |")
    out += ["", "## What the numbers show", ""]
    for kit in fig.kits:
        out.append(f"- Ours takes {ours.area / kit.area:.3f}x the area of {kit.label} ({ours.sites} sites "
                   f"against {kit.sites}) with {ours.transistors} transistors against {kit.transistors}.")
    for entry in entries:
        out.append(f"- Area target {entry.figure}: ours {entry.value:.2f} um2, the limit {entry.limit:.2f} um2: "
                   + ("met." if entry.met else f"not met, {entry.value - entry.limit:.2f} um2 over."))
    out.append(f"- Metal2 inside the cell: {ours.metal2_shapes} shapes, {area_um2(ours.metal2_area)} um2, "
               f"through {ours.via1} Via1 cuts; the kit flops: "
               + ", ".join(f"{kit.label} {kit.metal2_shapes} shapes" for kit in fig.kits) + ".")
    return "\n".join(out) + "\n"


def flop_report_main(args: argparse.Namespace) -> int:
    """`flop-report`: each flop's report written to --out-dir (its unmet area targets
    printed); 2 with the cause when a figure cannot be made."""
    for name in args.cell or list(flops()):
        cell = flops()[name]
        gds = Path(args.build) / "gds" / f"{name}.gds"
        try:
            fig = flop_figures(cell, gds, args.run_dir / name)
        except CompareError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        path = write_text_atomic(args.out_dir / f"{name}.md", flop_report_text(fig, head_commit()))
        missed = [entry for entry in fig.area_entries() if not entry.met]
        print(f"{path}; {len(missed)} area targets missed")
        for entry in missed:
            print(f"  {name}: area {entry.value:.2f} um2, {entry.figure} {entry.limit:.2f} um2: {MISSED}")
    return 0


# ------------------------------------------------------------------ command line

def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.compare")
    sub = parser.add_subparsers(dest="command", required=True)
    for command in ("report", "check"):
        one = sub.add_parser(command)
        one.add_argument("--cell", action="append", choices=list(descriptions()),
                         help="a cell of the library (repeatable; default every cell)")
        one.add_argument("--run-dir", type=Path, default=REPO / "build" / "compare")
        one.add_argument("--corners", nargs="+", default=list(REPORT_CORNERS), choices=list(tech.CORNERS))
        one.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time (one thread each)")
        one.add_argument("--build", type=Path, help="make's build folder: the cell's GDS and extracted "
                                                   "netlist from there (default: built and extracted anew)")
        one.add_argument("--out-dir" if command == "report" else "--reports", type=Path,
                         default=REPO / "reports")
    one = sub.add_parser("flop-report", help="a flop's area, transistors and Metal2 next to the kit flops "
                                              "its description names (flop_figures; no simulation)")
    one.add_argument("--cell", action="append", choices=list(flops()),
                     help="a flop of the library (repeatable; default every flop)")
    one.add_argument("--run-dir", type=Path, default=REPO / "build" / "flop_report",
                     help="the kit LVS runs, one folder per flop")
    one.add_argument("--build", type=Path, default=REPO / "build", help="make's build folder: the flop's GDS "
                                                                        "from gds/ there")
    one.add_argument("--out-dir", type=Path, default=REPO / "reports")
    one = sub.add_parser("states", help="the evaluation in the evaluation_state and in the states the "
                                        "committed Liberty names the largest (state_delays)")
    one.add_argument("--cell", action="append", choices=list(descriptions()),
                     help="a cell of the library (repeatable; default every cell)")
    one.add_argument("--run-dir", type=Path, default=REPO / "build" / "states")
    one.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time (one thread each)")
    one.add_argument("--build", type=Path, help="make's build folder: the cell's extracted netlist from "
                                               "there (default: built and extracted anew)")
    one.add_argument("--lib-dir", type=Path, default=LIBERTY_DIR, help="the committed Liberty files")
    one.add_argument("--out", type=Path, help="write the record with its sums there (make states: "
                                             f"{STATES_RECORD.relative_to(REPO)})")
    args = parser.parse_args(argv)
    if args.command == "states":
        return states_main(args)
    if args.command == "flop-report":
        return flop_report_main(args)
    failed = 0
    for cell in args.cell or list(descriptions()):
        began = time.monotonic()
        text, fig = regenerate(cell, args.run_dir / cell, tuple(args.corners), args.jobs, args.build, progress=True)
        _, misses = speed_table(fig) if fig.cell.targets else ([], [])
        seconds = time.monotonic() - began
        if args.command == "check":
            path = args.reports / f"{cell}.md"
            if not path.is_file():
                parser.error(f"report {path} does not exist")
            problems = regeneration_problems(path.read_text(), text)
            print("\n".join(problems) or f"{path}: figures regenerate within 1% ({seconds:.1f} s)")
            failed += bool(problems)
            continue
        path = write_text_atomic(args.out_dir / f"{cell}.md", text)
        print(f"{path} ({seconds:.1f} s, {fig.seconds:.1f} s simulating); {len(misses)} targets missed")
        for row in unmet_rows(fig, misses, f"measured at commit {head_commit()}"):
            print("  " + row)
    return 1 if failed else 0


def states_main(args: argparse.Namespace) -> int:
    """`states`: prints each cell's states_text and, given --out, writes the record
    (states_record_text) there; 2 with the cause when a figure cannot be measured or read."""
    sections = []
    for name in args.cell or list(descriptions()):
        cell = description(name)
        run_dir = args.run_dir / name
        try:
            if args.build is None:
                _, netlist = extracted(name, run_dir)
            else:
                netlist = Path(args.build) / "pex" / f"{name}.pex.spice"
                if not netlist.is_file():
                    raise CompareError(f"{name}: no extracted netlist {netlist} (`make pex`)")
            runs = state_runs(cell, lib_dir=args.lib_dir)
            found = state_delays(cell, netlist, runs, run_dir / "runs", jobs=args.jobs)
            print(states_text(cell, f"extracted netlist {netlist}", found), end="", flush=True)
            sections.append(states_section(cell, found, states_sums(cell, netlist, runs)))
        except CompareError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    if args.out is not None:
        print(write_text_atomic(args.out, states_record_text(sections)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
