"""Regeneration check of the committed Liberty, affordable in CI.

A full characterization of every cell at every corner costs tens of minutes on 8 cores
(the OR8 alone has 109 jobs per corner, 32 of them check tables of 16 searches each), so
CI checks the committed files in four parts, each with a damaged copy it must catch:

1. Provenance: each cell records the SHA-256 of the canonical netlist it came from, of
   every job's deck (made again without simulating), of the code that turns measurements
   into tables and writes them (its syntax, comments and docstrings left out, with the
   description fields it reads) and of the kit inputs, and the simulator. CI re-extracts
   the layout and recomputes them: a layout, schematic, extraction, deck, table code, kit
   or simulator change since the file was written makes it stale (`make lib`), each sum
   named alone; Magic's element order, or a comment in the characterizer, does not. A
   provenance line missing, repeated or garbled fails with its cause.
2. Seal: the file's last line holds the SHA-256 of the text above it: any edit of any
   figure (a delay halved, a figure 0.9% off) breaks it.
3. Reproduction: one seeded job of each kind (an arc in one state, a check row, a
   pulse-width job, a pin's capacitance states, CLK's power, a leakage chunk) of every
   cell, each at a seeded corner, is rerun by the characterizer itself;
   its figures must equal the committed ones byte for byte (the figures are rounded to 4
   digits: determinism), and the comparator used for it catches a figure 1.1% off and
   lets 0.9% pass. A table that is the largest over several states (CLK->Y of the OR8,
   its high pulse width) is checked on the rerun state: at most the table at every point,
   equal where the file's comment names that state the largest (the job is chosen among
   such states); that comparison catches a figure one step of the fourth digit over the
   table or off it where it is named.
4. Physics: every kind of entry (delay, transition, power, capacitance, leakage, the four
   checks, both pulse widths) is re-simulated at seeded points of every cell and corner
   by liberty_recheck's own decks, in the state each table's comment names largest there
   and in other states (CLK->Y also at [0][0]; see liberty_recheck): among them one drawn
   with the fixed seed from the states in which the arc or check occurs that the rule's
   reduced set leaves out (the OR8's; the AND2's set is every state, its draw one of
   them), at most the table plus its limit; a capacitance and a leakage state drawn
   outside the simulated ones inside the pin's range, and the range of the leakage of its
   count class, plus the limit. A factor of 2, swapped rise and fall values, a
   constraint's sense, min for max are caught. The issue's planted case: a cell's CLK->Y
   cell_fall replaced by the characterizer's own grid of the evaluation state alone (its
   comment naming that state) fails at [0][0] in another state, every data pin at 1
   among them. And on the extracted cells, a data rise inside the window the checks
   forbid gives a runt on Y, outside it does not.
   The recheck's limits, on its cached runs: at typ, the seeded CLK->Y cell_rise (1%)
   and rise_power (2% plus its floor), in the state named largest, with the table 1.1x
   the limit from the simulated value fail and 0.9x pass, above and below; for the first
   cell, the seeded constraint with its table 1.1x the margin from the pass/fail boundary
   (found by bisection in the rechecker's deck) fails and 0.9x passes, on both sides. A
   damage (delay x2, leakage x2, constraint x2) at slow alone and at fast alone fails
   that corner only.

What CI does not do here: it regenerates one seeded job of each kind per cell at one
seeded corner (test 3) and trusts the rest of each Liberty by provenance and seal (tests
1 and 2); the whole of a file is regenerated only by `make lib` (`--verify` compares
byte for byte). The recheck (test 4) re-simulates one seeded point of each kind per cell
and corner (CLK->Y two), in a few of each table's states, not all of them.

Where the seconds go: every simulation of a cell that tests 3 and 4 read (its
reproduction jobs, its recheck at every corner, the damaged copies' and the searches'
runs) goes through one pool of jobs() processes when a test of that cell first needs
them (simulate_cell): the cell's heaviest job (the OR8's capacitance job, one looped deck)
runs beside the rest, and the seconds land in that cell's test.
"""
from __future__ import annotations

import concurrent.futures
import functools
import math
import random
import re
import shutil
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import BUILD, CELLS, jobs
from elkeep import tech
from elkeep.cells import description
from elkeep.characterization import liberty_char, liberty_recheck, liberty_tables
from elkeep.views import liberty

REPO = Path(__file__).resolve().parents[1]
SEED = 41
CORNERS = sorted(tech.CORNERS)
CELL_CORNERS = [(name, corner) for name in CELLS for corner in CORNERS]
LIBS = {corner: REPO / "lib" / f"{liberty_char.library_name(corner)}.lib" for corner in tech.CORNERS}
WORK = BUILD / "tests" / "test_41_liberty_regen"


@pytest.fixture(scope="module")
def inputs(signoff):
    """inputs(name) -> CellInput of the sign-off netlist (the layout built and extracted)."""
    def get(name: str) -> liberty_char.CellInput:
        gds, netlist = signoff(name)
        return liberty_char.CellInput(description(name), netlist, gds)
    return get


def text(corner: str) -> str:
    assert LIBS[corner].is_file(), f"{LIBS[corner]} is not committed"
    return LIBS[corner].read_text()


def scaled(source: str, key_pattern: str, factor: float) -> str:
    """source with the first number after key_pattern (a regex) times factor."""
    match = re.search(key_pattern + r"[^0-9-]*(-?[0-9.]+(?:e-?[0-9]+)?)", source, re.S)
    assert match, key_pattern
    return source[:match.start(1)] + f"{float(match.group(1)) * factor:.6g}" + source[match.end(1):]


# -------------------------------------------------------------------- 1. provenance

@pytest.mark.parametrize("name,corner", CELL_CORNERS)
def test_liberty_comes_from_the_sign_off_netlist_and_this_characterizer(name, corner, inputs):
    tech.kit_root()  # nokit
    assert liberty_char.stale(text(corner), inputs(name), corner) == [], "regenerate lib/ (make lib)"


