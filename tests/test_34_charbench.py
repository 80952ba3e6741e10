"""The characterization benchmark's arithmetic (elkeep.characterization.charbench), on
made-up numbers, no simulation, no timing: the accuracy comparator against the reference
(each side of the relative limit and of the absolute floor, one femtosecond past and
inside; a point or table not measured fails with its cause); the bench's one state per arc
and check among liberty_char's jobs (CLK->Y in the evaluation state held, the seeded pin in
its first sensitizing state, by label; on every described cell and on a variant where
neither is the first of a list; liberty_char giving none or two: an error); the comparison
of a bench's tables from made-up measurements in the bench's state (the other states
absent, or present and slower on one side only; a reference measurement removed or
garbled, a reference job missing); the committed Liberty compared only where its state
comment names the bench's state as the largest (that state's rows first, then last; no
comments; a garbled comment; the cell absent) and its table count with those comments;
the report's 5 s per 7x7 delay table verdict (at the limit and one float step over, the CLK and the data arc each), its worst and slowest figures on unequal
inputs in both orders, its error on a job untimed or an arc without a delay table, and
main's exit 2 when the run raises (the run replaced by one that raises); the CI projection from JUnit files (the made-up stages of
tests/cases/charbench/): its arithmetic, the hour exactly and one second past (a MISS
printed, exit 0), and `project` exiting 2 with the cause when an input is removed or
garbled. `make bench` prints the speed."""
from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

import pytest

from elkeep import tech
from elkeep.cells import descriptions
from elkeep.characterization import charbench, liberty_char, liberty_tables
from elkeep.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "charbench"
JUNIT = [CASES / "cells.xml", CASES / "block.xml"]
CELLS = ["ek_fix_a_1", "ek_fix_b_1"]          # the fixture's cells (not the library's)
CORNERS = ["typ", "slow", "fast"]
FS = 1e-6                                     # one femtosecond in ns: the least step a delay is judged at


def table(value: float) -> list[list[float]]:
    return [[value] * 7 for _ in range(7)]


def off(value: float, factor: float = 1.0, add: float = 0.0) -> list[list[float]]:
    """A 7x7 table of `value` with one point moved (the others exact)."""
    values = table(value)
    values[3][5] = value * factor + add
    return values


@pytest.mark.parametrize("value,moved,caught", [
    # 100 ps: 1% (1 ps) is the larger bound
    (0.100, {"factor": 1.011}, True), (0.100, {"factor": 0.989}, True),
    (0.100, {"factor": 1.009}, False), (0.100, {"factor": 0.991}, False),
    # 20 ps: 0.5 ps is the larger bound
    (0.020, {"add": 0.6e-3}, True), (0.020, {"add": -0.6e-3}, True),
    (0.020, {"add": 0.4e-3}, False), (0.020, {"add": -0.4e-3}, False),
])
def test_delay_comparator(value, moved, caught):
    found = charbench.differences({"CLK.cell_rise": table(value)}, {"CLK.cell_rise": off(value, **moved)},
                                  charbench.DELAY)
    assert len(found) == 49
    assert charbench.within(found) is not caught
    if caught:
        assert (found[0].table, found[0].row, found[0].column) == ("CLK.cell_rise", 3, 5)
        assert found[0].ratio > 1 and all(d.ratio <= 1 for d in found[1:])


