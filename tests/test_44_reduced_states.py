"""States from the gate's structure (liberty_char.structure_states), proven on the OR8.

The characterizer simulates, for a group of interchangeable data pins (the description's
`interchangeable`: an OR's parallel inputs, an AND's series ones), each count of the
group's pins at 1 at its first and last positions, each pin alone, and SAMPLE_STATES other
states drawn with a fixed seed; a cell without such a group keeps every state.

- The rule's sets, on the descriptions alone: the OR8's holds exactly those states, the
  AND2's is every state, a cell without a group every state; the draw is the same on
  every call; a group on which the function is not symmetric, a group of one pin or two
  groups sharing a pin are refused when the description is made.
- The rule against the exhaustive run: every table of the committed Liberty of the OR8
  (the reduced run) at every corner equals the tables of the last run over every state
  of the same netlist (tests/cases/exhaustive_states/ek_dor8_r4_1.json, written by
  tests/exhaustive_fixture.py from lib/ at commit 35ef7c5, with its netlist sum) within the
  larger of one unit of the last printed digit and 0.1%; so do the pin capacitances and
  their ranges, the leakage of every state simulated and cell_leakage_power. The low pulse
  width is held only to be at least the exhaustive one (its states grew: the evaluation
  before it is varied now). A point 0.2% off at one corner fails that corner alone (0.09%
  passes), the low pulse one printed digit under fails (at it passes); the fixture missing,
  not JSON, without a corner or a kind of figure, without a table, or of another netlist
  fails with its cause.
- A planted case: the CLK->Y job of every state of the rule's set rerun at typ at the
  first point ([0][0], held and falling); the largest over them equals the committed
  tables there, and the state the exhaustive run names largest there equals the fixture
  (a fixed sample of the exhaustive run, run again: its figures stand by that sample and
  its netlist sum); the same largest with the state the Liberty names largest left out (in
  the table where that changes the value most) is apart from the exhaustive value, and
  the comparison fails there alone.
- Costs from the descriptions: a 16-input OR described (not drawn) has at most twice the
  OR8's jobs per corner; the same OR described without its group (every state) has more
  than that, and the count check fails on it.
- leakage_mean on made-up numbers: a state not simulated takes its class's mean.
"""
from __future__ import annotations

import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import pytest

from conftest import BUILD
from conftest import jobs as nproc
from elkeep import tech
from elkeep.cells import description
from elkeep.cells.description import DescriptionError, StaticReference
from elkeep.characterization import liberty_char, liberty_tables
from elkeep.views import liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from exhaustive_fixture import cell_figures  # noqa: E402

OR8 = "ek_dor8_r4_1"
FIXTURE = ROOT / "tests" / "cases" / "exhaustive_states" / f"{OR8}.json"
LOW_PULSE = "CLK/CLK/min_pulse_width/fall_constraint"
CORNERS = sorted(tech.CORNERS)
WORK = BUILD / "tests" / "test_44_reduced_states"


FIXTURE_KEYS = {"tables", "largest", "capacitance", "leakage", "cell_leakage_power", "netlist_sha256"}


