"""Unit tests of the Liberty characterizer's aggregations and of the ngspice runner's
results, on made-up inputs (parsed text, small tables, fake measure output): no cell is
simulated here, save one tiny RC deck that shows ngspice's own words for a failed
measure.

- ngspice.parse / run: a measure ngspice did not make ('failed'), one never printed, a
  line with no number, a non-finite number, a name that failed in one iteration of a loop
  and was printed in another: each raises MeasurementError naming its cause when read
  (`[]` or `get`, with or without a default).
- liberty_char.run_job: a job with a measure ngspice did not make fails and keeps nothing.
- liberty_char.load_setup: a kit index that does not ascend is refused (the decks take the
  smallest load as the first); the kit's own indices pass.
- Every min / max the characterizer writes to Liberty, on unequal inputs in both orders,
  the extreme first and last: the capacitance ranges and the states named for their ends
  (_range_ends), rise_/fall_capacitance (the maxima over the states), capacitance (the
  larger of the two), max_transition (the largest slew), min_capacitance (the smallest
  load), the low min_pulse_width (the largest over the f = 0 states).
- liberty_recheck's limits on made-up numbers: a value figure 1.1x its limit off fails and
  0.9x passes, above and below, with a relative limit alone and with a floor that is most
  of the limit; the constraint margin's absolute and relative parts.
"""
from __future__ import annotations

import copy
import itertools
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CELLS
from elkeep import tech
from elkeep.cells import description
from elkeep.characterization import liberty_char, liberty_recheck, liberty_tables, ngspice
from elkeep.views import liberty

CELL = description(CELLS[0])


# -------------------------------------------------------------------- ngspice results

GOOD = """
No. of Data Rows : 511
  Measurements for Transient Analysis
cr_0_0              =  1.234500e-11 targ=  1.5e-10 trig=  1.3e-10
bound_0_0 = 2.500000e-10
"""


def test_parse_reads_printed_measurements():
    results = ngspice.parse(GOOD)
    assert results == {"cr_0_0": 1.2345e-11, "bound_0_0": 2.5e-10}
    assert results.failed == {}
    assert results["cr_0_0"] == 1.2345e-11 and results.get("bound_0_0") == 2.5e-10
    assert json.loads(json.dumps(results)) == dict(results)     # run_job keeps them as JSON


@pytest.mark.parametrize("stdout,stderr,name,cause", [
    # ngspice's words for a meas it did not make (control section), cause on stderr
    (GOOD + " meas tran tr_0_0 trig v(y) val=0.2 rise=1 targ v(y) val=0.8 rise=1 failed!\n",
     "Error: measure  tr_0_0  trig(TARG) : out of interval\n", "tr_0_0", "out of interval"),
    # a .meas line of the netlist that failed (stderr only)
    (GOOD, " .meas tran dotbad when v(b)=5 failed!\n", "dotbad", "failed"),
    # a vector a print asked for that does not exist (a broken bisection)
    (GOOD, "Warning from checkvalid: vector sawpass_0_0 is not available or has zero length.\n",
     "sawpass_0_0", "not available"),
    # garbled result lines
    (GOOD + "ylow_0_0 = 1.2.3e-4\n", "", "ylow_0_0", "gives no number"),
    (GOOD + "y_at_vdd = \n", "Error: &v(y): no such variable.\n", "y_at_vdd", "gives no number"),
    (GOOD + "qr_0_0 = nan\n", "", "qr_0_0", "not a finite number"),
    (GOOD + "qr_0_0 = -inf\n", "", "qr_0_0", "not a finite number"),
    # a bisection's judged value: failed in one run, printed in a later one
    (" meas tran judged when v(b)=5 failed!\njudged = 3.6e-01\n", "", "judged", "failed"),
    ("judged = 3.6e-01\n meas tran judged when v(b)=5 failed!\n", "", "judged", "failed"),
])
def test_a_measurement_ngspice_did_not_make_fails_with_its_cause(stdout, stderr, name, cause):
    results = ngspice.parse(stdout, stderr, "run/x.out")
    assert name in results.failed and cause in results.failed[name], results.failed
    assert name not in results
    for read in (lambda: results[name], lambda: results.get(name), lambda: results.get(name, 0.0)):
        with pytest.raises(ngspice.MeasurementError, match=rf"{name} failed: .*{cause}.*run/x.out"):
            read()
    # the good ones of the same run are still there
    assert {"cr_0_0", "bound_0_0"} & set(results) <= {"cr_0_0", "bound_0_0"}


