"""Functional check: ngspice on each cell's netlist against its Verilog model (Icarus), one
vector file. Drawn cells (conftest.CELLS) run on the extracted netlist against the
committed verilog/elkeep.v at every corner (typ, slow, fast); pending cells on their hand
schematic against a model from a test Liberty. Damaged netlists are caught: inputs
swapped (cells whose pins sit at different stack depths; at every corner), and at typ an
inner node cut, the foot's gate swapped with an input, an input's only contact removed
(its gate floating, or tied off). A cell's checks run in two groups, each on the first
use by one of that cell's tests (functional.check_many: their ngspice runs share the
cores, jobs() at a time, and their seconds land in that cell's tests): the clean netlists
(extracted at every corner, hand schematic at typ) and the damaged ones.

The verdict (functional.corner_result) on made-up ngspice measurements, no simulation:
one corner failing while the others pass, for each corner and each term (a 1 under 90%
of that corner's VDD, a 0 over 10%, a late arrival not measured, an arrival order
swapped); each level one microvolt inside its limit passing, at it and one microvolt past
failing, at each corner; a sample removed or a measurement NaN raising with its name; an
x failing where the model is x too. Bad input (files, corners, vectors) names its cause."""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

import damage
import liberty_fixture
from conftest import BUILD, CELLS, jobs
from elkeep import tech
from elkeep.cells.description import Domino
from elkeep.characterization import functional, keeper, ngspice
from elkeep.views import verilog
from pending_cells import CASE_IDS, CASES, HAND, any_cell

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "verilog" / "elkeep.v"


# ---------------------------------------------------------------- netlist damage

def _devices(text: str) -> list[list[str]]:
    """MOS subcircuit calls as [name, drain, gate, source, bulk, model, ...]."""
    return [line.split() for line in text.splitlines()
            if line[:1] in "Xx" and re.search(r"\bsg13_lv_[np]mos\b", line)]


def _rewrite(text: str, change) -> str:
    """The netlist (CDL M lines as X calls) with change(words) applied to every NMOS call;
    change returns the new words or None (unchanged)."""
    return damage.rewrite_mos(ngspice.subckt_from_cdl(text), change, "sg13_lv_nmos")


def swap_gates(text: str, first: str, second: str) -> str:
    """The NMOS gates of `first` and `second` exchanged (pin labels swapped in the layout)."""
    def change(words: list[str]) -> list[str] | None:
        if words[2] in (first, second):
            words[2] = second if words[2] == first else first
            return words
        return None
    return _rewrite(text, change)


def cut_inner_node(text: str, cell: Domino) -> tuple[str, list[str]]:
    """The channel nodes of the topmost input's NMOS away from the dynamic node (one per
    parallel stack) split off from the rest of the evaluation network on that input's
    devices: the input no longer reaches the foot."""
    pin = cell.topmost[0]
    dyn = keeper.dynamic_node(text, cell.output)
    nmos = [d for d in _devices(ngspice.subckt_from_cdl(text)) if d[5] == "sg13_lv_nmos" and d[2] == pin]
    inner = sorted({net for d in nmos for net in (d[1], d[3]) if net != dyn})
    assert nmos and inner, (pin, dyn, nmos)

    def change(words: list[str]) -> list[str] | None:
        if words[2] != pin:
            return None
        return [f"{word}_cut" if word in inner and position in (1, 3) else word
                for position, word in enumerate(words)]
    return _rewrite(text, change), inner


def open_input(text: str, pin: str, tie: str | None) -> str:
    """The only contact of `pin` removed: its NMOS gates on a net of their own (floating)
    or, if `tie` is given, on that net (tied off)."""
    def change(words: list[str]) -> list[str] | None:
        if words[2] != pin:
            return None
        words[2] = tie or f"{pin}_open"
        return words
    return _rewrite(text, change)


# ---------------------------------------------------------------- cases