def fixture(path: Path = FIXTURE) -> dict:
    """The exhaustive run's figures; ValueError naming the cause for a file that is
    missing, not JSON, or without every corner and every kind of figure."""
    if not path.is_file():
        raise ValueError(f"{path} is missing (tests/exhaustive_fixture.py writes it)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or set(corners) != set(CORNERS):
        raise ValueError(f"{path}: corners {sorted(corners) if isinstance(corners, dict) else corners}, "
                         f"not {CORNERS}")
    for corner, entry in corners.items():
        missing = FIXTURE_KEYS - set(entry)
        if missing:
            raise ValueError(f"{path}: corner {corner} has no {sorted(missing)}")
    return data


def fixture_problems(text: str, exhaustive: dict) -> list[str]:
    """Why the OR8 of a Liberty text is not the exhaustive run's (one corner): a netlist
    sum other than the fixture's (the comparison would be of two netlists), then
    differences()."""
    recorded = liberty_char.recorded_provenance(text, OR8)["netlist"]
    if recorded != exhaustive["netlist_sha256"]:
        return [f"netlist sha256 {recorded}, the exhaustive run's {exhaustive['netlist_sha256']}"]
    return differences(exhaustive, cell_figures(text, OR8))


def committed(corner: str) -> str:
    return (ROOT / "lib" / f"{liberty_char.library_name(corner)}.lib").read_text()


# -------------------------------------------------------------------- the rule's sets

def labels(cell, states) -> set[str]:
    return {liberty_char.state_label(cell, state) for state in states}


def test_the_or8_set_is_each_count_at_both_ends_each_pin_alone_and_the_draw():
    cell = description(OR8)
    (group,) = cell.interchangeable
    pins = cell.data_pins
    assert group == pins
    ends = set()
    for count in range(len(pins) + 1):
        ends.add("1" * count + "0" * (len(pins) - count))
        ends.add("0" * (len(pins) - count) + "1" * count)
    ends |= {"".join("1" if n == m else "0" for n in range(len(pins))) for m in range(len(pins))}
    found = labels(cell, liberty_char.structure_states(cell, pins))
    drawn = found - ends
    assert ends <= found and len(drawn) == liberty_char.SAMPLE_STATES, sorted(drawn)
    assert found == labels(cell, liberty_char.structure_states(cell, pins))      # the same draw again
    # the f = 1 states are the set less the all-0 state, plus nothing (A alone is in it)
    assert labels(cell, liberty_char.evaluating_states(cell)) == found - {"0" * len(pins)}
    assert labels(cell, liberty_char.quiet_states(cell)) == {"0" * len(pins)}
    # the low pulse starts after one evaluation per count, at the first positions
    assert labels(cell, liberty_char.low_pulse_states(cell)) == {"1" * k + "0" * (len(pins) - k)
                                                                for k in range(1, len(pins) + 1)}


def test_a_cell_without_a_group_and_the_and2_keep_every_state():
    cell = description(OR8)
    loose = dataclasses.replace(cell, interchangeable=())
    every = labels(cell, liberty_char.all_states(cell.data_pins))
    assert labels(loose, liberty_char.structure_states(loose, cell.data_pins)) == every
    and2 = description("ek_dand2_r4_1")
    assert liberty_char.structure_states(and2, and2.inputs) == liberty_char.all_states(and2.inputs)


@pytest.mark.parametrize("groups,cause", [
    ((("A", "B", "C", "D", "E", "F", "G", "H"),), "is not symmetric"),
    ((("A",),), "at least two"),
    ((("A", "B"), ("B", "C")), "disjoint"),
])
def test_a_group_the_function_does_not_treat_alike_is_refused(groups, cause):
    cell = description(OR8)
    function, evaluation = cell.function, cell.evaluation_state
    if cause == "is not symmetric":
        function, evaluation = "A&B|C|D|E|F|G|H", (0, 0, 1, 0, 0, 0, 0, 0)
    with pytest.raises(DescriptionError, match=cause):
        dataclasses.replace(cell, function=function, evaluation_state=evaluation, interchangeable=groups)
    # the same function over the pins it does treat alike passes
    if cause == "is not symmetric":
        dataclasses.replace(cell, function=function, evaluation_state=evaluation,
                            interchangeable=(("A", "B"), ("C", "D", "E", "F", "G", "H")))


# -------------------------------------------------------------------- the rule against every state

def apart(exhaustive: float, reduced: float) -> bool:
    """More than one unit of the last printed digit (4 significant digits) and 0.1% apart."""
    if exhaustive == reduced:
        return False
    unit = 10 ** (math.floor(math.log10(abs(exhaustive))) - (liberty_tables.SIGNIFICANT_DIGITS - 1)) if exhaustive else 0
    return abs(reduced - exhaustive) > max(unit, 1e-3 * abs(exhaustive)) * (1 + 1e-9)


def differences(exhaustive: dict, reduced: dict) -> list[str]:
    """Where the reduced figures of a corner (cell_figures) are apart from the exhaustive
    ones; the low pulse width only where it is under them."""
    out = []
    if set(exhaustive["tables"]) != set(reduced["tables"]):
        out.append(f"tables {sorted(set(exhaustive['tables']) ^ set(reduced['tables']))}")
    for key in sorted(set(exhaustive["tables"]) & set(reduced["tables"])):
        for row, (old_row, new_row) in enumerate(zip(exhaustive["tables"][key], reduced["tables"][key], strict=True)):
            for column, (old, new) in enumerate(zip(old_row, new_row, strict=True)):
                if key == LOW_PULSE:
                    if new < old:
                        out.append(f"{key}[{row}][{column}]: {new} under the exhaustive {old}")
                elif apart(old, new):
                    out.append(f"{key}[{row}][{column}]: {new}, every state {old}")
    for pin, caps in exhaustive["capacitance"].items():
        for key, old in caps.items():
            new = reduced["capacitance"][pin][key]
            for a, b in zip(old if isinstance(old, list) else [old], new if isinstance(new, list) else [new]):
                if apart(a, b):
                    out.append(f"{pin} {key}: {new}, every state {old}")
    for when, value in reduced["leakage"].items():
        if when not in exhaustive["leakage"] or apart(exhaustive["leakage"][when], value):
            out.append(f"leakage when {when}: {value}, every state {exhaustive['leakage'].get(when)}")
    if apart(exhaustive["cell_leakage_power"], reduced["cell_leakage_power"]):
        out.append(f"cell_leakage_power {reduced['cell_leakage_power']}, every state {exhaustive['cell_leakage_power']}")
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_every_table_of_the_reduced_run_equals_the_exhaustive_one(corner):
    problems = fixture_problems(committed(corner), fixture()["corners"][corner])
    assert problems == [], "\n".join(problems)


@pytest.mark.parametrize("damaged", CORNERS)
def test_a_point_moved_at_one_corner_fails_there_alone(damaged):
    """The committed figures with one CLK->Y point 0.2% over the exhaustive value at one
    corner (0.09% passes): that corner alone fails, naming the point; the low pulse,
    judged one way only, fails one printed digit under the exhaustive value and passes at it."""
    data = fixture()
    key = "Y/CLK/falling_edge/cell_fall"
    for corner in CORNERS:
        exhaustive = data["corners"][corner]
        reduced = cell_figures(committed(corner), OR8)
        if corner == damaged:
            old = exhaustive["tables"][key][3][2]
            for factor, fails in ((1.002, True), (1.0009, False)):
                moved = json.loads(json.dumps(reduced))
                moved["tables"][key][3][2] = old * factor
                problems = differences(exhaustive, moved)
                assert bool(problems) == fails and (not fails or problems[0].startswith(f"{key}[3][2]:")), problems
            old = exhaustive["tables"][LOW_PULSE][0][0]
            unit = 10 ** (math.floor(math.log10(old)) - 3)
            for value, fails in ((old - unit, True), (old, False)):
                moved = json.loads(json.dumps(reduced))
                moved["tables"][LOW_PULSE][0][0] = value
                problems = differences(exhaustive, moved)
                assert bool(problems) == fails and (not fails or problems[0].startswith(f"{LOW_PULSE}[0][0]:")), problems
        else:
            assert differences(exhaustive, reduced) == [], corner


@pytest.mark.parametrize("how", ["missing", "not JSON", "a corner missing", "no leakage", "a table removed",
                                 "another netlist"])
def test_a_missing_or_garbled_fixture_fails_with_its_cause(how, tmp_path):
    data = fixture()
    path = tmp_path / "fixture.json"
    if how == "not JSON":
        path.write_text(FIXTURE.read_text()[:-200])
    elif how == "a corner missing":
        del data["corners"]["slow"]
    elif how == "no leakage":
        del data["corners"]["fast"]["leakage"]
    elif how == "a table removed":
        del data["corners"]["typ"]["tables"]["A/CLK/setup_rising/fall_constraint"]
    elif how == "another netlist":
        data["corners"]["typ"]["netlist_sha256"] = "0" * 64
    if how not in ("missing", "not JSON"):
        path.write_text(json.dumps(data))
    cause = {"missing": "is missing", "not JSON": "is not JSON", "a corner missing": "corners",
             "no leakage": "has no ['leakage']"}.get(how)
    if cause:
        with pytest.raises(ValueError, match=re.escape(cause)):
            fixture(path)
        return
    problems = fixture_problems(committed("typ"), fixture(path)["corners"]["typ"])
    expected = "tables ['A/CLK/setup_rising/fall_constraint']" if how == "a table removed" else "netlist sha256"
    assert len(problems) == 1 and problems[0].startswith(expected), problems


def test_apart_is_one_digit_or_a_tenth_of_a_percent():
    """The limit just inside and past, both signs: 0.2727 (unit 1e-4, 0.1% = 2.727e-4)."""
    assert not apart(0.2727, 0.27297) and not apart(0.2727, 0.27243)
    assert apart(0.2727, 0.27298) and apart(0.2727, 0.27242)
    assert not apart(12.5, 12.51) and apart(12.5, 12.52)        # 0.1% (0.0125) over a unit (0.01)


# -------------------------------------------------------------------- the planted case

CLOCK_TABLES = {  # liberty_tables' name -> the fixture's key
    "CLK.cell_rise": "Y/CLK/rising_edge/cell_rise", "CLK.rise_transition": "Y/CLK/rising_edge/rise_transition",
    "CLK.cell_fall": "Y/CLK/falling_edge/cell_fall", "CLK.fall_transition": "Y/CLK/falling_edge/fall_transition",
    "CLK.rise_power": "Y/CLK/internal_power/rise_power", "CLK.fall_power": "Y/CLK/internal_power/fall_power",
}


@pytest.fixture(scope="module")
def first_point(signoff) -> dict[str, dict[str, float]]:
    """{table: {state label: value at [0][0]}} of the OR8 at typ: every CLK->Y job of the
    rule's set rerun at its first point, held and falling (its own deck cut to them)."""
    tech.kit_root()  # nokit
    _, netlist = signoff(OR8)
    setup = liberty_char.load_setup(netlist, description(OR8), "typ")
    keys = {f"{liberty_char.HELD}0_0", f"{liberty_char.FALLS}0_0"}
    full = liberty_char.arc_jobs(setup, setup.cell.clock)
    jobs = [dataclasses.replace(job, points=[p for p in job.points if p.key in keys]) for job in full]
    results = liberty_char.run_all([(setup, WORK / "first_point", jobs)], nproc(), progress=False)[0]
    for job in full:
        # the points not run: NaN, as a partial regeneration leaves them
        for name in liberty_char.measured_names(liberty_char.deck_text(setup, job)):
            results[job.name].setdefault(name, math.nan)
    tables = liberty_tables.arc_state_tables(setup, results, WORK / "first_point")
    return {name: {label: liberty_tables.rounded(grid[0][0]) for label, grid in tables[name].items()}
            for name in CLOCK_TABLES}


def test_the_first_point_of_every_state_reproduces_the_committed_largest(first_point):
    """The largest over the rerun states equals the committed table at [0][0]; where the
    exhaustive run names a state of the rule's set the largest there, that state's rerun
    equals the fixture's value (a fixed sample of the exhaustive run, run again)."""
    text = committed("typ")
    reduced = cell_figures(text, OR8)["tables"]
    exhaustive = fixture()["corners"]["typ"]
    sampled = 0
    for name, values in first_point.items():
        key = CLOCK_TABLES[name]
        assert max(values.values()) == reduced[key][0][0], (name, values)
        label = liberty_tables.state_at(exhaustive["largest"][key], 0, 0)
        if label in values:
            assert values[label] == exhaustive["tables"][key][0][0], (name, label, values[label])
            sampled += 1
    assert sampled == len(first_point), sampled


def test_leaving_out_the_largest_state_fails_at_that_point_alone(first_point):
    """The rule's set less the state the Liberty names largest at [0][0], in the table
    where the next state is farthest below it: the largest of the rest is apart from the
    exhaustive value there, and the comparison fails at that point alone; the full set
    passes."""
    exhaustive = fixture()["corners"]["typ"]
    reduced = cell_figures(committed("typ"), OR8)
    named = liberty_tables.recorded_states(committed("typ"), OR8)

    def gap(name: str) -> float:
        ordered = sorted(first_point[name].values(), reverse=True)
        return (ordered[0] - ordered[1]) / ordered[0]
    name = max(first_point, key=gap)
    key = CLOCK_TABLES[name]
    where = liberty_tables.table_place(description(OR8), name)
    largest = liberty_tables.state_at(named[where]["largest"], 0, 0)
    assert first_point[name][largest] == max(first_point[name].values())
    rest = max(value for label, value in first_point[name].items() if label != largest)
    assert apart(exhaustive["tables"][key][0][0], rest), (name, largest, rest)
    planted = json.loads(json.dumps(reduced))
    planted["tables"][key][0][0] = rest
    assert differences(exhaustive, reduced) == []
    problems = differences(exhaustive, planted)
    assert len(problems) == 1 and problems[0].startswith(f"{key}[0][0]:"), problems


# -------------------------------------------------------------------- costs from the descriptions

def described_or(width: int, grouped: bool = True):
    """A footed OR of `width` inputs described from the OR8 (not drawn): its pins, function,
    group, evaluation state and a reference of as many inputs."""
    cell = description(OR8)
    pins = tuple(f"A{n}" for n in range(width))
    reference = StaticReference(f"or{width}", (), pins, "Z", pins[0], 0)
    return dataclasses.replace(cell, name=f"ek_dor{width}_described", data_pins=pins, function="|".join(pins),
                               topmost=pins, reference=reference, interchangeable=(pins,) if grouped else (),
                               evaluation_state=(1,) + (0,) * (width - 1))


def jobs_per_corner(cell) -> int:
    """The characterizer's jobs of a cell at typ, from its description (no netlist is read)."""
    tech.kit_root()  # nokit
    kit = liberty.kit_header(tech.kit_liberty("typ"))
    setup = liberty_char.Setup(cell, "typ", tech.CORNERS["typ"]["vdd"], "", "described", kit)
    return len(liberty_char.all_jobs(setup))


def twice_problems(wide: str, jobs: int, narrow: str, base: int) -> list[str]:
    return [] if jobs <= 2 * base else [f"{wide}: {jobs} jobs per corner, over twice {narrow}'s {base}"]


def budget_problems(wide, narrow) -> list[str]:
    return twice_problems(wide.name, jobs_per_corner(wide), narrow.name, jobs_per_corner(narrow))


def test_twice_is_the_limit():
    assert twice_problems("w", 218, "n", 109) == [] and twice_problems("w", 219, "n", 109) != []


def test_a_16_input_or_costs_at_most_twice_the_or8():
    or8 = description(OR8)
    assert budget_problems(described_or(16), or8) == []
    print(f"\njobs per corner: {OR8} {jobs_per_corner(or8)}, a 16-input OR {jobs_per_corner(described_or(16))}")


def test_the_same_or_without_its_group_fails_the_count():
    problems = budget_problems(described_or(10, grouped=False), description(OR8))
    assert len(problems) == 1 and "over twice" in problems[0], problems


# -------------------------------------------------------------------- leakage over classes

def test_leakage_mean_gives_an_unsimulated_state_its_class_mean():
    """The OR8's leakage states with made-up values: each state's value its count of 1s
    among the data pins, plus 100 when CLK is 1; every state of a class alike, so the mean
    over every state is the binomial mean (4 + 50). Then the two-inputs-at-1 class with
    CLK at 0 (28 states, a few simulated) made unequal, its first simulated state low and
    its last high, in both orders: each of its 28 states takes the mean of the simulated
    ones."""
    cell = description(OR8)
    states = liberty_char.leakage_states(cell)
    value = lambda s: sum(s[p] for p in cell.data_pins) + 100 * s[cell.clock]
    values = [float(value(s)) for s in states]
    assert liberty_tables.leakage_mean(cell, values) == pytest.approx(54.0)
    pair = [n for n, s in enumerate(states) if sum(s[p] for p in cell.data_pins) == 2 and not s[cell.clock]]
    assert 2 <= len(pair) < math.comb(8, 2)
    for low_first in (True, False):
        moved = list(values)
        moved[pair[0]], moved[pair[-1]] = (0.0, 10.0) if low_first else (10.0, 0.0)
        class_mean = sum(moved[n] for n in pair) / len(pair)
        expected = 54.0 + math.comb(8, 2) * (class_mean - 2.0) / 2 ** len(cell.inputs)
        assert class_mean != 2.0
        assert liberty_tables.leakage_mean(cell, moved) == pytest.approx(expected, rel=1e-12)
    # a value missing (the list one short) or one too many: no mean
    for garbled in (values[:-1], values + [0.0]):
        with pytest.raises(ValueError):
            liberty_tables.leakage_mean(cell, garbled)