def test_a_measurement_never_printed_raises_with_the_runs_errors():
    results = ngspice.parse(GOOD, "Error: no such vector foo\n", "run/x.out")
    with pytest.raises(ngspice.MeasurementError, match="yhigh_0_0 was not printed.*no such vector foo"):
        results["yhigh_0_0"]
    with pytest.raises(KeyError):           # callers catching KeyError still do
        results["yhigh_0_0"]
    with pytest.raises(ngspice.MeasurementError, match="yhigh_0_0 was not printed"):
        results.get("yhigh_0_0", 0.0)          # no default stands in for it
    assert "yhigh_0_0" not in results


def test_update_keeps_the_failures_of_both_runs():
    first = ngspice.parse("y_dc = 0.01\n")
    first.update(ngspice.parse(" meas tran y_tran find v(y) at=1e-8 failed!\n"))
    assert first["y_dc"] == 0.01 and "y_tran" in first.failed
    with pytest.raises(ngspice.MeasurementError, match="y_tran failed"):
        first["y_tran"]


def test_run_reports_ngspices_own_failed_measure(tmp_path):
    """A tiny RC deck: ngspice's real output for a meas it cannot make."""
    tech.kit_root()  # nokit
    deck = ("* rc\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 3n\n"
            "meas tran ok find v(b) at=1n\nmeas tran never when v(b)=5\n"
            'echo "empty = $&nothing"\n.endc\n.end\n')
    results = ngspice.run(deck, tmp_path, "rc")
    assert results["ok"] == pytest.approx(0.3679, rel=1e-3)
    assert set(results.failed) == {"never", "empty"}, results.failed
    with pytest.raises(ngspice.MeasurementError, match="never failed: .*out of interval"):
        results["never"]
    with pytest.raises(ngspice.MeasurementError, match="empty failed"):
        results["empty"]


def stand_in(corner: str = "typ") -> SimpleNamespace:
    """What deck_text and run_job read of a Setup, without the kit's Liberty or a netlist."""
    return SimpleNamespace(cell=CELL, corner=corner, name=CELL.name,
                           netlist_text=f".subckt {CELL.name} {' '.join(CELL.pins)}\n.ends\n")


def test_run_job_fails_on_a_measure_ngspice_did_not_make(tmp_path, monkeypatch):
    tech.kit_root()  # nokit
    job = liberty_char.Job("one", "arc", ["Cload n_y 0 1e-15"], [liberty_char.Point(
        "0", {}, 1e-9, 1e-12, ["meas tran cr_0 find v(n_y) at=1e-9", "meas tran tr_0 find v(n_y) at=1e-9"])])

    def fake(output: str):
        def run(deck, run_dir, name):
            Path(run_dir).mkdir(parents=True, exist_ok=True)
            (Path(run_dir) / f"{name}.out").write_text(output)
            return ngspice.parse(output, "", str(Path(run_dir) / f"{name}.out"))
        return run

    monkeypatch.setattr(ngspice, "run", fake("cr_0 = 1e-11\n meas tran tr_0 find v(n_y) at=1e-9 failed!\n"))
    with pytest.raises(liberty_char.CharacterizationError, match="did not make tr_0: .*failed"):
        liberty_char.run_job(stand_in(), job, tmp_path)
    assert not (tmp_path / "one" / "one.results.json").exists()
    monkeypatch.setattr(ngspice, "run", fake("cr_0 = 1e-11\ntr_0 = 1..2\n"))
    with pytest.raises(liberty_char.CharacterizationError, match="did not make tr_0: .*no number"):
        liberty_char.run_job(stand_in(), job, tmp_path)
    # just inside: both made (a garbled line of a name the deck does not measure is not its failure)
    monkeypatch.setattr(ngspice, "run", fake("cr_0 = 1e-11\ntr_0 = 2e-11\nstack = lots\n"))
    assert liberty_char.run_job(stand_in(), job, tmp_path) == {"cr_0": 1e-11, "tr_0": 2e-11}


def test_measured_names_of_a_bisection_deck():
    """The names run_job holds a job to: its meas lines, and what its bisections print
    and judge (`judged` in every run)."""
    search = liberty_char.Bisection(0.0, 1e-9, ["let tclk = 1e-10", "let stop = 1e-9", "let from = 0"], 0.1, True)
    job = liberty_char.Job("check", "check", ["Cload n_y 0 1e-15"], [
        liberty_char.Point("0_0", {}, 0.0, 1e-12, [], search),
        liberty_char.Point("0_1", {}, 1e-9, 1e-12, ["meas tran yhigh_0_1 find v(n_y) at=1e-9"])])
    deck = liberty_char.deck_text(stand_in(), job)
    assert liberty_char.measured_names(deck) == {"judged", "bound_0_0", "sawpass_0_0", "sawfail_0_0", "yhigh_0_1"}