@pytest.mark.parametrize("name", CELLS)
def test_staleness_check_catches_changes_but_not_the_element_order(name, inputs, run_dir, monkeypatch):
    item = inputs(name)
    lines = item.netlist.read_text().splitlines()
    elements = [n for n, line in enumerate(lines) if line and line[0] in "CcXx"]
    # just inside: the same netlist, elements in another order (as Magic writes them)
    shuffled = list(lines)
    order = [lines[n] for n in elements]
    random.Random(SEED).shuffle(order)
    for n, line in zip(elements, order):
        shuffled[n] = line
    copy = run_dir / item.netlist.name
    copy.write_text("\n".join(shuffled) + "\n")
    assert liberty_char.stale(text("typ"), liberty_char.CellInput(item.cell, copy), "typ") == []
    # past it: one parasitic capacitance 1% larger
    capacitor = next(n for n in elements if lines[n][:1] in "Cc" and not lines[n].endswith(" 0"))
    changed = list(lines)
    words = changed[capacitor].split()
    value = re.match(r"([0-9.]+)(\w*)", words[-1])
    words[-1] = f"{float(value.group(1)) * 1.01:.6g}{value.group(2)}"
    changed[capacitor] = " ".join(words)
    copy.write_text("\n".join(changed) + "\n")
    problems = liberty_char.stale(text("typ"), liberty_char.CellInput(item.cell, copy), "typ")
    # the netlist is part of every deck: both sums move, nothing else
    assert sorted(p.split(": ")[1].split(" was")[0] for p in problems) == ["decks", "netlist"], problems


@pytest.mark.parametrize("name", CELLS)
def test_a_changed_deck_or_table_code_makes_the_cell_stale_a_comment_does_not(name, inputs, run_dir, monkeypatch):
    """Provenance by what was simulated: one character of one deck changed names `decks`
    alone; one line of the table code changed names `tables` alone; a comment and a
    docstring added to the table code keep the cell (nothing it writes changed). The
    decks sum is of the deck text the deck code makes, so a comment there cannot move it."""
    tech.kit_root()  # nokit
    item = inputs(name)
    repo = run_dir / "repo"
    for source in liberty_char.TABLE_SOURCES:
        (repo / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / source, repo / source)
    monkeypatch.setattr(liberty_char, "REPO", repo)
    moved = lambda: sorted(p.split(": ")[1].split(" was")[0] for p in liberty_char.stale(text("typ"), item, "typ"))
    assert moved() == []
    tables = repo / liberty_char.TABLE_SOURCES[0]
    original = tables.read_text()
    # just inside: a comment and a docstring line
    tables.write_text(original.replace('"""Liberty tables from', '"""(a docstring edited) Liberty tables from', 1)
                      + "# a comment\n")
    assert moved() == []
    # past it: one line of code
    assert "SIGNIFICANT_DIGITS = 4" in original
    tables.write_text(original.replace("SIGNIFICANT_DIGITS = 4", "SIGNIFICANT_DIGITS = 5", 1))
    assert moved() == ["tables"]
    tables.write_text(original)
    # one character of one deck
    deck_text = liberty_char.deck_text
    assert moved() == []
    first = sorted(job.name for job in liberty_char.all_jobs(liberty_char.load_setup(item.netlist, item.cell, "typ")))[0]

    def one_character(setup, job, *args, **kwargs):
        deck = deck_text(setup, job, *args, **kwargs)
        return deck.replace("set numdgt=12", "set numdgt=13", 1) if job.name == first else deck
    monkeypatch.setattr(liberty_char, "deck_text", one_character)
    assert moved() == ["decks"]


@pytest.mark.parametrize("cause", ["no decks line", "two tables lines", "garbled netlist sum", "no simulator line"])
def test_a_missing_or_garbled_provenance_line_fails_with_its_cause(cause, inputs):
    """A provenance line removed, repeated or garbled: stale() (what `make lib` and this
    module's first test call) raises, naming the line; nothing is taken as fresh."""
    tech.kit_root()  # nokit
    name = CELLS[0]
    source = text("typ")
    start = source.index(f"cell ({name})")
    line = {key: re.compile(rf"^\s*{key} sha256 \S+.*\n", re.M).search(source, start)
            for key in ("decks", "tables", "netlist")}
    simulator = re.compile(r"^\s*simulator \S+\n", re.M).search(source, start)
    if cause == "no decks line":
        damaged, match = source[:line["decks"].start()] + source[line["decks"].end():], "no `decks sha256` line"
    elif cause == "two tables lines":
        damaged = source[:line["tables"].end()] + line["tables"].group() + source[line["tables"].end():]
        match = "2 `tables sha256` lines"
    elif cause == "garbled netlist sum":
        found = line["netlist"]
        damaged = source[:found.start()] + found.group().replace(" sha256 ", " sha256 z", 1) + source[found.end():]
        match = "`netlist sha256` line that is no SHA-256"
    else:
        damaged, match = source[:simulator.start()] + source[simulator.end():], "no `simulator` line"
    with pytest.raises(liberty_char.CharacterizationError, match=re.escape(match)):
        liberty_char.stale(damaged, inputs(name), "typ")


# -------------------------------------------------------------------- 2. seal

@pytest.mark.parametrize("corner", CORNERS)
def test_seal_is_intact(corner):
    assert liberty.seal_problem(text(corner)) is None, f"{LIBS[corner]} was edited: regenerate it (make lib)"


def test_seal_catches_any_edit():
    original = text("typ")
    for pattern, factor in ((r"timing_type : rising_edge;\s*cell_rise", 0.5), (r"cell_fall", 1.011),
                            (r"rise_capacitance :", 1.009), (r"leakage_power \(\) \{\s*value :", 1.0001)):
        edited = scaled(original, pattern, factor)
        assert edited != original
        assert "edited" in liberty.seal_problem(edited), pattern


# -------------------------------------------------------------------- 3. reproduction

KINDS = {   # kind of entry -> what its figure keys look like
    "delay": r"/cell_(rise|fall)\(", "transition": r"/(rise|fall)_transition\(",
    "constraint": r"timing_type=(setup|hold)_(rising|falling)\)/", "min_pulse_width": r"timing_type=min_pulse_width\)/",
    "capacitance": r"/pin\(\w+\)/(rise_|fall_)?capacitance", "power": r"/(rise|fall)_power\(",
    "leakage": r"leakage_power\(|cell_leakage_power",
}


def figures_of(kind: str, figures: dict[str, float]) -> list[str]:
    return sorted(key for key in figures if "/cell(" in key and re.search(KINDS[kind], key) and figures[key] != 0)


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_comparator_catches_1p1_percent_not_0p9(kind):
    """The comparator of the reproduction check, on a seeded figure of each kind: 1.1% off
    is caught, 0.9% off is not, a halved figure is caught."""
    reference = liberty.figures(liberty.parse(text("typ")))
    keys = figures_of(kind, reference)
    assert keys, kind
    key = random.Random(f"{SEED}/{kind}").choice(keys)
    for factor, caught in ((1.011, True), (0.989, True), (1.009, False), (0.991, False), (0.5, True)):
        damaged = dict(reference, **{key: reference[key] * factor})
        problems = liberty_char.compare_figures(reference, damaged)
        assert (problems != []) == caught, (key, factor, problems)
        assert not caught or (len(problems) == 1 and problems[0].startswith(key))


