"""Functional check: ngspice on each cell's netlist against its Verilog model (Icarus), one
vector file. Drawn cells (conftest.CELLS) run on the extracted netlist against the
committed verilog/elkeep.v at every corner (typ, slow, fast); pending cells on their hand
schematic against a model from a test Liberty. Damaged netlists are caught: inputs swapped (cells whose
pins sit at different stack depths), an inner node cut, the foot's gate swapped with an
input, an input's only contact removed (its gate floating, or tied off)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import liberty_fixture
from conftest import CELLS, jobs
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
    out = []
    for line in ngspice.subckt_from_cdl(text).splitlines():
        words = line.split()
        if line[:1] in "Xx" and len(words) > 5 and words[5] == "sg13_lv_nmos":
            new = change(list(words))
            if new is not None:
                line = " ".join(new)
        out.append(line)
    return "\n".join(out) + "\n"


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


def _check(cell: Domino, netlist: Path, model: Path, run_dir: Path, text: str | None = None,
           corners: tuple[str, ...] = ("typ",)) -> functional.FunctionalResult:
    if text is not None:
        netlist = run_dir / "damaged.spice"
        netlist.write_text(text)
    return functional.check(netlist, model, run_dir / "check", cell, corners, jobs=jobs())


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
def test_extracted_netlist_matches_the_model(name: str, signoff, run_dir: Path) -> None:
    """Drawn cells: the extracted netlist against verilog/elkeep.v at every corner."""
    cell = any_cell(name)
    result = functional.check(signoff(name)[1], MODEL, run_dir, cell, jobs=jobs())
    assert result.passed, result.mismatches
    assert [corner.corner for corner in result.corners] == list(tech.CORNERS)
    for corner in result.corners:
        assert set(corner.late_delays_ns) == set(cell.data_pins)
        for faster, slower in result.ordered_pairs:
            assert corner.late_delays_ns[faster] < corner.late_delays_ns[slower], corner
    # Icarus reads the vector file the ngspice deck was built from
    assert str((run_dir / "vectors.txt").resolve()) in (run_dir / "icarus" / "functional_tb.v").read_text()


@pytest.mark.parametrize("name", [name for name, _ in CASES])
def test_hand_schematic_matches_the_model(name: str, pending_model: Path, run_dir: Path) -> None:
    """Every cell's hand schematic at typ (a pending cell's only netlist), against the
    committed model (drawn cells) or the test Liberty's (pending ones)."""
    cell = any_cell(name)
    model = MODEL if name in CELLS else pending_model
    result = functional.check(cell.schematic, model, run_dir, cell, ("typ",))
    assert result.passed, result.mismatches


# ---------------------------------------------------------------- damage

ASYMMETRIC = [(name, source) for name, source in CASES
              if set(any_cell(name).topmost) != set(any_cell(name).data_pins)]


@pytest.mark.parametrize("asymmetric", ASYMMETRIC, ids=[f"{n}-{s}" for n, s in ASYMMETRIC])
def test_damage_inputs_swapped_is_caught(asymmetric, signoff, pending_model: Path, run_dir: Path) -> None:
    """A topmost input and a deeper one exchanged: same logic, the arrival order flips."""
    name, source = asymmetric
    cell = any_cell(name)
    netlist, model = (cell.schematic, pending_model) if source == HAND else (signoff(name)[1], MODEL)
    deeper = next(pin for pin in cell.data_pins if pin not in cell.topmost)
    text = swap_gates(netlist.read_text(), cell.topmost[0], deeper)
    result = _check(cell, netlist, model, run_dir, text, tuple(tech.CORNERS))
    for corner in result.corners:
        assert any(m.startswith("arrival order:") for m in corner.mismatches), corner


def test_damage_inner_node_cut_is_caught(case, run_dir: Path) -> None:
    cell, netlist, model = case
    text, nodes = cut_inner_node(netlist.read_text(), cell)
    assert all(f"{node}_cut" in text for node in nodes)
    result = _check(cell, netlist, model, run_dir, text)
    assert any("evaluate" in m and "netlist Y=0" in m and "model Y=1" in m for m in result.mismatches), \
        result.mismatches


def test_damage_foot_swapped_with_an_input_is_caught(case, run_dir: Path) -> None:
    """The foot's gate and the topmost input's gates exchanged."""
    cell, netlist, model = case
    pin = cell.topmost[0]
    text = swap_gates(netlist.read_text(), cell.clock, pin)
    result = _check(cell, netlist, model, run_dir, text)
    assert f"netlist: stack: topmost input {pin}'s NMOS" in "\n".join(result.mismatches), result.mismatches
    assert any(m.startswith(f"netlist: stack: {cell.clock} NMOS") for m in result.mismatches), result.mismatches


@pytest.mark.parametrize("tie", ["floats", "tied off"])
def test_damage_input_contact_removed_is_caught(case, tie: str, run_dir: Path) -> None:
    """The last data pin's gates lose their contact: floating, or tied to VSS."""
    cell, netlist, model = case
    pin = cell.data_pins[-1]
    text = open_input(netlist.read_text(), pin, None if tie == "floats" else cell.supplies[1])
    result = _check(cell, netlist, model, run_dir, text)
    assert any("evaluate" in m and "model Y=1" in m and "netlist Y=1" not in m for m in result.mismatches), \
        result.mismatches
    assert any(m.endswith(f"after the late {pin}") for m in result.mismatches), result.mismatches
    assert f"netlist: stack: no NMOS gate on {pin}" in result.mismatches


# ---------------------------------------------------------------- bad input

def test_bad_input_names_its_cause(run_dir: Path, pending_model: Path) -> None:
    name, _ = CASES[-1]
    cell = any_cell(name)
    model = MODEL if name in CELLS else pending_model
    with pytest.raises(functional.FunctionalError, match="does not exist"):
        functional.check(run_dir / "none.spice", model, run_dir, cell)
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