@pytest.mark.parametrize("criterion,reference,limit", [
    ("DELAY", 0.100, 1e-3),            # relative: 1% of 100 ps
    ("DELAY", -0.100, 1e-3),           # relative, a negative delay: 1% of its size
    ("DELAY", 0.020, 0.5e-3),          # the absolute floor: 0.5 ps over 1% of 20 ps
    ("DELAY", 0.0, 0.5e-3),            # the floor at 0
    ("CONSTRAINT", 0.200, 2e-3 + 1e-3),     # relative, plus one bisection bracket (1 ps)
    ("CONSTRAINT", 0.0, 0.5e-3 + 1e-3),     # the floor, plus one bracket
], ids=["delay-relative", "delay-relative-negative", "delay-floor", "delay-floor-zero",
        "constraint-relative", "constraint-floor"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_accuracy_one_femtosecond_past_fails_inside_passes(criterion, reference, limit, sign):
    """Each kind of limit, each side: the limit plus 1 fs fails, minus 1 fs passes."""
    rule = getattr(charbench, criterion)
    assert rule.limit(reference) == pytest.approx(limit, rel=1e-12)
    for distance, passes in ((limit - FS, True), (limit + FS, False)):
        candidate = table(reference)
        candidate[6][6] = reference + sign * distance
        found = charbench.differences({"t": table(reference)}, {"t": candidate}, rule)
        assert len(found) == 49 and charbench.within(found) is passes, (distance, found[0])


def test_constraint_comparator_allows_one_bisection_bracket():
    """0.5 ps (or 1%) plus one bracket (RESOLUTION): 1.4 ps passes at 0, 1.6 ps does not;
    the delay criterion (no bracket) refuses 1.4 ps."""
    limit = 0.5e-3 + charbench.liberty_char.RESOLUTION * 1e9
    assert charbench.CONSTRAINT.limit(0.0) == pytest.approx(limit)
    for moved, caught in ((limit + 0.1e-3, True), (limit - 0.1e-3, False)):
        found = charbench.differences({"setup_r.A": [[0.0] * 4] * 4},
                                      {"setup_r.A": [[0.0, moved, 0.0, 0.0]] + [[0.0] * 4] * 3},
                                      charbench.CONSTRAINT)
        assert charbench.within(found) is not caught
    found = charbench.differences({"t": [[0.0]]}, {"t": [[limit - 0.1e-3]]}, charbench.DELAY)
    assert not charbench.within(found)


@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_comparator_point_not_measured_fails_with_its_cause(side):
    """A NaN on either side is a difference of its own, infinitely off, that names the
    side: never skipped."""
    reference, candidate = table(0.1), table(0.1)
    (reference if side == "reference" else candidate)[1][1] = math.nan
    found = charbench.differences({"t": reference}, {"t": candidate}, charbench.DELAY)
    assert len(found) == 49 and not charbench.within(found)
    assert (found[0].row, found[0].column, found[0].ratio) == (1, 1, math.inf)
    assert found[0].text() == f"t[1][1]: the {side}'s point is nan, not a measured number"
    assert all(d.ratio == 0 for d in found[1:])


def test_comparator_table_missing_or_misshapen_fails():
    """A table named but held by one side only, or of another shape, fails; nothing
    compared is not a pass."""
    found = charbench.differences({"a": table(0.1)}, {"a": table(0.1)}, charbench.DELAY, ["a", "b"])
    assert not charbench.within(found)
    assert found[0].text() == "b: no such table in the reference and the candidate"
    found = charbench.differences({"a": table(0.1)}, {"a": table(0.1), "b": table(0.1)}, charbench.DELAY)
    assert found[0].text() == "b: no such table in the reference" and not charbench.within(found)
    found = charbench.differences({"a": table(0.1)}, {"a": table(0.1)[:6]}, charbench.DELAY)
    assert "differ" in found[0].text() and not charbench.within(found)
    assert charbench.within([]) is False


@pytest.mark.parametrize("order", ["worst-first", "worst-last"])
def test_comparator_worst_first_in_both_orders(order):
    """Unequal differences, the worst at the first point of the first table and the least
    at the last point of the last, then the other way round: the worst leads the list,
    the least ends it, no point is dropped."""
    ends = [("a", 0, 0), ("b", 6, 6)]
    worst, least = ends if order == "worst-first" else ends[::-1]
    reference = {"a": table(0.1), "b": table(0.1)}
    candidate = {name: [[0.1 + 1e-4 + (row * 7 + column + 49 * (name == "b")) * 1e-6 for column in range(7)]
                        for row in range(7)] for name in reference}
    candidate[worst[0]][worst[1]][worst[2]] = 0.1 + 3e-3
    candidate[least[0]][least[1]][least[2]] = 0.1
    found = charbench.differences(reference, candidate, charbench.DELAY)
    assert len(found) == 98
    assert (found[0].table, found[0].row, found[0].column) == worst and found[0].ratio > 1
    assert (found[-1].table, found[-1].row, found[-1].column) == least and found[-1].ratio == 0
    assert [d.ratio for d in found] == sorted((d.ratio for d in found), reverse=True)


def test_worst_first_in_both_orders():
    """worst_first (the comparison's and the committed figures' order): unequal ratios
    given ascending and descending, the largest first, the least last, none dropped."""
    found = [charbench.Difference("t", 0, column, 0.1, 0.1 + column * 1e-4, 1e-3) for column in range(5)]
    for given in (found, found[::-1]):
        ordered = charbench.worst_first(given)
        assert [d.column for d in ordered] == [4, 3, 2, 1, 0]


# ---------------------------------------------------------------- a bench from made-up measurements

def arc_values(setup: liberty_char.Setup, delay: float = 50e-12, fall: float = 60e-12,
               fall_transition: float = 30e-12) -> dict[str, float]:
    """Made-up measurements of one arc job (every key a CLK or data arc job measures, the
    CLK->Y job's falling points among them)."""
    values = {}
    for row, column, prefix in ((row, column, prefix) for row in range(7) for column in range(7)
                                for prefix in (liberty_char.HELD, liberty_char.FALLS)):
        key = f"{prefix}{row}_{column}"
        values.update({f"cr_{key}": delay, f"tr_{key}": 40e-12, f"cf_{key}": fall,
                       f"tf_{key}": fall_transition, f"qr_{key}": -1e-14, f"qf_{key}": -1e-14,
                       f"yhigh_{key}": setup.vdd, f"ylow_{key}": 0.0, f"ybefore_{key}": 0.0})
    return values


def bound_values(job: liberty_char.Job, bound: float = 20e-12) -> dict[str, float]:
    """Made-up measurements of a check or pulse-width job (every point bracketed)."""
    values = {}
    for point in job.points:
        values.update({f"sawpass_{point.key}": 1.0, f"sawfail_{point.key}": 1.0, f"bound_{point.key}": bound})
    return values


def measurements(bench: charbench.Bench, delay: float = 50e-12) -> dict[str, dict[str, float]]:
    """Made-up results of every job of a bench (and of no other) that arc_state_tables and
    check_state_tables accept."""
    return {job.name: arc_values(bench.setup, delay) if job.family == "arc" else bound_values(job)
            for job in bench.jobs()}


def a_bench(cell=None) -> charbench.Bench:
    tech.kit_root()  # nokit
    cell = cell or next(iter(descriptions().values()))
    return charbench.plan([liberty_char.load_setup(cell.schematic, cell, "typ")])[0]


def names(bench: charbench.Bench) -> dict[str, str]:
    """The job names of the bench's states: clk (CLK->Y), data (the pin's arc), check."""
    states, pin = bench.states(), bench.pin.lower()
    return {"clk": f"clk_arc_{states[bench.setup.cell.clock]}", "data": f"data_{pin}_arc_{states[bench.pin]}",
            "check": f"{bench.check}_{pin}_{states[bench.pin]}"}


def variant():
    """The described cell with the most data pins (at least 5: p0..pn) described as
    p0&p1 | p2&p3 | p4 | ... | pn, evaluated with pn alone at 1: every pin has several
    sensitizing states, and the evaluation state is not the first f = 1 state (a bench that
    took the first job of a list would pick another). Its netlist is the cell's own."""
    cell = max(descriptions().values(), key=lambda c: len(c.data_pins))
    pins = cell.data_pins
    assert len(pins) >= 5
    # no interchangeable group: the function is symmetric in none of the cell's
    return dataclasses.replace(cell, function=f"{pins[0]}&{pins[1]}|{pins[2]}&{pins[3]}|" + "|".join(pins[4:]),
                               evaluation_state=(0,) * (len(pins) - 1) + (1,), interchangeable=())


CELL_CASES = [*descriptions(), "variant"]


def cell_of(case: str):
    return variant() if case == "variant" else descriptions()[case]


@pytest.mark.parametrize("case", CELL_CASES)
def test_bench_picks_one_state_of_each_arc_and_check(case):
    """Of liberty_char's job builders, the bench takes exactly one job per arc and one per
    check table: CLK->Y in the description's evaluation state, the seeded pin's data arc
    and check in its first sensitizing state, named by label and equal to the builders' own
    job of that state."""
    cell = cell_of(case)
    bench = a_bench(cell)
    setup, pin = bench.setup, bench.pin
    evaluation = liberty_char.evaluation_levels(cell)
    sensitizing = liberty_char.sensitizing_states(cell, pin)
    clock_label = liberty_char.state_label(cell, evaluation)
    data_label = liberty_char.state_label(cell, {**sensitizing[0], pin: 0}, arc_pin=pin)
    assert bench.states() == {cell.clock: clock_label, pin: data_label}
    assert len(clock_label) == len(data_label) == len(cell.data_pins) and "x" in data_label
    arcs = bench.arcs()
    assert list(arcs) == [f"{cell.clock}->{cell.output}", f"{pin}->{cell.output}"]
    assert [job.name for job in arcs[f"{cell.clock}->{cell.output}"]] == [f"clk_arc_{clock_label}"]
    assert [job.name for job in arcs[f"{pin}->{cell.output}"]] == [f"data_{pin.lower()}_arc_{data_label}"]
    assert arcs[f"{cell.clock}->{cell.output}"] == [liberty_char.clock_arc_job(setup, evaluation)]
    assert arcs[f"{pin}->{cell.output}"] == [liberty_char.data_arc_job(setup, pin, sensitizing[0])]
    (label, jobs), = bench.checks().items()
    assert label == f"{liberty_char.CHECK_KINDS[bench.check][0]} {pin}"
    assert [job.name for job in jobs] == [f"{bench.check}_{pin.lower()}_{data_label}"]
    assert jobs == [liberty_char.check_job(setup, pin, bench.check, sensitizing[0])]
    assert len(jobs[0].points) == len(setup.check_slews) ** 2
    assert len(bench.jobs()) == 3
    assert all(job in liberty_char.arc_jobs(setup, job_pin) for job_pin in (cell.clock, pin)
               for job in arcs[f"{job_pin}->{cell.output}"])
    if case == "variant":
        # the choice is made among several: other f = 1 states and sensitizing states exist
        assert len(sensitizing) >= 3 and liberty_char.evaluating_states(cell)[0] != evaluation


def test_bench_without_one_job_of_its_state_cannot_run(monkeypatch):
    """liberty_char's builders giving no job, or two, of the bench's state: BenchError named."""
    for broken in (lambda setup, pin: [], lambda setup, pin: [liberty_char.clock_arc_job(
            setup, liberty_char.evaluation_levels(setup.cell))] * 2):
        monkeypatch.setattr(liberty_char, "arc_jobs", broken)
        bench = a_bench()
        label = bench.states()[bench.setup.cell.clock]
        with pytest.raises(charbench.BenchError, match=re.escape(f"are of state {label}")):
            bench.jobs()


@pytest.mark.parametrize("case", CELL_CASES)
def test_compare_a_bench_against_its_reference(case, tmp_path):
    """The same made-up measurements on both sides, of the bench's jobs only (every other
    state absent, its points NaN in liberty_char's tables over all states): every table of
    the bench's jobs compared in the bench's state (CLK's six, the data pin's three, the
    check's one), all within, no NaN among them."""
    bench = a_bench(cell_of(case))
    results = measurements(bench)
    # states the bench does not compare: its CLK->Y job's falling precharge, other f = 1 states
    assert len(liberty_char.clock_arc_states(bench.setup.cell)) > 1
    charbench.compare(bench, results, measurements(bench), tmp_path)
    cell = bench.setup.cell
    assert {d.table for d in bench.found["delay"]} == {
        f"{cell.clock}.cell_rise", f"{cell.clock}.cell_fall", f"{cell.clock}.rise_transition",
        f"{cell.clock}.fall_transition", f"{bench.pin}.cell_rise", f"{bench.pin}.rise_transition"}
    assert {d.table for d in bench.found["energy"]} == {f"{cell.clock}.rise_power", f"{cell.clock}.fall_power",
                                                      f"{bench.pin}.rise_power"}
    assert {d.table for d in bench.found["constraint"]} == {f"{bench.check}.{bench.pin}"}
    assert [len(bench.found[kind]) for kind in ("delay", "energy", "constraint")] == [6 * 49, 3 * 49, 16]
    assert all(charbench.within(found) for found in bench.found.values())
    assert not any(d.cause for found in bench.found.values() for d in found)
    # CLK->Y: cell_rise, cell_fall held and cell_fall with the 1s falling, in one job
    assert bench.delay_tables == {f"{cell.clock}->{cell.output}": 3, f"{bench.pin}->{cell.output}": 1}


def test_compare_takes_the_bench_state_not_the_largest(tmp_path):
    """Other states' results on the timed side only, slower at every point (two other
    held and falling states of CLK->Y, the pin's arc and check in another sensitizing
    state): the comparison stays in the bench's states and passes; over every state (the
    Liberty's largest) it would be 2x off."""
    bench = a_bench(variant())
    setup, cell, pin = bench.setup, bench.setup.cell, bench.pin
    timed = measurements(bench)
    clock_jobs = liberty_char.arc_jobs(setup, cell.clock)
    slow = [clock_jobs[0], clock_jobs[-1], liberty_char.arc_jobs(setup, pin)[1]]
    assert {job.name for job in slow}.isdisjoint(job.name for job in bench.jobs())
    for job in slow:
        timed[job.name] = arc_values(setup, delay=100e-12, fall=120e-12)
    for job in liberty_char.check_jobs(setup, pin, bench.check)[1:2]:
        timed[job.name] = bound_values(job, bound=40e-12)
    per_state = liberty_tables.arc_state_tables(setup, timed, tmp_path)
    slower = slow[2].name.rsplit("_", 1)[-1]
    assert per_state[f"{pin}.cell_rise"][slower][0][0] == pytest.approx(0.1)       # twice the bench's state
    assert per_state[f"{pin}.cell_rise"][bench.states()[pin]][0][0] == pytest.approx(0.05)
    charbench.compare(bench, timed, measurements(bench), tmp_path)
    assert all(charbench.within(found) for found in bench.found.values()), [
        found[0].text() for found in bench.found.values()]
    assert [len(bench.found[kind]) for kind in ("delay", "energy", "constraint")] == [6 * 49, 3 * 49, 16]


@pytest.mark.parametrize("damage", ["point garbled", "job removed", "check garbled"])
def test_compare_reference_not_measured_fails_with_its_cause(damage, tmp_path):
    """A reference point that is NaN (a measurement garbled), a reference job missing
    (its tables all NaN), a check bound garbled: the comparison fails and names it."""
    bench = a_bench()
    job = names(bench)
    reference = measurements(bench)
    if damage == "point garbled":
        reference[job["clk"]]["cr_3_5"] = math.nan
        kind, text = "delay", f"{bench.setup.cell.clock}.cell_rise[3][5]: the reference's point is nan"
    elif damage == "job removed":
        del reference[job["data"]]
        kind, text = "delay", f"{bench.pin}.cell_rise[0][0]: the reference's point is nan"
    else:
        reference[job["check"]]["bound_2_1"] = math.nan
        kind, text = "constraint", f"{bench.check}.{bench.pin}[2][1]: the reference's point is nan"
    charbench.compare(bench, measurements(bench), reference, tmp_path)
    assert not charbench.within(bench.found[kind])
    assert text + ", not a measured number" in [d.text() for d in bench.found[kind]]
    flagged = [d for d in bench.found[kind] if d.cause]
    assert len(flagged) == (2 * 49 if damage == "job removed" else 1)     # cell_rise and rise_transition
    assert bench.found[kind][:len(flagged)] == flagged                     # worst first
    timed(bench)
    text_out, ok = charbench.report([bench], 0)
    assert not ok and "RESULT: MISS" in text_out and "the reference's point is nan" in text_out


def test_compare_reference_measurement_removed_raises(tmp_path):
    """A measurement missing from a reference job that ran: the characterizer's error,
    naming it (main exits 2 with it)."""
    bench = a_bench()
    job = names(bench)["clk"]
    reference = measurements(bench)
    del reference[job]["cf_4_2"]
    with pytest.raises(liberty_char.CharacterizationError, match=f"measurement cf_4_2 failed in job {job}"):
        charbench.compare(bench, measurements(bench), reference, tmp_path)


# ---------------------------------------------------------------- against the committed Liberty

def committed_liberty(bench: charbench.Bench, path: Path, slower_rows: range) -> Path:
    """A Liberty written by the characterizer (build_cell, library_text) from made-up
    results of every arc, check and pulse-width job of the bench's cell (no capacitance,
    CLK power or leakage: NaN): every state as measurements(bench) gives the bench's,
    but CLK's precharge with the 1s falling with CLK 2x slower (cell_fall) at slower_rows,
    0.5x at the others: the comment names a falling state as the largest at slower_rows,
    the held evaluation state elsewhere."""
    setup, results = bench.setup, {}
    for job in liberty_char.all_jobs(setup):
        if job.family == "arc":
            results[job.name] = arc_values(setup)
            if job.name.startswith("clk_arc_"):
                falls = liberty_char.FALLS
                results[job.name].update({f"cf_{falls}{row}_{column}": (120e-12 if row in slower_rows else 30e-12)
                                          for row in range(7) for column in range(7)})
        elif job.family in ("check", "mpw"):
            results[job.name] = bound_values(job)
    cell = liberty_tables.build_cell(setup, results, path.parent, 10.0)
    path.write_text(liberty.library_text(liberty_tables.build_library(setup.corner, [cell]), partial=True))
    return path


@pytest.mark.parametrize("slower_rows", [range(0, 3), range(3, 7)], ids=["first-rows", "last-rows"])
def test_against_committed_only_where_the_bench_state_is_the_largest(slower_rows, tmp_path):
    """The committed cell_fall is the largest over CLK's states, a falling state's at some
    rows (first rows, then last rows), the bench's held state's at the others: only the
    latter are compared and the former counted as not compared; a timed point moved where
    the bench's state is the largest is the worst difference, one moved where another
    state is the largest is not compared; every other figure equal (4 digits)."""
    bench = a_bench()
    clock, label = bench.setup.cell.clock, bench.states()[bench.setup.cell.clock]
    path = committed_liberty(bench, tmp_path / "committed.lib", slower_rows)
    recorded = liberty_tables.recorded_states(path.read_text(), bench.setup.name)
    grid = recorded[(bench.setup.cell.output, clock, "falling_edge", "cell_fall")]["largest"]
    assert {liberty_tables.state_at(grid, row, 0) == label for row in range(7)} == {True, False}
    results = measurements(bench)
    job = names(bench)["clk"]
    inside, outside = next(r for r in range(7) if r not in slower_rows), slower_rows[0]
    results[job][f"cf_{inside}_2"] = 66e-12          # 10% over the committed 60 ps
    results[job][f"cf_{outside}_4"] = 90e-12         # under the committed 120 ps of a falling state
    charbench.against_committed(bench, results, tmp_path, lib=path)
    skipped = 7 * len(slower_rows)
    assert bench.committed_skipped == {"delay": skipped}
    assert bench.committed_missing == []
    assert [len(bench.committed.get(kind, [])) for kind in ("delay", "energy", "constraint")] == [
        6 * 49 - skipped, 3 * 49, 16]
    worst = bench.committed["delay"][0]
    assert (worst.table, worst.row, worst.column) == (f"{clock}.cell_fall in {label}", inside, 2)
    assert (worst.reference, worst.candidate) == (0.06, 0.066) and worst.ratio > 1
    assert all(d.candidate == d.reference for d in bench.committed["delay"][1:])
    assert not any(d.row == outside and d.table.startswith(f"{clock}.cell_fall") for d in bench.committed["delay"])
    assert all(d.candidate == d.reference for kind in ("energy", "constraint") for d in bench.committed[kind])
    text, _ = charbench.report([timed(bench)], 0)
    assert "the largest over its table's states" in text
    assert f"{skipped} point(s) not compared (the largest at another state)" in text
    assert f"{clock}.cell_fall in {label}[{inside}][2]: 0.066 against 0.06 ns" in text


@pytest.mark.parametrize("damage", ["no state comments", "comment garbled", "cell removed"])
def test_against_committed_without_its_states(damage, tmp_path):
    """A committed Liberty whose tables carry no state comment: nothing compared, each table
    named as such; a garbled comment: liberty_char's error (main exits 2); no such cell: noted."""
    bench = a_bench()
    path = committed_liberty(bench, tmp_path / "committed.lib", range(0, 3))
    text = path.read_text()
    if damage == "no state comments":
        path.write_text(re.sub(r"/\*\s*states:.*?\*/", "", text, flags=re.S))
    elif damage == "comment garbled":
        path.write_text(text.replace("largest at:", "largest in:", 1))
    else:
        path.write_text(text.replace(f"cell ({bench.setup.name})", "cell (other)"))
    if damage == "comment garbled":
        with pytest.raises(liberty_char.CharacterizationError, match="unparsed state note"):
            charbench.against_committed(bench, measurements(bench), tmp_path, lib=path)
        return
    charbench.against_committed(bench, measurements(bench), tmp_path, lib=path)
    assert bench.committed == {} and bench.committed_skipped == {}
    if damage == "cell removed":
        assert bench.committed_note == f"committed.lib: no {bench.setup.name}"
        return
    assert len(bench.committed_missing) == 6 + 3 + 1
    assert f"{bench.setup.cell.clock}.cell_fall: no state comment (its state is unknown)" in bench.committed_missing
    text_out, _ = charbench.report([timed(bench)], 0)
    assert "not compared: " in text_out


def test_table_count_with_state_comments(tmp_path):
    """Our typ Liberty as the characterizer now writes it (a state comment in every timing
    and internal_power group): the comments count nothing (the same as with them removed),
    every table of the cell counts once, and as many as the committed lib/ holds for it."""
    bench = a_bench()
    path = committed_liberty(bench, tmp_path / "typ.lib", range(0, 3))
    text = path.read_text()
    assert text.count("states: one character per data pin") > 10
    count = charbench.table_count(text, bench.setup.name)
    assert count == charbench.table_count(re.sub(r"/\*.*?\*/", "", text, flags=re.S), bench.setup.name)
    assert count == len(re.findall(r"^\s*values \(", liberty.excerpt(text, bench.setup.name), re.M))
    committed = (ROOT / "lib" / f"{liberty_char.library_name('typ')}.lib").read_text()
    assert count == charbench.table_count(committed, bench.setup.name)
    assert charbench.project(JUNIT, domino_lib=path).domino_tables == {bench.setup.name: count}


# ---------------------------------------------------------------- the report: 5 s per table, worst and slowest

def timed(bench: charbench.Bench, clock: float = 6.0, data: float = 3.0, check: float = 20.0,
          ratio: float = 0.5) -> charbench.Bench:
    """Made-up seconds (CLK arc, data arc, a whole check table) and one point of each
    judged kind at `ratio` of its limit (energy too)."""
    for label, jobs in bench.arcs().items():
        seconds = clock if label.startswith(bench.setup.cell.clock) else data
        for number, job in enumerate(jobs):
            bench.seconds[job.name] = seconds if number == 0 else 0.0
            bench.cpu[job.name] = 0.0
        bench.delay_tables.setdefault(label, 2 if label.startswith(bench.setup.cell.clock) else 1)
    for jobs in bench.checks().values():
        for number, job in enumerate(jobs):
            bench.seconds[job.name] = check if number == 0 else 0.0
    if not bench.found:
        for kind, rule in charbench.CRITERIA.items():
            limit = rule.limit(0.1)
            bench.found[kind] = [charbench.Difference("t", 0, 0, 0.1, 0.1 + ratio * limit, limit)]
    return bench


@pytest.mark.parametrize("arc", ["clock", "data"])
def test_five_seconds_per_table_at_the_limit_passes_one_step_over_fails(arc):
    """The CLK arc (two delay tables) and the data arc (one), each alone at exactly 5 s a
    table passes; one float step over fails."""
    for per_table, passes in ((5.0, True), (math.nextafter(5.0, math.inf), False)):
        bench = a_bench()
        if arc == "clock":
            timed(bench, clock=per_table * 2)
        else:
            timed(bench, data=per_table)
        text, ok = charbench.report([bench], 0)
        assert ok is passes, text
        assert f"target <= 5 s: {'PASS' if passes else 'MISS'}" in text


@pytest.mark.parametrize("damage", ["job untimed", "no delay table"])
def test_report_cannot_run_names_its_cause(damage):
    """A job with no seconds, an arc with no measured delay table: BenchError, named."""
    bench = timed(a_bench())
    label = next(iter(bench.arcs()))
    if damage == "job untimed":
        job = names(bench)["clk"]
        del bench.seconds[job]
        cause = f"{label}: no time for job(s) ['{job}']"
    else:
        bench.delay_tables[label] = 0
        cause = f"{label}: no delay table with every point measured"
    with pytest.raises(charbench.BenchError, match=re.escape(cause)):
        charbench.report([bench], 0)


def test_bench_cannot_run_exits_2(monkeypatch, capsys):
    """make bench's exit code when the benchmark raises (the run itself replaced here)."""
    for error in (charbench.BenchError("no time for job(s)"),
                  liberty_char.CharacterizationError("measurement cr_0_0 failed in job clk_arc")):
        def broken(*args, error=error):
            raise error
        monkeypatch.setattr(charbench, "bench", broken)
        assert charbench.main(["--cell", next(iter(descriptions())), "--corner", "typ"]) == 2
        assert f"the benchmark cannot run: {error}" in capsys.readouterr().err


@pytest.mark.parametrize("order", ["slowest-first", "slowest-last"])
def test_report_slowest_and_worst_in_both_orders(order):
    """Three corners of unequal seconds and differences, the slowest (and furthest off)
    listed first, then last: the max of seconds per delay table and per check table names
    it, the largest difference of each kind is its, the means count every corner."""
    cell = next(iter(descriptions().values()))
    tech.kit_root()  # nokit
    benches = []
    for number, corner in enumerate(["slow", "typ", "fast"]):      # slowest first
        bench = charbench.plan([liberty_char.load_setup(cell.schematic, cell, corner)])[0]
        benches.append(timed(bench, clock=8.0 - 2 * number, data=1.0, check=30.0 - 5 * number,
                             ratio=0.9 - 0.3 * number))
    if order == "slowest-last":
        benches.reverse()
    for kind in charbench.CRITERIA:
        assert charbench._worst(benches, kind)[0].setup.corner == "slow"
    text, ok = charbench.report(benches, 0)
    assert ok
    summary = text.split("Summary")[1]
    # per delay table: CLK 4, 3, 2 s (two tables each), data 1 s: max 4, mean 2
    assert f"mean 2.00, max 4.00 ({cell.name} slow {cell.clock}->{cell.output})" in summary
    assert f"mean 25.00, max 30.00 ({cell.name} slow " in summary
    for kind in charbench.CRITERIA:
        assert re.search(rf"largest {kind} difference: {cell.name} slow .*0\.90 of its limit", summary), summary


# ---------------------------------------------------------------- the CI projection

def test_stages_are_make_tests():
    """charbench.STAGES is the Makefile's STAGES, in its order."""
    line = re.search(r"^STAGES := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1)
    assert tuple(line.split()) == charbench.STAGES


def test_junit_attribution():
    """Each test's seconds to the cells and corners its id names, and within a cell to its
    module's kind; a sign-off batch's seconds to its items' owners by count; what no cell
    is charged with is fixed."""
    stages, cases = charbench.read_junit(JUNIT)
    assert stages == {"cells": 100.0, "block": 50.0}
    assert len(cases) == 15 + 3
    costs = charbench.attribute(stages, cases, CELLS, CORNERS)
    # a pair shares its seconds; a cell name inside a longer word is not the cell; the
    # batch's 10 s go 2 s to ek_fix_a_1, 4 s to ek_fix_b_1 and 4 s to no cell
    assert costs.cell == {"ek_fix_a_1": 10 + 2 + 6 + 2.0, "ek_fix_b_1": 20 + 2 + 2 + 2 + 4.0}
    assert costs.cell_corner == {("ek_fix_a_1", "typ"): 6.0, ("ek_fix_a_1", "slow"): 8.0,
                                 ("ek_fix_b_1", "typ"): 12.0, ("ek_fix_b_1", "slow"): 16.0}
    assert costs.kinds == {("ek_fix_a_1", "sign-off"): 14.0, ("ek_fix_a_1", "function"): 6.0,
                           ("ek_fix_b_1", "sign-off"): 26.0, ("ek_fix_b_1", "function"): 2.0,
                           ("ek_fix_b_1", "reports"): 2.0}
    assert costs.corner == {"typ": 2.0, "slow": 4.0}
    assert costs.fixed == pytest.approx(150 - 50 - 42 - 6)
    assert costs.total == 150.0
    assert costs.of_cell("ek_fix_a_1") == 34.0


def _projection(cells=CELLS) -> charbench.Projection:
    stages, cases = charbench.read_junit(JUNIT)
    costs = charbench.attribute(stages, cases, CELLS, CORNERS)
    tables = {name: {"ek_fix_a_1": 20, "ek_fix_b_1": 60}[name] for name in cells}
    return charbench.Projection(costs, CORNERS, ["typ", "slow"], list(cells), tables, 60)


def test_projection_arithmetic(monkeypatch):
    """Three corners from two measured (x 3/2); a domino gate the mean of the two cells; a
    flop its sign-off, function and reports and its Liberty x 60 tables / a mean of 40; a
    slice its sign-off, function and reports; a column its sign-off, 8 x its function, its
    reports and its Liberty; exactly the hour fits, a second past it is a MISS; each target
    passes at its row's value and misses a second under it, and then the rows over it are
    the only misses (the larger domino gate alone over a target between the two)."""
    projection = _projection()
    assert projection.cell_cost("ek_fix_a_1") == pytest.approx(20 + 14 * 1.5)
    assert projection.cell_cost("ek_fix_b_1") == pytest.approx(30 + 28 * 1.5)
    assert projection.cell_cost("ek_fix_a_1", "Liberty") == pytest.approx(14 * 1.5)
    assert projection.domino == pytest.approx(56.5)
    assert [projection.domino_kind(k) for k in charbench.KINDS] == pytest.approx([20, 4, 1, 31.5])
    assert projection.flop == pytest.approx(20 + 4 + 1 + 60 / 40 * 31.5)
    assert projection.slice == pytest.approx(25)
    assert projection.column == pytest.approx(20 + 8 * 4 + 1 + 31.5)
    assert projection.fixed == pytest.approx(52 + 6 * 1.5)
    assert projection.total == pytest.approx(61 + 113 + 4 * 72.25 + 2 * 25 + 2 * 84.5)
    text = projection.text()
    assert "projected CI" in text and "682 s" in text and "fits" in text
    projection.extra = charbench.CI_BUDGET - 682          # exactly the hour
    assert projection.fits and "fits" in projection.text()
    projection.extra += 1                                 # a second past it
    assert not projection.fits and "MISS, OVER by" in projection.text()
    projection.extra = 0.0
    rows = {what: (seconds, target) for what, seconds, target in projection.checks()}
    assert rows["a column"] == (pytest.approx(84.5), charbench.TARGETS["column"])
    assert set(rows) == {"fixed cost", "domino gate ek_fix_a_1", "domino gate ek_fix_b_1", "a flop", "a slice",
                         "a column", "the first release"}
    defaults = dict(charbench.TARGETS)
    keys = {what: {"fixed cost": "fixed", "a flop": "flop", "a slice": "slice", "a column": "column",
                   "the first release": "release"}.get(what, "domino") for what in rows}
    for what, (seconds, _) in rows.items():
        # one target at a row's seconds and a second under them, the others as they are
        # (every row passes them): the rows under that target miss, and only they
        for target in (seconds + 1e-9, seconds - 1):
            limits = dict(defaults, **{keys[what]: target})
            monkeypatch.setattr(charbench, "TARGETS", limits)
            verdicts = {line.split(": ")[0].strip(): line.rsplit(": ", 1)[1]
                        for line in projection.text().splitlines() if "of at most" in line}
            expected = {row: "MISS" if value > limits[keys[row]] else "PASS" for row, (value, _) in rows.items()}
            assert verdicts == expected, (what, target, verdicts)
            assert verdicts[what] == ("PASS" if target >= seconds else "MISS")
    monkeypatch.setattr(charbench, "TARGETS", dict(defaults, domino=rows["domino gate ek_fix_b_1"][0] - 1))
    verdicts = [line.rsplit(": ", 1)[1] for line in projection.text().splitlines() if "of at most" in line]
    assert verdicts.count("MISS") == 1, verdicts      # the larger gate alone over its target


def test_projection_domino_mean_counts_every_cell_in_both_orders():
    """The domino gate's cost and each kind's are the mean over the described cells and the
    flop scales by the mean table count: unequal cells given in either order, none dropped."""
    for cells in (CELLS, CELLS[::-1]):
        projection = _projection(cells)
        assert projection.domino == pytest.approx(56.5) and projection.domino_table_mean == 40
        assert [projection.domino_kind(k) for k in charbench.KINDS] == pytest.approx([20, 4, 1, 31.5])


def run_project(capsys, *argv) -> tuple[int, str, str]:
    """main_project's exit code, stdout and stderr (argparse's error exits 2)."""
    try:
        code = charbench.main_project([str(a) for a in argv])
    except SystemExit as exit_:
        code = exit_.code
    out = capsys.readouterr()
    return code, out.out, out.err


def test_project_prints_a_miss_and_exits_0(capsys):
    """The projection over the hour is printed as a MISS (a row of UNMET.md) and the
    command exits 0, as under the hour."""
    projection = charbench.project(JUNIT)
    assert projection.extra == 0
    code, out, _ = run_project(capsys, *JUNIT, "--ci-seconds", projection.costs.total)
    assert code == 0 and ": fits" in out
    code, out, _ = run_project(capsys, *JUNIT, "--ci-seconds", 10 * charbench.CI_BUDGET)
    assert code == 0 and "MISS, OVER by" in out and "not a failure" in out


JUNIT_DAMAGE = {
    # name: (what cells.xml becomes, the cause printed)
    "empty": ("", "cells.xml: not a readable JUnit XML file"),
    "not xml": ("not xml", "cells.xml: not a readable JUnit XML file"),
    "cut short": (None, "cells.xml: not a readable JUnit XML file"),
    "other root": ("<report/>", "root element <report>"),
    "no suite": ("<testsuites/>", "cells.xml: no <testsuite>"),
    "no case": ('<testsuites><testsuite time="5"/></testsuites>', "cells.xml: no <testcase>"),
    "suite time missing": ('<testsuites><testsuite><testcase name="t" time="1"/></testsuite></testsuites>',
                           "time None is not a number"),
    "case time garbled": ('<testsuites><testsuite time="5"><testcase name="t" time="1,5"/></testsuite>'
                          '</testsuites>', "test ::t: time '1,5' is not a number"),
    "case time negative": ('<testsuites><testsuite time="5"><testcase name="t" time="-1"/></testsuite>'
                           '</testsuites>', "time '-1' is not a number"),
    "batch garbled": ('<testsuites><testsuite time="5"><properties><property name="batch_seconds" value="{10"/>'
                      '</properties><testcase name="t" time="1"/></testsuite></testsuites>',
                      "property batch_seconds '{10' does not parse"),
    "batch without items": ('<testsuites><testsuite time="5"><properties><property name="batch_seconds" '
                            'value=\'{"seconds": 1, "items": {}}\'/></properties><testcase name="t" time="1"/>'
                            '</testsuite></testsuites>', "seconds or item counts out of range"),
}


@pytest.mark.parametrize("damage", list(JUNIT_DAMAGE))
def test_project_garbled_junit_exits_2_with_its_cause(damage, capsys, tmp_path):
    good = (CASES / "cells.xml").read_text()
    text, cause = JUNIT_DAMAGE[damage]
    (tmp_path / "cells.xml").write_text(good[:len(good) // 2] if text is None else text)
    with pytest.raises(charbench.BenchError, match=re.escape(cause)):
        charbench.read_junit([tmp_path / "cells.xml", CASES / "block.xml"])
    code, out, err = run_project(capsys, tmp_path / "cells.xml", CASES / "block.xml")
    assert code == 2 and cause in err and "projected CI" not in out


@pytest.mark.parametrize("damage", ["file removed", "stage missing", "stage unknown", "stage twice"])
def test_project_missing_or_unknown_stage_exits_2(damage, capsys, tmp_path):
    """A JUnit file given but absent, a stage of make test with no file, a file of no such
    stage, two files of one stage."""
    paths = list(JUNIT)
    if damage == "file removed":
        paths[1] = tmp_path / "block.xml"
        cause = f"no such JUnit file(s): {paths[1]}"
    elif damage == "stage missing":
        paths = paths[:1]
        cause = "no JUnit file of stage(s) block"
    elif damage == "stage unknown":
        paths.append(tmp_path / "other.xml")
        paths[-1].write_text((CASES / "block.xml").read_text())
        cause = "JUnit file(s) of other: not a stage of make test"
    else:
        paths.append(tmp_path / "block.xml")
        paths[-1].write_text((CASES / "block.xml").read_text())
        cause = "a second JUnit file of stage block"
    code, out, err = run_project(capsys, *paths)
    assert code == 2 and cause in err and "projected CI" not in out


@pytest.mark.parametrize("damage", ["lib removed", "lib garbled", "kit removed", "kit without the flop",
                                    "ci seconds under the stages"])
def test_project_other_inputs_exit_2(damage, capsys, tmp_path, monkeypatch):
    """Our typ Liberty removed or without the cells, the kit's Liberty removed or without
    FLOP_REFERENCE, --ci-seconds under the stages' own seconds: exit 2, the cause named."""
    argv: list = list(JUNIT)
    if damage == "lib removed":
        argv += ["--lib", tmp_path / "none.lib"]
        cause = "our typ Liberty"
    elif damage == "lib garbled":
        (tmp_path / "other.lib").write_text("library (x) {\n  cell (other) {\n  }\n}\n")
        argv += ["--lib", tmp_path / "other.lib"]
        cause = "no lookup table of the described cell(s)"
    elif damage in ("kit removed", "kit without the flop"):
        kit = tmp_path / "kit.lib"
        if damage == "kit without the flop":
            kit.write_text("library (kit) {\n  cell (sg13g2_inv_1) {\n  }\n}\n")
        monkeypatch.setattr(charbench.tech, "kit_liberty", lambda corner: kit)
        cause = "the kit's typ Liberty" if damage == "kit removed" else f"no cell {charbench.FLOP_REFERENCE}"
    else:
        argv += ["--ci-seconds", 148]       # the stages hold 150 s
        cause = "--ci-seconds 148 is less than the JUnit stages' 150 s"
    code, out, err = run_project(capsys, *argv)
    assert code == 2 and cause in err and "projected CI" not in out, err


def test_arc_tables_take_a_negative_delay_but_none_before_the_input_edge():
    """With a slow ramp Y may cross 50% before the input does (a negative delay, kept),
    never before the input edge starts (half a ramp before its 50% point: refused), and a
    transition is positive. Measurements made up, no simulation."""
    tech.kit_root()  # nokit
    cell = next(iter(descriptions().values()))
    setup = liberty_char.load_setup(cell.schematic, cell, "typ")
    half_ramp = setup.ramp(setup.slews[6]) / 2
    base = {f"{name}_{prefix}{row}_{column}": value for row in range(7) for column in range(7)
            for prefix in (liberty_char.HELD, liberty_char.FALLS)
            for name, value in (("cr", 50e-12), ("tr", 40e-12), ("cf", 60e-12), ("tf", 30e-12), ("qr", -1e-14),
                                ("qf", -1e-14), ("yhigh", setup.vdd), ("ylow", 0.0))}

    def tables(**moved: float) -> dict:
        job = f"clk_arc_{liberty_char.state_label(cell, liberty_char.evaluation_levels(cell))}"
        return liberty_tables.arc_tables(setup, {job: dict(base, **moved)}, Path("."))

    assert tables(cr_6_0=-0.999 * half_ramp)[f"{cell.clock}.cell_rise"][6][0] < 0
    with pytest.raises(liberty_char.CharacterizationError, match="before the input edge began"):
        tables(cr_6_0=-1.001 * half_ramp)
    with pytest.raises(liberty_char.CharacterizationError, match="transition is not positive"):
        tables(tf_2_3=0.0)