@pytest.fixture(scope="module")
def pending_model(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """The pending cells' Verilog, from a test Liberty (tests/liberty_fixture.py)."""
    from pending_cells import pending
    cells = list(pending().values())
    folder = tmp_path_factory.mktemp("pending_model")
    if not cells:
        return MODEL
    lib = liberty_fixture.write(cells, folder / "pending.lib")
    return verilog.write_verilog([lib], folder / "pending.v", cells={cell.name: cell for cell in cells})


@pytest.fixture(params=CASES, ids=CASE_IDS)
def case(request: pytest.FixtureRequest, signoff, pending_model: Path):
    """(description, netlist, model): a drawn cell's extracted netlist and the committed
    model; a pending cell's hand schematic and the test Liberty's model."""
    name, source = request.param
    cell = any_cell(name)
    if source == HAND:
        return cell, cell.schematic, pending_model
    return cell, signoff(name)[1], MODEL


GROUPS = BUILD / "tests" / "test_52_functional"


@dataclass
class Checked:
    """One check of a group: its run folder, the netlist text it checked if damaged, what
    the damage touched, and its result (or the FunctionalError that stopped it)."""
    folder: Path
    text: str | None
    touched: list[str]
    outcome: functional.FunctionalResult | functional.FunctionalError

    @property
    def result(self) -> functional.FunctionalResult:
        if isinstance(self.outcome, functional.FunctionalError):
            raise self.outcome
        return self.outcome


def _group(name: str, group: str, signoff, pending_model: Path) -> dict[str, Checked]:
    """A cell's checks of one group, run together (functional.check_many, jobs() runs at a
    time). 'clean': a drawn cell's extracted netlist at every corner against the committed
    model and every cell's hand schematic at typ (against the committed model, or a pending
    cell's against the test Liberty's); 'damage': on the case's netlist (test `case`), at
    typ an inner node cut, the foot swapped with the topmost input, the last data pin's
    contact removed (floating, tied off), and at every corner, for a cell whose pins sit at
    different stack depths, a topmost and a deeper input swapped."""
    cell = any_cell(name)
    drawn = name in CELLS
    folder = GROUPS / f"{name}-{group}"
    shutil.rmtree(folder, ignore_errors=True)
    jobs_: dict[str, tuple[Path, str | None, list[str], tuple[str, ...], Path]] = {}
    if group == "clean":
        if drawn:
            jobs_["extracted"] = (signoff(name)[1], None, [], tuple(tech.CORNERS), MODEL)
        jobs_["hand"] = (cell.schematic, None, [], ("typ",), MODEL if drawn else pending_model)
    else:
        netlist, model = (signoff(name)[1], MODEL) if drawn else (cell.schematic, pending_model)
        text = netlist.read_text()
        pin = cell.data_pins[-1]
        cut, nodes = cut_inner_node(text, cell)
        jobs_["cut"] = (netlist, cut, nodes, ("typ",), model)
        jobs_["foot"] = (netlist, swap_gates(text, cell.clock, cell.topmost[0]), [], ("typ",), model)
        jobs_["floats"] = (netlist, open_input(text, pin, None), [], ("typ",), model)
        jobs_["tied off"] = (netlist, open_input(text, pin, cell.supplies[1]), [], ("typ",), model)
        if set(cell.topmost) != set(cell.data_pins):
            deeper = next(p for p in cell.data_pins if p not in cell.topmost)
            jobs_["swapped"] = (netlist, swap_gates(text, cell.topmost[0], deeper), [], tuple(tech.CORNERS), model)
    requests = []
    for key, (netlist, text, _, corners, model) in jobs_.items():
        where = folder / re.sub(r"\W", "_", key)
        where.mkdir(parents=True)
        if text is not None:
            netlist = where / "damaged.spice"
            netlist.write_text(text)
            where = where / "check"
        requests.append(functional.Request(netlist, model, where, cell, corners))
    outcomes = functional.check_many(requests, jobs())
    return {key: Checked(Path(request.run_dir), text, touched, outcome)
            for (key, (_, text, touched, _, _)), request, outcome in zip(jobs_.items(), requests, outcomes)}


@pytest.fixture(scope="module")
def checks(signoff, pending_model: Path):
    """checks(name, group) -> {check: Checked}: the group run on its first use (_group)."""
    done: dict[tuple[str, str], dict[str, Checked]] = {}

    def get(name: str, group: str) -> dict[str, Checked]:
        if (name, group) not in done:
            done[(name, group)] = _group(name, group, signoff, pending_model)
        return done[(name, group)]
    return get


# ---------------------------------------------------------------- vectors

@pytest.mark.parametrize("name", [name for name, _ in CASES])
def test_vectors_cover_the_cell(name: str) -> None:
    cell = any_cell(name)
    vectors = functional.vector_sequence(cell)
    plain = [v.levels for v in vectors if v.late == "-"]
    pins = len(cell.data_pins)
    if pins <= functional.EXHAUSTIVE_MAX_PINS:
        combos = {tuple((n >> (pins - 1 - i)) & 1 for i in range(pins)) for n in range(2 ** pins)}
        pairs = {(plain[i], plain[i + 1]) for i in range(len(plain) - 1)}
        assert pairs >= {(a, b) for a in combos for b in combos}
    else:
        assert (0,) * pins in plain and (1,) * pins in plain
        assert all(tuple(int(i == j) for j in range(pins)) in plain for i in range(pins))
        assert len(plain) == 2 + pins + functional.RANDOM_VECTORS
        assert vectors == functional.vector_sequence(cell)      # fixed seed
        assert str(functional.RANDOM_SEED) in functional.vector_note(cell)
    late = [v for v in vectors if v.late != "-"]
    assert [v.late for v in late] == list(cell.data_pins)
    for vector in late:       # Y follows the late pin: f = 0 without it, 1 with it
        levels = vector.evaluate_levels(cell)
        assert cell.logic(levels) == 1 and cell.logic(levels | {vector.late: 0}) == 0


def test_de_bruijn_walk_covers_every_pair() -> None:
    for k in (2, 4, 8):
        walk = functional.de_bruijn_pairs(k)
        assert len(walk) == k * k + 1
        assert {(walk[i], walk[i + 1]) for i in range(k * k)} == {(a, b) for a in range(k) for b in range(k)}


# ---------------------------------------------------------------- the check passes

@pytest.mark.parametrize("name", CELLS)
def test_extracted_netlist_matches_the_model(name: str, checks) -> None:
    """Drawn cells: the extracted netlist against verilog/elkeep.v at every corner."""
    cell = any_cell(name)
    checked = checks(name, "clean")["extracted"]
    result, run_dir = checked.result, checked.folder
    assert result.passed, result.mismatches
    assert [corner.corner for corner in result.corners] == list(tech.CORNERS)
    for corner in result.corners:
        assert set(corner.late_delays_ns) == set(cell.data_pins)
        for faster, slower in result.ordered_pairs:
            assert corner.late_delays_ns[faster] < corner.late_delays_ns[slower], corner
    # Icarus reads the vector file the ngspice deck was built from
    assert str((run_dir / "vectors.txt").resolve()) in (run_dir / "icarus" / "functional_tb.v").read_text()


@pytest.mark.parametrize("name", [name for name, _ in CASES])
def test_hand_schematic_matches_the_model(name: str, checks) -> None:
    """Every cell's hand schematic at typ (a pending cell's only netlist), against the
    committed model (drawn cells) or the test Liberty's (pending ones)."""
    result = checks(name, "clean")["hand"].result
    assert [corner.corner for corner in result.corners] == ["typ"]
    assert result.passed, result.mismatches


# ---------------------------------------------------------------- damage

ASYMMETRIC = [(name, source) for name, source in CASES
              if set(any_cell(name).topmost) != set(any_cell(name).data_pins)]


@pytest.mark.parametrize("asymmetric", ASYMMETRIC, ids=[f"{n}-{s}" for n, s in ASYMMETRIC])
def test_damage_inputs_swapped_is_caught(asymmetric, checks) -> None:
    """A topmost input and a deeper one exchanged: same logic, the arrival order flips."""
    name, _ = asymmetric
    result = checks(name, "damage")["swapped"].result
    assert [corner.corner for corner in result.corners] == list(tech.CORNERS)
    for corner in result.corners:
        assert any(m.startswith("arrival order:") for m in corner.mismatches), corner


def test_damage_inner_node_cut_is_caught(case, checks) -> None:
    cell, _, _ = case
    checked = checks(cell.name, "damage")["cut"]
    text, nodes, result = checked.text, checked.touched, checked.result
    assert nodes and all(f"{node}_cut" in text for node in nodes)
    assert any("evaluate" in m and "netlist Y=0" in m and "model Y=1" in m for m in result.mismatches), \
        result.mismatches


def test_damage_foot_swapped_with_an_input_is_caught(case, checks) -> None:
    """The foot's gate and the topmost input's gates exchanged."""
    cell, _, _ = case
    pin = cell.topmost[0]
    result = checks(cell.name, "damage")["foot"].result
    assert f"netlist: stack: topmost input {pin}'s NMOS" in "\n".join(result.mismatches), result.mismatches
    assert any(m.startswith(f"netlist: stack: {cell.clock} NMOS") for m in result.mismatches), result.mismatches


@pytest.mark.parametrize("tie", ["floats", "tied off"])
def test_damage_input_contact_removed_is_caught(case, tie: str, checks) -> None:
    """The last data pin's gates lose their contact: floating, or tied to VSS."""
    cell, _, _ = case
    pin = cell.data_pins[-1]
    result = checks(cell.name, "damage")[tie].result
    assert any("evaluate" in m and "model Y=1" in m and "netlist Y=1" not in m for m in result.mismatches), \
        result.mismatches
    assert any(m.endswith(f"after the late {pin}") for m in result.mismatches), result.mismatches
    assert f"netlist: stack: no NMOS gate on {pin}" in result.mismatches


def test_check_many_keeps_each_request_apart(monkeypatch, run_dir: Path) -> None:
    """Several requests in one pool (ngspice planted: each run answers the model's levels,
    95% and 5% of VDD, and its late-arrival delays): one whose run fails and one whose
    netlist is missing give their FunctionalError in their places, the others their
    results, each with its own corners, in the requests' order; check() of a failing
    request raises."""
    name = NAMES[0]
    cell = any_cell(name)
    model = MODEL if name in CELLS else liberty_fixture_model(run_dir)
    asked: list[tuple[str, str]] = []

    def planted(prepared, corner: str) -> dict[str, float]:
        asked.append((prepared.request.run_dir.name, corner))
        if prepared.request.run_dir.name == "broken":
            raise functional.FunctionalError(f"planted: ngspice failed at {corner}")
        vdd = tech.CORNERS[corner]["vdd"]
        out = {f"y_{cycle}_{phase}": (0.95 if level == "1" else 0.05) * vdd
               for (cycle, phase), level in prepared.model_run.samples.items()}
        out.update({f"late_{cycle}": prepared.model_late[vector.late] * 1e-9
                    for cycle, vector in enumerate(prepared.vectors) if vector.late != "-"})
        return out

    monkeypatch.setattr(functional, "_simulate", planted)
    requests = [functional.Request(cell.schematic, model, run_dir / "first", cell, ("typ", "slow")),
                functional.Request(cell.schematic, model, run_dir / "broken", cell, ("typ",)),
                functional.Request(run_dir / "none.spice", model, run_dir / "missing", cell),
                functional.Request(cell.schematic, model, run_dir / "last", cell, ("fast",))]
    first, broken, missing, last = functional.check_many(requests, jobs=2)
    assert isinstance(first, functional.FunctionalResult) and first.passed
    assert [c.corner for c in first.corners] == ["typ", "slow"]
    assert isinstance(broken, functional.FunctionalError) and "planted: ngspice failed at typ" in str(broken)
    assert isinstance(missing, functional.FunctionalError) and "does not exist" in str(missing)
    assert isinstance(last, functional.FunctionalResult) and last.passed and [c.corner for c in last.corners] == ["fast"]
    assert sorted(asked) == sorted([("first", "typ"), ("first", "slow"), ("broken", "typ"), ("last", "fast")])
    with pytest.raises(functional.FunctionalError, match="planted"):
        functional.check(cell.schematic, model, run_dir / "broken", cell, ("typ",))


def liberty_fixture_model(run_dir: Path) -> Path:
    """The pending cells' model (a pending cell is not in the committed Verilog)."""
    from pending_cells import pending
    cells = list(pending().values())
    lib = liberty_fixture.write(cells, run_dir / "pending.lib")
    return verilog.write_verilog([lib], run_dir / "pending.v", cells={c.name: c for c in cells})


# ---------------------------------------------------------------- the verdict on made-up measurements

STEP_V = 1e-6      # one microvolt: ngspice prints a measurement to 7 digits, 1 uV near 1 V
NAMES = [name for name, _ in CASES]


def verdict_inputs(cell: Domino) -> tuple[list[functional.Vector], dict, dict, list]:
    """The cell's vectors, model samples from its logic (precharge 0, evaluate f) and
    made-up model late-arrival delays 10 ps apart in pin order, with their ordered pairs."""
    vectors = functional.vector_sequence(cell)
    samples = {}
    for cycle, vector in enumerate(vectors):
        samples[(cycle, "p")] = "0"
        samples[(cycle, "e")] = str(cell.logic(vector.evaluate_levels(cell)))
    model_late = {pin: 0.050 + 0.010 * number for number, pin in enumerate(cell.data_pins)}
    return vectors, samples, model_late, functional.ordered_pairs(cell, model_late)


def measured_levels(corner: str, vectors: list[functional.Vector], samples: dict,
                    model_late: dict) -> dict[str, float]:
    """ngspice's measurements as the model wants them: 1 at 95% of the corner's VDD, 0 at
    5%, each late arrival the model's delay (seconds)."""
    vdd = tech.CORNERS[corner]["vdd"]
    out = {f"y_{cycle}_{phase}": (0.95 if level == "1" else 0.05) * vdd for (cycle, phase), level in samples.items()}
    out.update({f"late_{cycle}": model_late[vector.late] * 1e-9
                for cycle, vector in enumerate(vectors) if vector.late != "-"})
    return out


def verdict(cell: Domino, measured: dict[str, dict[str, float]]) -> functional.FunctionalResult:
    vectors, samples, model_late, pairs = verdict_inputs(cell)
    corners = [functional.corner_result(corner, vectors, values, samples, model_late, pairs)
               for corner, values in measured.items()]
    return functional.FunctionalResult(cell.name, len(vectors), corners, model_late, pairs)


def every_corner(cell: Domino) -> dict[str, dict[str, float]]:
    vectors, samples, model_late, _ = verdict_inputs(cell)
    return {corner: measured_levels(corner, vectors, samples, model_late) for corner in tech.CORNERS}


def first_cycle(cell: Domino, phase: str, level: str, late: bool = False) -> int:
    vectors, samples, _, _ = verdict_inputs(cell)
    return next(cycle for cycle, vector in enumerate(vectors)
                if samples[(cycle, phase)] == level and (vector.late != "-") == late)


@pytest.mark.parametrize("name", NAMES)
def test_verdict_passes_at_every_corner(name: str) -> None:
    cell = any_cell(name)
    result = verdict(cell, every_corner(cell))
    assert result.passed and [c.corner for c in result.corners] == list(tech.CORNERS)
    assert functional.FunctionalResult(cell.name, 0, [], {}, []).passed is False    # no corner: no pass


@pytest.mark.parametrize("term", ["high level", "low level", "late arrival", "arrival order"])
@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("name", NAMES)
def test_verdict_one_corner_fails_the_others_pass(name: str, corner: str, term: str) -> None:
    """One term of the verdict broken at one corner alone: that corner fails, the others
    pass, the check fails. A 1 one microvolt under 90% of that corner's VDD, a 0 one
    microvolt over 10%, a late arrival's Y rise not measured, two ordered pins' delays
    exchanged."""
    cell = any_cell(name)
    measured = every_corner(cell)
    vdd = tech.CORNERS[corner]["vdd"]
    values = measured[corner]
    if term == "high level":
        values[f"y_{first_cycle(cell, 'e', '1')}_e"] = functional.HIGH_FRACTION * vdd - STEP_V
        expected = "netlist Y=x"
    elif term == "low level":
        values[f"y_{first_cycle(cell, 'p', '0')}_p"] = functional.LOW_FRACTION * vdd + STEP_V
        expected = "netlist Y=x"
    elif term == "late arrival":
        cycle = first_cycle(cell, "e", "1", late=True)
        del values[f"late_{cycle}"]
        expected = f"cycle {cycle}: Y never rose after the late"
    else:
        vectors = functional.vector_sequence(cell)
        faster, slower = verdict_inputs(cell)[3][0]
        cycles = {vector.late: cycle for cycle, vector in enumerate(vectors) if vector.late != "-"}
        values[f"late_{cycles[faster]}"], values[f"late_{cycles[slower]}"] = \
            values[f"late_{cycles[slower]}"], values[f"late_{cycles[faster]}"]
        expected = "arrival order:"
    result = verdict(cell, measured)
    assert not result.passed
    for other in result.corners:
        if other.corner == corner:
            assert other.mismatches and all(expected in m for m in other.mismatches), other
            assert len(other.mismatches) == 1 or term == "arrival order", other
        else:
            assert not other.mismatches, other
    assert all(m.startswith(f"{corner}: ") for m in result.mismatches)


@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("side", ["90%", "10%"])
def test_levels_just_past_and_just_inside(corner: str, side: str) -> None:
    """At each corner's VDD: a 1 one microvolt above 90% passes, at 90% or one microvolt
    under fails; a 0 one microvolt under 10% passes, at 10% or one microvolt over fails."""
    cell = any_cell(NAMES[0])
    vdd = tech.CORNERS[corner]["vdd"]
    if side == "90%":
        key, limit, inside = f"y_{first_cycle(cell, 'e', '1')}_e", functional.HIGH_FRACTION * vdd, 1
    else:
        key, limit, inside = f"y_{first_cycle(cell, 'p', '0')}_p", functional.LOW_FRACTION * vdd, -1
    for volts, passes in ((limit + inside * STEP_V, True), (limit, False), (limit - inside * STEP_V, False)):
        measured = every_corner(cell)
        measured[corner][key] = volts
        result = verdict(cell, measured)
        assert result.passed is passes, (volts, result.mismatches)


@pytest.mark.parametrize("damage", ["sample removed", "sample garbled", "late garbled"])
def test_verdict_measurement_missing_or_garbled_names_its_cause(damage: str) -> None:
    """A sample ngspice did not measure, a sample or a late arrival that is not a number
    (NaN, even where the model's sample is x): FunctionalError naming it, at one corner."""
    cell = any_cell(NAMES[0])
    vectors, samples, model_late, pairs = verdict_inputs(cell)
    values = every_corner(cell)["slow"]
    if damage == "sample removed":
        del values["y_3_e"]
        cause = "ngspice gave no y_3_e at slow"
    elif damage == "sample garbled":
        values["y_3_e"] = float("nan")
        samples[(3, "e")] = "x"
        cause = "ngspice gave y_3_e = nan at slow, not a number"
    else:
        cycle = first_cycle(cell, "e", "1", late=True)
        values[f"late_{cycle}"] = float("nan")
        cause = f"ngspice gave late_{cycle} = nan at slow, not a number"
    with pytest.raises(functional.FunctionalError, match=re.escape(cause)):
        functional.corner_result("slow", vectors, values, samples, model_late, pairs)


def test_undecided_level_fails_where_the_model_is_x_too() -> None:
    cell = any_cell(NAMES[0])
    vectors, samples, model_late, pairs = verdict_inputs(cell)
    values = every_corner(cell)["typ"]
    values["y_2_p"] = 0.5 * tech.CORNERS["typ"]["vdd"]
    samples[(2, "p")] = "x"
    result = functional.corner_result("typ", vectors, values, samples, model_late, pairs)
    assert result.mismatches and "netlist Y=x" in result.mismatches[0] and "model Y=x" in result.mismatches[0]


# ---------------------------------------------------------------- bad input

def test_bad_input_names_its_cause(run_dir: Path, pending_model: Path) -> None:
    name, _ = CASES[-1]
    cell = any_cell(name)
    model = MODEL if name in CELLS else pending_model
    with pytest.raises(functional.FunctionalError, match="does not exist"):
        functional.check(run_dir / "none.spice", model, run_dir, cell)
    with pytest.raises(functional.FunctionalError, match="none"):
        functional.check(cell.schematic, model, run_dir, cell, ())
    with pytest.raises(functional.FunctionalError, match=r"unknown \['nokit'\]"):
        functional.check(cell.schematic, model, run_dir, cell, ("typ", "nokit"))
    other = run_dir / "other.spice"
    other.write_text(".subckt other A B CLK Y VDD VSS\n.ends\n")
    with pytest.raises(functional.FunctionalError, match=f"no .subckt {cell.name}"):
        functional.check(other, model, run_dir, cell)
    short = run_dir / "short.spice"
    short.write_text(f".subckt {cell.name} {' '.join(cell.pins[1:])}\n.ends\n")
    with pytest.raises(functional.FunctionalError, match=f"missing \\['{cell.pins[0]}'\\]"):
        functional.check(short, model, run_dir, cell)
    empty_model = run_dir / "empty.v"
    empty_model.write_text("module other; endmodule\n")
    with pytest.raises(functional.FunctionalError, match=f"has no module {cell.name}"):
        functional.check(cell.schematic, empty_model, run_dir, cell)
    bad = run_dir / "bad_vectors.txt"
    levels = " ".join("1" for _ in cell.data_pins)
    bad.write_text(f"{levels} -\n{levels[:-1]}2 -\n")
    form = " ".join(cell.data_pins) + " late"
    with pytest.raises(functional.FunctionalError, match=f"is not `{form}`"):
        functional.read_vectors(bad, cell)
    bad.write_text(" ".join("0" for _ in cell.data_pins) + f" {cell.data_pins[0]}\n")
    with pytest.raises(functional.FunctionalError, match="must be 1 in evaluate"):
        functional.read_vectors(bad, cell)