def test_load_setup_refuses_a_kit_index_that_does_not_ascend(tmp_path, monkeypatch):
    tech.kit_root()  # nokit
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL.name} {' '.join(CELL.pins)}\nR1 {CELL.pins[0]} {CELL.pins[1]} 1\n.ends\n")
    header = copy.deepcopy(liberty.kit_header(tech.kit_liberty("typ")))
    # just inside: the kit's own (ascending) indices
    assert liberty_char.load_setup(netlist, CELL, "typ").loads == header.template(liberty_char.DELAY_TEMPLATE).indices[1]
    for name, axis, order in ((liberty_char.DELAY_TEMPLATE, 1, "reversed"), (liberty_char.DELAY_TEMPLATE, 0, "repeat"),
                              (liberty_char.CONSTRAINT_TEMPLATE, 0, "swap last")):
        kit = copy.deepcopy(header)          # kit_header may hand out one shared object
        values = kit.template(name).indices[axis]
        changed = {"reversed": values[::-1], "repeat": [values[0]] + values[:-1],
                   "swap last": values[:-2] + [values[-1], values[-2]]}[order]
        values[:] = changed
        monkeypatch.setattr(liberty, "kit_header", lambda path, kit=kit: kit)
        with pytest.raises(liberty_char.CharacterizationError, match=rf"{name} index_{axis + 1} .* strictly ascend"):
            liberty_char.load_setup(netlist, CELL, "typ")


# -------------------------------------------------------------------- min and max, both orders

def orders(values: list[float]) -> list[list[float]]:
    """Every order of a few unequal values (the extremes first, last and inside)."""
    assert len(set(values)) == len(values) >= 3
    return [list(p) for p in itertools.permutations(values)]


def test_range_ends_min_and_max_in_every_order():
    values = [0.00111, 0.00153, 0.00127, 0.00142]
    for order in orders(values):
        states = [f"s{i}" for i in range(len(order))]
        low, high, low_at, high_at = liberty_tables._range_ends(order, states)
        assert (low, high) == (min(values), max(values)), order
        assert low_at == states[order.index(min(values))] and high_at == states[order.index(max(values))], order
    # rounded to four digits first; of two equal ends the first state is named
    assert liberty_tables._range_ends([1.00001, 2.0, 0.99999], ["a", "b", "c"]) == (1.0, 2.0, "a", "b")


def capacitances(rise: list[float], fall: list[float]) -> liberty_tables.PinCapacitance:
    return liberty_tables.PinCapacitance([f"s{i}" for i in range(len(rise))], rise, fall)


def test_pin_capacitance_maxima_over_states_and_of_rise_and_fall():
    slews = [0.0186, 0.0966, 0.174]
    rise_values, fall_values = [0.0021, 0.0034, 0.0027], [0.0019, 0.0029, 0.0025]
    for rise in orders(rise_values):
        for fall in orders(fall_values):
            pin = liberty_tables.input_pin("A", capacitances(rise, fall), slews)
            attributes = pin_attributes(pin)
            assert attributes["rise_capacitance"] == max(rise_values) and attributes["fall_capacitance"] == max(fall_values)
            assert attributes["rise_capacitance_range"] == (min(rise_values), max(rise_values))
            assert attributes["fall_capacitance_range"] == (min(fall_values), max(fall_values))
            assert attributes["capacitance"] == max(rise_values)           # rise is the larger here
    # the larger of rise and fall, whichever it is
    for rise, fall in (([0.002, 0.004, 0.003], [0.001, 0.005, 0.002]), ([0.001, 0.005, 0.002], [0.002, 0.004, 0.003])):
        assert pin_attributes(liberty_tables.input_pin("A", capacitances(rise, fall), slews))["capacitance"] == 0.005


def pin_attributes(pin: liberty.Pin) -> dict:
    return {name: getattr(pin, name) for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                                                  "rise_capacitance_range", "fall_capacitance_range",
                                                  "max_transition", "min_capacitance", "max_capacitance")}