def job_labels(cell, job: str) -> set[str] | None:
    """The state labels of the tables a job's figures go into (liberty_char.state_label,
    low_pulse_label), read from its name; None for a job whose name carries none
    (capacitance, CLK power, leakage over several states). A CLK->Y job holds its state
    held and falling; a low pulse job every label after its evaluation."""
    suffix = job.rsplit("_", 1)[-1]
    if not re.fullmatch(rf"[01{liberty_char.FALLING}{liberty_char.ARC_PIN}]{{{len(cell.data_pins)}}}", suffix):
        return None
    if job.startswith("clk_arc_"):
        return {suffix, suffix.replace("1", liberty_char.FALLING)}
    if job.startswith("mpw_low_"):
        before = dict(zip(cell.data_pins, map(int, suffix)))
        return {liberty_char.low_pulse_label(cell, before, held, after) for held in (False, True)
                for after in liberty_char.quiet_states(cell)}
    return {suffix}


@functools.lru_cache(maxsize=None)
def recorded(name: str, corner: str) -> dict:
    """The state comments of a cell in the committed Liberty of a corner, read once."""
    return liberty_tables.recorded_states(text(corner), name)


def named_largest(name: str, corner: str) -> set[str]:
    """Every state label the committed Liberty names as the largest at some point."""
    out = set()
    for entry in recorded(name, corner).values():
        grid = entry["largest"]
        out |= {grid} if isinstance(grid, str) else {label for row in grid for label in row}
    return out


def reproduction_plan(name: str, setups: dict[str, liberty_char.Setup]) -> dict[str, list[str]]:
    """Jobs of a cell to rerun by corner: each kind of job once, at a seeded corner: every
    kind of the cell, half the cost of every corner. A job of one state is chosen among
    the states the committed file names as the largest somewhere (its figures are then
    the table's there, not only under it)."""
    plan: dict[str, list[str]] = {corner: [] for corner in setups}
    for corner in CORNERS:
        named = named_largest(name, corner)
        families: dict[str, list[str]] = {}
        for job in liberty_char.all_jobs(setups[corner]):
            labels = job_labels(setups[corner].cell, job.name)
            if labels is None or labels & named:
                families.setdefault(job.family, []).append(job.name)
        for family in sorted(families):
            if random.Random(f"{SEED}/{name}/{family}").choice(CORNERS) == corner:
                plan[corner].append(random.Random(f"{SEED}/{name}/{corner}/{family}").choice(families[family]))
    return plan