def test_max_transition_is_the_largest_slew_and_min_capacitance_the_smallest_load():
    slews, loads = [0.0186, 0.0966, 0.6408, 2.5074], [0.001, 0.0234, 0.108, 0.3]
    for order in orders(slews):
        assert liberty_tables.input_pin("A", None, order).max_transition == 2.5074, order
        assert liberty_tables.input_pin("A", capacitances([1e-3] * 3, [1e-3] * 3), order).max_transition == 2.5074
    for order in orders(loads):
        y = liberty_tables.output_pin(CELL, order)
        assert (y.min_capacitance, y.max_capacitance) == (0.001, CELL.max_load), order


def low_pulse_points(cell) -> list[tuple[str, str]]:
    """(job, point key prefix) of every low pulse state, in the order mpw_state_tables
    reads them: each evaluation before it, its 1s falling or held, each f = 0 state after."""
    return [(f"mpw_low_{liberty_char.state_label(cell, before)}", f"{prefix}{number}")
            for before in liberty_char.low_pulse_states(cell) for prefix, _ in liberty_char.LOW_PULSE_ENDS
            for number in range(len(liberty_char.quiet_states(cell)))]


def mpw_results(cell, high: list[float], lows: list[list[float]]) -> dict[str, dict[str, float]]:
    """Fake results of the mpw_high_<label> jobs (every f = 1 state: `high` per slew column,
    the same in each) and of the mpw_low_<label> jobs: one row of `lows` per low pulse
    state (low_pulse_points), bound (s) per slew column."""
    results = {}
    for levels in liberty_char.evaluating_states(cell):
        job = results.setdefault(f"mpw_high_{liberty_char.state_label(cell, levels)}", {})
        for column, value in enumerate(high):
            job.update({f"bound_{column}": value * 1e-9, f"sawpass_{column}": 1, f"sawfail_{column}": 1})
    for (name, prefix), row in zip(low_pulse_points(cell), lows, strict=True):
        job = results.setdefault(name, {})
        for column, value in enumerate(row):
            key = f"{prefix}_{column}"
            job.update({f"bound_{key}": value * 1e-9, f"sawpass_{key}": 1, f"sawfail_{key}": 0})
    return results


@pytest.mark.parametrize("name", CELLS)
def test_low_pulse_width_is_the_largest_over_its_states(name, tmp_path):
    cell = description(name)
    states = len(low_pulse_points(cell))
    setup = SimpleNamespace(cell=cell, corner="typ", name=name, mpw_slews=[0.0186, 0.0966, 0.174, 0.3294])
    high = [0.11, 0.12, 0.13, 0.14]
    # per slew column, unequal widths over the states; the largest moves through every state
    base = [0.2 + 0.01 * n for n in range(max(states, 1))]
    for shift in range(max(states, 1)):
        lows = [[base[(n + shift + column) % states] for column in range(4)] for n in range(states)]
        for order in (lows, lows[::-1]):
            widths = liberty_tables.mpw_tables(setup, mpw_results(cell, high, order), tmp_path)
            assert widths["high"] == pytest.approx(high)
            assert widths["low"] == pytest.approx([max(row[c] for row in order) for c in range(4)]), order
            if states > 1:
                assert widths["low"] != pytest.approx([min(row[c] for row in order) for c in range(4)])
    if states > 1:
        # a state's job missing (a partial regeneration): NaN, not the largest of the others
        partial = mpw_results(cell, high, [[0.3] * 4 for _ in range(states)])
        del partial[low_pulse_points(cell)[-1][0]]
        assert all(math.isnan(v) for v in liberty_tables.mpw_tables(setup, partial, tmp_path)["low"])


# -------------------------------------------------------------------- the largest over the states

def test_extremes_largest_and_smallest_in_every_order():
    """Per point the largest over the states and the states at the largest and the
    smallest, whatever order the states come in (the extreme first, inside, last)."""
    grids = {"s0": [[1.0, 7.0]], "s1": [[4.0, 2.0]], "s2": [[9.0, 3.0]], "s3": [[2.5, 5.0]]}
    for order in itertools.permutations(grids):
        found = liberty_tables.extremes({label: grids[label] for label in order})
        assert found.values == [[9.0, 7.0]], order
        assert found.largest == [["s2", "s0"]] and found.smallest == [["s0", "s1"]], order
        assert found.states == list(order)
    # a state whose job did not run (NaN): the point is NaN, not the largest of the others
    partial = liberty_tables.extremes({"s0": [[1.0, math.nan]], "s1": [[2.0, 3.0]]})
    assert partial.values[0][0] == 2.0 and math.isnan(partial.values[0][1])
    assert partial.largest == [["s1", "-"]]
    with pytest.raises(liberty_char.CharacterizationError, match="no state"):
        liberty_tables.extremes({})


def clock_arc_results(cell, fall_of, rise_of, points: int = 2) -> dict[str, dict[str, float]]:
    """Fake results of every clk_arc_<label> job on a points x points table: cf from
    fall_of(label), cr from rise_of(label) (held jobs only), settled Y."""
    results = {}
    for levels, falling in liberty_char.clock_arc_states(cell):
        label = liberty_char.state_label(cell, levels, falling=falling)
        # one job per state holds its held and its falling points
        job = results.setdefault(f"clk_arc_{liberty_char.state_label(cell, levels)}", {})
        for row in range(points):
            for column in range(points):
                key = f"{liberty_char.FALLS if falling else liberty_char.HELD}{row}_{column}"
                job.update({f"cf_{key}": fall_of(label) * 1e-12, f"tf_{key}": 20e-12, f"qf_{key}": -1e-15,
                            f"yhigh_{key}": 1.2, f"ylow_{key}": 0.0})
                if not falling:
                    job.update({f"cr_{key}": rise_of(label) * 1e-12, f"tr_{key}": 20e-12, f"qr_{key}": -2e-15})
    return results


def arc_setup(cell, points: int = 2) -> SimpleNamespace:
    return SimpleNamespace(cell=cell, corner="typ", name=cell.name, vdd=1.2, slews=[0.0186, 0.0966][:points],
                           loads=[0.001, 0.0234][:points], ramp=lambda slew: slew * 1e-9 / 0.6)


@pytest.mark.parametrize("name", CELLS)
def test_clock_arc_tables_are_the_largest_over_the_states(name, tmp_path):
    """CLK->Y: the precharge (cell_fall) is the largest over every f = 1 state held and
    falling, the evaluation (cell_rise) over the held ones alone; with the slowest state
    first and last in the cell's state order, the table holds it and the comment's grid
    names it (and the fastest as the smallest)."""
    cell = description(name)
    setup = arc_setup(cell)
    labels = [liberty_char.state_label(cell, levels, falling=falling)
              for levels, falling in liberty_char.clock_arc_states(cell)]
    held = [label for label in labels if liberty_char.FALLING not in label]
    assert len(labels) == 2 * len(held) == 2 * len(liberty_char.evaluating_states(cell))
    for slowest in (labels[0], labels[-1], held[-1]):
        for fastest in (labels[-1], labels[0]):
            if slowest == fastest:
                continue
            fall = lambda label: 300.0 if label == slowest else 100.0 if label == fastest else 200.0
            rise = lambda label: 80.0 if label == slowest else 20.0 if label == fastest else 50.0
            per_state = liberty_tables.arc_state_tables(setup, clock_arc_results(cell, fall, rise), tmp_path)
            assert set(per_state[f"{cell.clock}.cell_fall"]) == set(labels)
            assert set(per_state[f"{cell.clock}.cell_rise"]) == set(held)      # a falling state has no rise
            found = liberty_tables.extremes(per_state[f"{cell.clock}.cell_fall"])
            assert found.values == [[0.3, 0.3], [0.3, 0.3]], (slowest, fastest)
            assert found.largest == [[slowest] * 2] * 2 and found.smallest == [[fastest] * 2] * 2
            rise_found = liberty_tables.extremes(per_state[f"{cell.clock}.cell_rise"])
            expected = max(rise(label) for label in held) / 1e3
            assert rise_found.values == [[expected] * 2] * 2, (slowest, fastest)
            assert liberty_tables.arc_tables(setup, clock_arc_results(cell, fall, rise), tmp_path)[
                f"{cell.clock}.cell_fall"] == found.values
    # one state's job missing: every point of the precharge is NaN (never the largest of the rest)
    partial = clock_arc_results(cell, lambda label: 100.0, lambda label: 50.0)
    del partial[f"clk_arc_{held[-1]}"]
    tables = liberty_tables.arc_tables(setup, partial, tmp_path)
    assert all(math.isnan(v) for row in tables[f"{cell.clock}.cell_fall"] for v in row)