@pytest.fixture(scope="module")
def pool():
    """The module's ngspice processes: one pool of jobs() threads through which every run
    of the per-cell work goes (the characterizer's jobs and the rechecker's decks alike)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as executor:
        yield executor


@dataclass
class CellRuns:
    """The simulations of one cell that sections 3 and 4 read, each its result or the
    error it raised (raised where a test reads it)."""
    reproduced: dict[str, concurrent.futures.Future]       # corner -> (figures, per state)
    planted: concurrent.futures.Future | None             # (setup, folder, {job: results})
    rechecked: dict[str, concurrent.futures.Future]        # corner -> (findings, rechecker)
    runt: liberty_recheck.Rechecker                        # typ, the runt test's runs cached


def in_background(fn, *args) -> concurrent.futures.Future:
    """fn(*args) in a thread of its own (it waits on runs it hands to the pool)."""
    future: concurrent.futures.Future = concurrent.futures.Future()

    def body() -> None:
        try:
            future.set_result(fn(*args))
        except BaseException as error:      # noqa: BLE001 (raised where it is read)
            future.set_exception(error)
    threading.Thread(target=body, daemon=True).start()
    return future


def simulate_cell(name: str, item, pool) -> CellRuns:
    """Every simulation of a cell that sections 3 and 4 read, through `pool`: the
    reproduction plan's jobs at each corner and the planted case's job (the
    characterizer's looped decks, heaviest first), the recheck of the committed file at
    each corner, then the rechecks of the damaged copies of the tests
    test_independent_resimulation_catches_damaged_copies,
    test_recheck_catches_a_damage_at_one_corner_alone and
    test_recheck_catches_a_precharge_table_of_one_state (only their runs are kept: the
    tests recheck the same copies with the same rechecker, from its cache), and the runt
    test's search (runt_search) and the margin test's (margin_cases), cached the same
    way. Returns when all are done."""
    tech.kit_root()  # nokit
    start = time.monotonic()
    setups = {corner: liberty_char.load_setup(item.netlist, item.cell, corner) for corner in CORNERS}
    plan = reproduction_plan(name, setups)
    wanted: dict[tuple[str, str], tuple[liberty_char.Setup, Path, liberty_char.Job]] = {}
    for corner in CORNERS:
        every = {job.name: job for job in liberty_char.all_jobs(setups[corner])}
        for job in plan[corner]:
            wanted[(corner, job)] = (setups[corner], WORK / "regen" / name / corner, every[job])
    planted_key = None
    if name in PLANTED:
        label = liberty_char.state_label(item.cell, liberty_char.evaluation_levels(item.cell))
        job = [job for job in liberty_char.all_jobs(setups["typ"]) if job.name == f"clk_arc_{label}"]
        assert len(job) == 1, label
        planted_key = ("typ", job[0].name)
        wanted.setdefault(planted_key, (setups["typ"], WORK / "planted" / name, job[0]))   # once if planned too
    cost, lock = liberty_char.Cost(jobs=jobs()), threading.Lock()

    def one(setup: liberty_char.Setup, folder: Path, job: liberty_char.Job) -> dict[str, float]:
        begin = time.monotonic()
        result = liberty_char.run_job(setup, job, folder)
        with lock:
            cost.add(setup.name, setup.corner, job.family, time.monotonic() - begin)
            cost.wall = max(cost.wall, time.monotonic() - start)     # until the last of them ends
        return result
    done = {key: pool.submit(one, *wanted[key]) for key in sorted(wanted, key=lambda k: -wanted[k][2].weight)}

    rechecked = {corner: in_background(recheck, name, corner, text(corner), item, None, pool) for corner in CORNERS}

    def damaged_copies(corner: str) -> None:
        _, rechecker = rechecked[corner].result()
        extra = []
        copies = [damage(text(corner), name, how) for how in ONE_CORNER] if corner in ("slow", "fast") else []
        copies += [damage(text(corner), name, how) for how in DAMAGES] if corner == "typ" else []
        if corner == "typ" and name == CELLS[0]:    # the margin test's search and copies
            extra.append(in_background(margin_cases, name, item, rechecked[corner].result()[0], rechecker))
        if corner == "typ" and planted_key:     # the planted case's copy (its job first)
            setup, folder, job = wanted[planted_key]
            copies.append(planted_copy(text(corner), setup, folder, {job.name: done[planted_key].result()})[1])
        for future in [in_background(recheck, name, corner, copy, item, rechecker) for copy in copies] + extra:
            future.exception()
    prefetch = [in_background(damaged_copies, corner) for corner in CORNERS]
    runt = liberty_recheck.Rechecker(item.cell, "typ", item.netlist, liberty.parse(text("typ")), WORK / "runt" / name,
                                     pool=pool)
    prefetch += [in_background(runt_search, name, pin, runt) for pin in runt_pins(item.cell)]

    def results(corner: str) -> dict[str, dict[str, float]]:
        return {job: done[(corner, job)].result() for job in plan[corner]}

    def reproduction(corner: str) -> tuple[dict[str, float], dict]:
        setup, folder = setups[corner], WORK / "regen" / name / corner
        result = results(corner)
        cell = liberty_tables.build_cell(setup, result, folder, liberty_char._area(item))
        text_ = liberty.library_text(liberty_tables.build_library(corner, [cell]), partial=True)
        figures = {key: value for key, value in liberty.figures(liberty.parse(text_)).items()
                   if f"/cell({name})/" in key and value == value}
        per_state = {key: {label: grid for label, grid in states.items()
                           if any(v == v for row in grid for v in row)}
                     for key, states in liberty_tables.state_tables(setup, result, folder).items()}
        return figures, {key: states for key, states in per_state.items() if states}
    reproduced = {corner: in_background(reproduction, corner) for corner in CORNERS}
    planted = None
    if planted_key:
        setup, folder, job = wanted[planted_key]
        planted = in_background(lambda: (setup, folder, {job.name: done[planted_key].result()}))
    every = list(done.values()) + list(rechecked.values()) + prefetch + list(reproduced.values())
    concurrent.futures.wait(every + ([planted] if planted else []))
    decks = {corner: len(future.result()[1].cache) for corner, future in rechecked.items() if not future.exception()}
    print(f"\n{name}: reproduction {plan}\n{cost.report()}\n{name}: recheck decks by corner {decks}, "
          f"runt {len(runt.cache)}; every run of sections 3 and 4 in {time.monotonic() - start:.0f} s "
          f"with {jobs()} processes")
    return CellRuns(reproduced, planted, rechecked, runt)


@pytest.fixture(scope="module")
def cell_runs(inputs, pool):
    """cell_runs(name) -> CellRuns of a cell (simulate_cell), simulated when a test of that
    cell first asks for it: its seconds are that cell's."""
    made: dict[str, CellRuns] = {}

    def get(name: str) -> CellRuns:
        if name not in made:
            made[name] = simulate_cell(name, inputs(name), pool)
        return made[name]
    return get


class ByCellCorner:
    """[(cell, corner)] -> one corner's result of CellRuns.<field> (the cell simulated on
    first use)."""

    def __init__(self, cell_runs, field: str):
        self.cell_runs, self.field = cell_runs, field

    def __getitem__(self, key: tuple[str, str]):
        name, corner = key
        return getattr(self.cell_runs(name), self.field)[corner].result()


@pytest.fixture(scope="module")
def reproduced(cell_runs) -> ByCellCorner:
    """[(cell, corner)]: the planned jobs rerun by the characterizer (looped decks, as
    `make lib`, jobs() processes at a time; simulate_cell): the figures of the tables whose
    every state ran, and every table per state (liberty_tables.state_tables) of the states
    that ran."""
    return ByCellCorner(cell_runs, "reproduced")


def committed_values(lib, cell, where: tuple[str, str, str, str]) -> list[list[float]]:
    pin, related, group_type, table = where
    group = lib.one("cell", cell.name).one("pin", pin)
    owner = (liberty_recheck._power(group, related, None) if group_type == "internal_power"
             else liberty_recheck._timing(group, related, group_type))
    return liberty_recheck._table(owner, table)[1]


def kind_of(key: str) -> str:
    table = key.split(".")[1]
    if key.startswith("mpw."):
        return "min_pulse_width"
    if key.split(".")[0] in liberty_char.CHECK_KINDS:
        return "constraint"
    return "power" if table.endswith("_power") else "delay" if table.startswith("cell_") else "transition"


def state_problems(cell, per_state: dict, source: str) -> tuple[list[str], set[str]]:
    """Rerun states' tables (liberty_tables.state_tables of the states that ran) against a
    Liberty text: at each point the state's figure (rounded as written) at most the table,
    and equal to it where the comment names that state the largest. Returns the problems
    and the kinds of entry compared where the state is the named largest."""
    lib, named = liberty.parse(source), liberty_tables.recorded_states(source, cell.name)
    problems, kinds = [], set()
    for key, states in per_state.items():
        where = liberty_tables.table_place(cell, key)
        if where not in named:
            problems.append(f"{key}: the file names no states for {where}")
            continue
        table = committed_values(lib, cell, where)
        for label, grid in states.items():
            for row, values in enumerate(grid):
                for column, value in enumerate(values):
                    if math.isnan(value):
                        continue                   # a point of a job that did not run (a check row)
                    value, written = liberty_tables.rounded(value), table[row][column]
                    largest = liberty_tables.state_at(named[where]["largest"], row, column)
                    if value > written:
                        problems.append(f"{key}[{row}][{column}] {label}: {value} over the table's {written}")
                    elif largest == label and value != written:
                        problems.append(f"{key}[{row}][{column}] {label}: named the largest, {value} "
                                        f"is not the table's {written}")
                    elif largest == label:
                        kinds.add(kind_of(key))
    return problems, kinds


@pytest.mark.parametrize("name", CELLS)
def test_seeded_jobs_reproduce_byte_for_byte(name, reproduced):
    """The rerun jobs' figures equal the committed ones byte for byte where the table is
    the rerun state's alone (or every state of it ran); a table over several states holds,
    at each point, at least the rerun state's figure, and exactly it where the file's
    comment names that state the largest (state_problems)."""
    every_kind = set()
    cell = description(name)
    for corner in CORNERS:
        ours, per_state = reproduced[(name, corner)]
        committed = liberty.figures(liberty.parse(text(corner)))
        differing = [f"{key}: committed {committed.get(key)}, regenerated {value}" for key, value in ours.items()
                     if committed.get(key) != value]
        assert differing == [], "\n".join(differing[:20])
        assert liberty_char.compare_figures(committed, ours, subset=True) == []
        every_kind |= {kind for kind in KINDS if figures_of(kind, ours)}
        if ours:
            # the comparison catches a regenerated figure that moved by 1.1%, not one by 0.9%
            key = random.Random(SEED).choice(sorted(k for k, v in ours.items() if v != 0))
            assert liberty_char.compare_figures(committed, dict(ours, **{key: ours[key] * 1.011}), subset=True) != []
            assert liberty_char.compare_figures(committed, dict(ours, **{key: ours[key] * 1.009}), subset=True) == []
        problems, kinds = state_problems(cell, per_state, text(corner))
        assert problems == [], "\n".join(problems[:20])
        every_kind |= kinds
    assert every_kind == set(KINDS), every_kind


def test_state_comparison_catches_a_figure_over_the_table_and_a_wrong_name(reproduced):
    """state_problems on a rerun state of a table over several states, at a point the
    file names it the largest: the state's figure one step of the fourth digit over the
    table fails, one step under it fails (named the largest, it must equal the table);
    a table the file names no states for fails; the rerun as it is passes."""
    def named_points(name: str, corner: str, key: str, label: str) -> list[tuple[int, int]]:
        entry = recorded(name, corner)[liberty_tables.table_place(description(name), key)]
        grid = reproduced[(name, corner)][1][key][label]
        return [(r, c) for r, row in enumerate(grid) for c, _ in enumerate(row)
                if entry["states"] > 1 and liberty_tables.state_at(entry["largest"], r, c) == label]

    found = [(name, corner, key, label) for name in CELLS for corner in CORNERS
             for key, states in reproduced[(name, corner)][1].items() for label in states
             if named_points(name, corner, key, label)]
    assert found, "no table over several states was rerun in a state it names the largest"
    name, corner, key, label = found[0]
    cell = description(name)
    per_state = reproduced[(name, corner)][1]
    grids = {key: {label: per_state[key][label]}}
    assert state_problems(cell, grids, text(corner))[0] == []
    where = liberty_tables.table_place(cell, key)
    point = named_points(name, corner, key, label)[0]
    written = committed_values(liberty.parse(text(corner)), cell, where)[point[0]][point[1]]
    for factor, cause in ((1.001, "over the table"), (0.999, "is not the table's")):
        moved = [list(row) for row in per_state[key][label]]
        moved[point[0]][point[1]] = written * factor
        problems = state_problems(cell, {key: {label: moved}}, text(corner))[0]
        assert len(problems) == 1 and cause in problems[0], (factor, problems)
    missing = state_problems(cell, {"setup_r.NOPIN": {label: per_state[key][label]}}, text(corner))[0]
    assert missing and "names no states" in missing[0]


# -------------------------------------------------------------------- 4. physics

def recheck(name: str, corner: str, source: str, item, rechecker=None, pool=None):
    """A Liberty text's cell rechecked at a corner (a new rechecker runs its decks in
    `pool`; pass a rechecker back to reuse its runs)."""
    return liberty_recheck.recheck(source, item.cell, corner, item.netlist, WORK / "recheck" / name / corner,
                                   SEED, 1, rechecker, pool)


@pytest.fixture(scope="module")
def rechecked(cell_runs) -> ByCellCorner:
    """[(cell, corner)]: the committed file rechecked (findings, rechecker); every corner
    of a cell in simulate_cell, jobs() processes at a time."""
    return ByCellCorner(cell_runs, "rechecked")


@pytest.mark.parametrize("name,corner", CELL_CORNERS)
def test_independent_resimulation_of_every_kind(name, corner, rechecked):
    findings, _ = rechecked[(name, corner)]
    print("\n".join(map(str, findings)))
    kinds = {finding.kind for finding in findings}
    assert kinds == {"delay", "transition", "power", "capacitance", "leakage", "constraint", "min_pulse_width"}
    assert [str(f) for f in findings if not f.ok] == []


# a group's state comment, if any (it sits before related_pin); never past its own end
NOTE = r"(?:/\*(?:[^*]|\*(?!/))*\*/\s*)?"


def damage(source: str, name: str, how: str) -> str:
    """A copy of a Liberty text with one kind of error in cell `name`."""
    cell = description(name)
    start = source.index(f"  cell ({name}) {{")
    end = source.find("\n  cell (", start + 1)
    end = len(source) if end < 0 else end
    body = source[start:end]

    def tables(text_: str, kind: str, fn) -> str:
        def one(match: re.Match) -> str:
            rows = re.sub(r"-?[0-9.]+(?:e-?[0-9]+)?", lambda m: f"{fn(float(m.group())):.6g}", match.group(2))
            return match.group(1) + rows
        return re.sub(rf"({kind} \(\w+\) {{.*?values \( \\\n)(.*?\);)", one, text_, flags=re.S)

    def in_timing(timing_type: str, fn) -> str:
        def one(match: re.Match) -> str:
            return fn(match.group())
        return re.sub(rf"timing \(\) {{\n\s*{NOTE}related_pin : \"{cell.clock}\";\n\s*timing_type : {timing_type};.*?\n      }}",
                      one, body, flags=re.S)

    if how == "delay x2":
        body = in_timing("rising_edge", lambda t: tables(t, "cell_rise", lambda v: 2 * v))
        body = re.sub(r"(timing_type : combinational_rise;.*?)(?=timing \(\)|internal_power)",
                      lambda m: tables(m.group(1), "cell_rise", lambda v: 2 * v), body, flags=re.S)
    elif how == "edges swapped":
        # the rise tables hold the fall values and the other way round (the groups, their
        # state comments and the indices stay where they are)
        def rows(timing_type: str, kind: str) -> str:
            group = re.search(rf"timing \(\) {{\n\s*{NOTE}related_pin : \"{cell.clock}\";\n\s*"
                              rf"timing_type : {timing_type};.*?\n      }}", body, re.S)
            return re.search(rf"{kind} \(\w+\) {{.*?values \( \\\n(.*?\);)", group.group(), re.S).group(1)

        def put(text_: str, kind: str, new_rows: str) -> str:
            return re.sub(rf"({kind} \(\w+\) {{.*?values \( \\\n)(.*?\);)", lambda m: m.group(1) + new_rows,
                          text_, flags=re.S)
        swapped = {("rising_edge", "cell_rise"): rows("falling_edge", "cell_fall"),
                   ("rising_edge", "rise_transition"): rows("falling_edge", "fall_transition"),
                   ("falling_edge", "cell_fall"): rows("rising_edge", "cell_rise"),
                   ("falling_edge", "fall_transition"): rows("rising_edge", "rise_transition")}
        for (timing_type, kind), new_rows in swapped.items():
            body = in_timing(timing_type, lambda t, kind=kind, new_rows=new_rows: put(t, kind, new_rows))
    elif how == "min for max":
        body = re.sub(r"(rise|fall)_capacitance_range \(([0-9.e-]+), ([0-9.e-]+)\)",
                      lambda m: f"{m.group(1)}_capacitance_range ({m.group(3)}, {m.group(2)})", body)
    elif how == "sense":
        for timing_type in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
            body = in_timing(timing_type, lambda t: tables(t, "(?:rise|fall)_constraint", lambda v: -v - 0.01))
    elif how == "constraint x2":
        for timing_type in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
            body = in_timing(timing_type, lambda t: tables(t, "(?:rise|fall)_constraint", lambda v: 2 * v + 0.01))
    elif how == "pulse widths halved":
        body = in_timing("min_pulse_width", lambda t: tables(t, "(?:rise|fall)_constraint", lambda v: v / 2))
    elif how == "power x2":
        body = tables(body, "(?:rise|fall)_power", lambda v: 2 * v)
    elif how == "leakage x2":
        body = re.sub(r"(value : )([0-9.e-]+);", lambda m: f"{m.group(1)}{2 * float(m.group(2)):.6g};", body)
    else:
        raise ValueError(how)
    return source[:start] + body + source[end:]


DAMAGES = {"delay x2": "delay", "edges swapped": "delay", "min for max": "capacitance", "sense": "constraint",
           "constraint x2": "constraint", "pulse widths halved": "min_pulse_width", "power x2": "power",
           "leakage x2": "leakage"}


@pytest.mark.parametrize("name", CELLS)
def test_independent_resimulation_catches_damaged_copies(name, inputs, rechecked):
    """Each kind of error in a copy makes a finding of its kind fail (the runs of the
    committed file are reused; only the pass/fail runs at moved values are new)."""
    item = inputs(name)
    source = text("typ")
    findings, rechecker = rechecked[(name, "typ")]
    assert all(f.ok for f in findings), [str(f) for f in findings if not f.ok]
    for how, kind in DAMAGES.items():
        damaged = damage(source, name, how)
        assert damaged != source, how
        findings, _ = recheck(name, "typ", damaged, item, rechecker)
        assert [f for f in findings if f.kind == kind and not f.ok], (how, [str(f) for f in findings])


# cells with an f = 1 state other than the evaluation state (every data pin at 1 among them)
PLANTED = [name for name in CELLS if len(liberty_recheck.StateSets(description(name)).held) > 1]


def planted_precharge(source: str, name: str, grid: list[list[float]], label: str) -> str:
    """A copy of a Liberty text whose cell `name` has `grid` as its CLK->Y falling_edge
    cell_fall table and a comment naming `label` at every point of it: what a
    characterizer that simulated the precharge in that one state would write."""
    cell = description(name)
    start = source.index(f"  cell ({name}) {{")
    end = source.find("\n  cell (", start + 1)
    end = len(source) if end < 0 else end
    body = source[start:end]
    pattern = (rf"timing \(\) {{\n\s*{NOTE}related_pin : \"{cell.clock}\";\n\s*timing_type : falling_edge;"
               r".*?\n      }")
    matches = re.findall(pattern, body, re.S)
    assert len(matches) == 1, f"{name}: {len(matches)} falling_edge groups"
    rows = ", \\\n".join(" " * 12 + '"' + ", ".join(f"{v:.6g}" for v in row) + '"' for row in grid) + " \\\n" + " " * 10 + ");"

    def one(match: re.Match) -> str:
        group = match.group()
        group, count = re.subn(r"(cell_fall \(\w+\) {.*?values \( \\\n)(.*?\);)",
                               lambda m: m.group(1) + rows, group, count=1, flags=re.S)
        assert count == 1
        group, count = re.subn(r"cell_fall over \d+ states?, largest at: [^\n]*",
                               f"cell_fall over 1 state, largest at: {label} (every point)", group)
        assert count == 1
        group, count = re.subn(r"cell_fall smallest at: [^\n]*", f"cell_fall smallest at: {label} (every point)", group)
        assert count == 1
        return group
    return source[:start] + re.sub(pattern, one, body, flags=re.S) + source[end:]


def planted_copy(source: str, setup: liberty_char.Setup, folder: Path, result: dict) -> tuple[str, str]:
    """(label, copy): the evaluation state's label and planted_precharge of the source with
    that state's cell_fall grid from the clk_arc_<label> job's result."""
    cell = setup.cell
    label = liberty_char.state_label(cell, liberty_char.evaluation_levels(cell))
    grid = liberty_tables._round_table(liberty_tables.arc_state_tables(setup, result, folder)[f"{cell.clock}.cell_fall"][label])
    return label, planted_precharge(source, cell.name, grid, label)


def test_recheck_catches_a_precharge_table_of_one_state(inputs, rechecked, cell_runs):
    """The issue's planted case, for each cell with an f = 1 state other than its
    evaluation state (the OR8): the characterizer's own job for the evaluation state held
    (clk_arc_<label>) at typ gives that state's cell_fall grid; written into a copy of the
    committed typ Liberty as the cell's CLK->Y cell_fall, its comment naming that state at
    every point, the recheck fails at [0][0] in a state other than the named one, every
    data pin at 1 among them (the named state agrees); the committed file passes."""
    tech.kit_root()  # nokit
    assert PLANTED, "no cell has an f = 1 state other than its evaluation state"
    source = text("typ")
    for name in PLANTED:
        item = inputs(name)
        setup, folder, result = cell_runs(name).planted.result()     # the job, run in simulate_cell
        cell = setup.cell
        label, planted = planted_copy(source, setup, folder, result)
        assert list(result) == [f"clk_arc_{label}"]
        findings, rechecker = rechecked[(name, "typ")]
        assert [str(f) for f in findings if not f.ok] == []                  # the committed file passes
        findings, _ = recheck(name, "typ", planted, item=inputs(name), rechecker=rechecker)
        print(f"{name}: cell_fall of {label} alone\n" + "\n".join(str(f) for f in findings if "cell_fall" in f.where))
        arc = f"{cell.clock}->{cell.output} cell_fall["
        failing = [f.where for f in findings if not f.ok]
        assert failing and all(where.startswith(arc) and " state " in where for where in failing), failing
        assert f"{arc}0][0] state {'1' * len(cell.data_pins)}" in failing, failing
        assert finding_at(findings, f"{arc}0][0]").ok        # the named state agrees with its own grid


def runt_pins(cell) -> list[str]:
    """The data pins of the runt test: the first topmost and the last."""
    return list(dict.fromkeys((cell.topmost[0], cell.data_pins[-1])))


def runt_search(name: str, pin: str, rechecker) -> dict:
    """The runs of test_a_rise_inside_the_forbidden_window_gives_a_runt for one pin (its
    docstring), each through the rechecker's pool: setup_falling and hold_falling at
    [0][0] (s), Y's peak (V) for a rise just before -setup at the rated load ('full') and
    just after +hold at the smallest ('none'), and, when those two are full swing and no
    swing, the search's runt (rise time before CLK falls, Y's peak) or None."""
    lib = liberty.parse(text("typ"))
    cell = rechecker.cell
    notes = liberty_recheck.read_states(text("typ"), cell, lib)
    group = lib.one("cell", name)
    loads = liberty.numbers(group.one("pin", cell.output).find("timing")[0].groups[0].complex["index_2"][0][0])
    rated = float(group.one("pin", cell.output).attributes["max_capacitance"])
    vdd = rechecker.vdd
    timings = {t.attributes["timing_type"]: t for t in group.one("pin", pin).find("timing")}
    setup = liberty.numbers(timings["setup_falling"].groups[0].complex["values"][0][0])[0] * 1e-9
    hold = liberty.numbers(timings["hold_falling"].groups[0].complex["values"][0][0])[0] * 1e-9
    slew = liberty.numbers(timings["setup_falling"].groups[0].complex["index_1"][0][0])[0]
    margin = 3e-12
    named = {liberty_recheck.named_states(notes, (pin, cell.clock, timing_type, "rise_constraint"), 0, 0)[0]
             for timing_type in ("setup_falling", "hold_falling")}
    assert len(named) == 1, f"{pin}: setup_falling and hold_falling name different states at [0][0]: {named}"
    levels, _ = liberty_recheck.StateSets(cell).levels(named.pop())

    def peak(before_fall: float, load: float) -> float:
        """Peak of Y (V) for a rise `before_fall` seconds before CLK falls."""
        return rechecker.pool.submit(rechecker.check_peak, "setup_f", pin, before_fall, slew, slew, load,
                                     levels).result()

    found = {"setup": setup, "hold": hold, "full": peak(setup + margin, rated), "none": peak(-(hold + margin), loads[0]),
             "runt": None}
    if found["full"] < 0.9 * vdd or found["none"] > 0.1 * vdd:
        return found
    early, late = setup + margin, -(hold + margin)        # full swing .. no swing at the smallest load
    for _ in range(12):
        middle = (early + late) / 2
        value = peak(middle, loads[0])
        if 0.1 * vdd < value < 0.9 * vdd:
            found["runt"] = (middle, value)
            break
        early, late = (middle, late) if value >= 0.9 * vdd else (early, middle)
    return found


@pytest.mark.parametrize("name", CELLS)
def test_a_rise_inside_the_forbidden_window_gives_a_runt(name, cell_runs):
    """Typ, fastest slews, the first topmost data pin and the last data pin (the AND2's A
    and B; the OR8's A and H), the other data pins in the state the Liberty names largest
    at [0][0] of both falling checks: a rise before -setup_falling gives Y full swing at Y's
    rated load (max_capacitance, and so at the smallest), a rise after +hold_falling leaves
    Y below 10% at the smallest load (and so at larger ones); in between, at the smallest
    load, Y passes through every level: a search finds a rise time that gives a runt
    (Y peaks between 10% and 90%) - the window the two checks forbid (runt_search; its
    runs made in simulate_cell, read here from the rechecker's cache)."""
    rechecker = cell_runs(name).runt
    vdd = rechecker.vdd
    for pin in runt_pins(rechecker.cell):
        found = runt_search(name, pin, rechecker)
        setup, hold, runt = found["setup"], found["hold"], found["runt"]
        assert found["full"] >= 0.9 * vdd
        assert found["none"] <= 0.1 * vdd
        assert runt, f"{pin}: no runt between {setup * 1e12:.1f} ps before and {hold * 1e12:.1f} ps after CLK falls"
        assert -hold < runt[0] < setup
        print(f"{name} {pin}: rise {runt[0] * 1e12:.1f} ps before CLK falls -> Y peaks at {runt[1]:.3f} V "
              f"(forbidden: {setup * 1e12:.1f} ps before to {hold * 1e12:.1f} ps after)")


# -------------------------------------------------------------------- 4b. the recheck's limits, one corner alone

def set_entry(source: str, name: str, pin: str, anchor: str, kind: str, row: int, column: int, value: float) -> str:
    """A copy of a Liberty text with one entry of one table of cell `name` set to value:
    the `kind` table after the first `anchor` (a regex) inside pin `pin`."""
    start = source.index(f"  cell ({name}) {{")
    at = source.index(f"    pin ({pin}) {{", start)
    at = re.compile(anchor).search(source, at).end()
    at = source.index(f"{kind} (", at)
    at = source.index("values ( \\\n", at) + len("values ( \\\n")
    lines = source[at:].split("\n")
    numbers = re.findall(r"-?[0-9.]+(?:e-?[0-9]+)?", lines[row])
    assert len(numbers) > column, lines[row]
    numbers[column] = f"{value:.10g}"
    lines[row] = re.sub(r'"[^"]*"', '"' + ", ".join(numbers) + '"', lines[row], count=1)
    return source[:at] + "\n".join(lines)


def finding_at(findings: list, where: str):
    found = [f for f in findings if f.where == where]
    assert len(found) == 1, (where, [str(f) for f in findings])
    return found[0]


@pytest.mark.parametrize("name", CELLS)
def test_recheck_value_limits_just_inside_and_past_both_signs(name, inputs, rechecked):
    """The seeded CLK->Y point at typ (its simulations reused), in the state the Liberty
    names largest there: cell_rise (a relative limit, 1%) and rise_power (2% plus the
    floor, 1e-4 of the gross supply energy) moved so that the table lies 1.1x the limit
    from the simulated value fail, 0.9x pass, with the table above and below it."""
    item, source = inputs(name), text("typ")
    findings, rechecker = rechecked[(name, "typ")]
    cell = item.cell
    where = next(f.where for f in findings if f.where.startswith(f"{cell.clock}->{cell.output} cell_rise["))
    row, column = map(int, re.findall(r"\[(\d+)\]", where))
    lib = liberty.parse(source)
    y = lib.one("cell", name).one("pin", cell.output)
    indices, _ = liberty_recheck._table(liberty_recheck._timing(y, cell.clock, "rising_edge"), "cell_rise")
    notes, sets = liberty_recheck.read_states(source, cell, lib), liberty_recheck.StateSets(cell)

    def got(group: str, table: str) -> dict[str, float]:
        """The simulated figures (cached) in the state named largest for the table."""
        named, _ = liberty_recheck.named_states(notes, (cell.output, cell.clock, group, table), row, column)
        return rechecker.clock_arc(indices[0][row], indices[1][column], *sets.levels(named))
    cases = (("delay", "cell_rise", r"timing_type : rising_edge;", got("rising_edge", "cell_rise"), 0.0),
             ("power", "rise_power", rf'internal_power \(\) {{\s*{NOTE}related_pin : "{cell.clock}";',
              got("internal_power", "rise_power"),
              liberty_recheck.ENERGY_FLOOR * abs(got("internal_power", "rise_power")["rise_gross"])))
    for kind, table, anchor, figures, floor in cases:
        simulated, relative = figures[table], liberty_recheck.RELATIVE[kind]
        assert simulated > 0, (table, simulated)
        print(f"{name} {table}[{row}][{column}]: simulated {simulated:.6g}, floor {floor:.3g} "
              f"({floor / (relative * simulated):.2f} of the relative part)")
        for sign in (1, -1):
            for factor, ok in ((0.9, True), (1.1, False)):
                # |table - simulated| = factor * (relative * table + floor), table on the sign's side
                value = (simulated + sign * factor * floor) / (1 - sign * factor * relative)
                damaged = set_entry(source, name, cell.output, anchor, table, row, column, value)
                found = finding_at(recheck(name, "typ", damaged, item, rechecker)[0],
                                   f"{cell.clock}->{cell.output} {table}[{row}][{column}]")
                assert found.table == pytest.approx(value, rel=1e-9)
                assert found.ok is ok, (sign, factor, str(found))


def margin_cases(name: str, item, findings: list, rechecker) -> dict:
    """The runs of test_recheck_constraint_margin_just_inside_and_past_both_sides (its
    docstring), each through the rechecker's pool: the seeded check's finding, whether it
    passes at the table's value + and - its margin, and when it passes and fails there, the
    boundary and the damaged copies' findings by (sign, factor)."""
    source = text("typ")
    cell = item.cell
    found = next(f for f in findings if f.kind == "constraint")
    pin, timing_type, rest = found.where.split(" ")
    table = rest.split("[")[0]
    row, column = map(int, re.findall(r"\[(\d+)\]", rest))
    kind = next(k for k, t, _ in liberty_recheck.CHECKS if t == timing_type)
    group = liberty.parse(source).one("cell", name)
    indices, values = liberty_recheck._table(liberty_recheck._timing(group.one("pin", pin), cell.clock, timing_type), table)
    y = group.one("pin", cell.output)
    loads = liberty_recheck._table(liberty_recheck._timing(y, cell.clock, "rising_edge"), "cell_rise")[0][1]
    load = float(y.attributes["max_capacitance"]) if kind in liberty_recheck.SWING else min(loads)
    named, _ = liberty_recheck.named_states(liberty_recheck.read_states(source, cell, liberty.parse(source)),
                                            (pin, cell.clock, timing_type, table), row, column)
    levels, _ = liberty_recheck.StateSets(cell).levels(named)

    def passes(offset: float) -> bool:
        return rechecker.pool.submit(rechecker.check_passes, kind, pin, offset, indices[0][row], indices[1][column],
                                     load, levels).result()

    v = values[row][column] * 1e-9
    low, high = v - liberty_recheck.margin(v), v + liberty_recheck.margin(v)
    out = {"found": found, "after": passes(high), "before": passes(low), "copies": {}}
    if not out["after"] or out["before"]:
        return out
    for _ in range(8):
        middle = (low + high) / 2
        low, high = (low, middle) if passes(middle) else (middle, high)
    out["boundary"] = boundary = (low + high) / 2
    for sign in (1, -1):
        for factor in (0.9, 1.1):
            value = boundary
            for _ in range(5):       # value = boundary + sign * factor * margin(value)
                value = boundary + sign * factor * liberty_recheck.margin(value)
            damaged = set_entry(source, name, pin, rf"timing_type : {timing_type};", table, row, column, value * 1e9)
            out["copies"][(sign, factor)] = finding_at(recheck(name, "typ", damaged, item, rechecker)[0], found.where)
    return out


def test_recheck_constraint_margin_just_inside_and_past_both_sides(inputs, rechecked):
    """The first cell's seeded setup check at typ, in the state the Liberty names largest
    there: its pass/fail boundary in the rechecker's deck found to 1/256 of the margin window; a table value 1.1x the margin
    (2 ps + 0.2%) above or below it fails, 0.9x passes (margin_cases; its runs made in
    simulate_cell, read here from the rechecker's cache)."""
    name = CELLS[0]
    findings, rechecker = rechecked[(name, "typ")]
    cases = margin_cases(name, inputs(name), findings, rechecker)
    assert cases["after"] and not cases["before"]          # the committed value passes (cached runs)
    for sign in (1, -1):
        for factor, ok in ((0.9, True), (1.1, False)):
            result = cases["copies"][(sign, factor)]
            assert result.ok is ok, (sign, factor, cases["boundary"], str(result))


ONE_CORNER = {"delay x2": "delay", "leakage x2": "leakage", "constraint x2": "constraint"}


@pytest.mark.parametrize("name", CELLS)
def test_recheck_catches_a_damage_at_one_corner_alone(name, inputs, rechecked):
    """A damaged copy at slow alone, then at fast alone: that corner's finding of the
    damaged kind fails and no finding of the other corners does (their runs reused)."""
    item = inputs(name)

    def failing_kinds(corner: str, how: str) -> dict[str, list[str]]:
        """Per corner, the kinds of failing findings with `how` applied at `corner` alone."""
        out = {}
        for other in CORNERS:
            source = damage(text(other), name, how) if other == corner else text(other)
            findings, _ = recheck(name, other, source, item, rechecked[(name, other)][1])
            out[other] = sorted({f.kind for f in findings if not f.ok})
        return out

    # slow and fast side by side, each corner its own rechecker (the new runs of the
    # damaged copies made in simulate_cell; here read from the rechecker's cache)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {(corner, how): pool.submit(failing_kinds, corner, how)
                   for how in ONE_CORNER for corner in ("slow", "fast")}
        for (corner, how), future in futures.items():
            failing = future.result()
            assert failing == {c: [ONE_CORNER[how]] if c == corner else [] for c in CORNERS}, (corner, how, failing)