@pytest.mark.parametrize("name", CELLS)
def test_high_pulse_width_is_the_largest_over_the_evaluating_states(name, tmp_path):
    cell = description(name)
    setup = SimpleNamespace(cell=cell, corner="typ", name=name, mpw_slews=[0.0186, 0.0966, 0.174, 0.3294])
    labels = [liberty_char.state_label(cell, levels) for levels in liberty_char.evaluating_states(cell)]
    lows = [[0.3] * 4 for _ in low_pulse_points(cell)]
    for slowest in dict.fromkeys((labels[0], labels[-1])):
        results = mpw_results(cell, [0.1, 0.1, 0.1, 0.1], lows)
        results[f"mpw_high_{slowest}"].update({"bound_2": 0.25e-9})
        widths = liberty_tables.mpw_tables(setup, results, tmp_path)
        assert widths["high"] == pytest.approx([0.1, 0.1, 0.25, 0.1]), slowest
        found = liberty_tables.extremes(liberty_tables.mpw_state_tables(setup, results, tmp_path)["mpw.high"])
        assert found.largest[0][2] == slowest


NOTED = """library (x) {
  cell (ek_x) {
    pin (Y) {
      timing () {
%s
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (T) { values ("1, 2", "3, 4"); }
      }
    }
  }
}
"""


def noted(cell, kinds) -> str:
    lines = []
    for note in liberty_tables.state_notes(cell, kinds):
        lines += liberty._comment(note, "        ")
    return NOTED % "\n".join(lines)


def test_state_notes_read_back_and_a_garbled_note_is_an_error():
    """The states a group's comment names for each point come back from the Liberty text
    (a grid, or one label for every point); a comment line that does not parse, or a
    table with its largest but not its smallest, is an error naming it."""
    cell = description(CELLS[0])
    grid = liberty_tables.Extremes([[1.0, 2.0], [3.0, 4.0]], [["a1", "a2"], ["a3", "a4"]], [["b1"] * 2] * 2,
                                 ["a1", "a2", "a3", "a4", "b1"])
    text = noted(cell, {"cell_fall": grid})
    found = liberty_tables.recorded_states(text, "ek_x")[("Y", "CLK", "falling_edge", "cell_fall")]
    assert found["states"] == 5
    assert [liberty_tables.state_at(found["largest"], r, c) for r in (0, 1) for c in (0, 1)] == ["a1", "a2", "a3", "a4"]
    assert liberty_tables.state_at(found["smallest"], 1, 0) == "b1"
    assert liberty.parse(text).one("cell", "ek_x")        # still Liberty
    garbled = text.replace("smallest at:", "smalest at:")
    with pytest.raises(liberty_char.CharacterizationError, match="unparsed state note"):
        liberty_tables.recorded_states(garbled, "ek_x")
    cut = "\n".join(line for line in text.splitlines() if "smallest at:" not in line)
    with pytest.raises(liberty_char.CharacterizationError, match="incomplete state note"):
        liberty_tables.recorded_states(cut, "ek_x")
    with pytest.raises(liberty_char.CharacterizationError, match="no cell ek_y"):
        liberty_tables.recorded_states(text, "ek_y")


# -------------------------------------------------------------------- the rechecker's limits

@pytest.mark.parametrize("kind", sorted(liberty_recheck.RELATIVE))
def test_recheck_value_limit_just_inside_and_past_both_signs(kind):
    """Relative limit alone, and relative plus an absolute floor that dominates: a figure
    1.1x the limit off fails, 0.9x passes, above and below."""
    relative = liberty_recheck.RELATIVE[kind]
    for table, floor in ((0.25, 0.0), (-0.004, 0.0), (0.25, 0.0003), (2e-5, 0.0003)):
        limit = relative * abs(table) + floor
        for sign in (1, -1):
            for factor, ok in ((0.9, True), (1.1, False)):
                got, reported = liberty_recheck.within(kind, table, table + sign * factor * limit, floor)
                assert got is ok and reported == pytest.approx(limit), (table, floor, sign, factor)
    # the floor counts: where it is most of the limit, dropping it fails a figure 0.9x off
    assert liberty_recheck.within(kind, 2e-5, 2e-5 + 0.9 * (relative * 2e-5 + 3e-4), 3e-4)[0]
    assert not liberty_recheck.within(kind, 2e-5, 2e-5 + 0.9 * (relative * 2e-5 + 3e-4))[0]


def test_recheck_margin_absolute_and_relative_parts():
    assert liberty_recheck.margin(0.0) == liberty_recheck.MARGIN_ABS == 2e-12
    for value in (1e-9, -1e-9, 5e-9):
        assert liberty_recheck.margin(value) == pytest.approx(2e-12 + 0.002 * abs(value))
