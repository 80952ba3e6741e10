"""Functional check: ngspice on the extracted netlist against the Verilog model (Icarus),
typ and slow, one vector file; damaged netlists (A/B swapped, inner node cut) are caught."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from elkeep import cells
from elkeep.characterization import functional
from elkeep.signoff import damage, pex

ROOT = Path(__file__).resolve().parents[1]
CELL = "ek_dand2_r4"
SCHEMATIC = ROOT / "schematics" / f"{CELL}.cdl"
MODEL = ROOT / "verilog" / "elkeep.v"


def fresh(path: Path) -> Path:
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


@pytest.fixture(scope="module")
def extracted() -> Path:
    """The cell built from our PCells and extracted with parasitic C (Magic)."""
    work = fresh(ROOT / "build" / "tests" / "test_52_functional" / "extract")
    gds = cells.build_gds(CELL, work / "gds")
    return pex.extract(gds, CELL, SCHEMATIC, work / "pex")


def devices(text: str) -> list[list[str]]:
    """MOS subcircuit calls as [name, drain, gate, source, bulk, model, ...]."""
    return [line.split() for line in text.splitlines()
            if line[:1] in "Xx" and re.search(r"\bsg13_lv_[np]mos\b", line)]


def swap_a_and_b(text: str) -> str:
    """The cell's A and B exchanged: the top device now listens to the pin named B."""
    header = re.compile(rf"^(\.subckt\s+{CELL}\s+)(.*)$", re.I | re.M)
    match = header.search(text)
    pins = ["B" if pin == "A" else "A" if pin == "B" else pin for pin in match.group(2).split()]
    return text[:match.start(2)] + " ".join(pins) + text[match.end(2):]


def cut_inner_node(text: str) -> tuple[str, str]:
    """The series node between the A and B devices split in two: the A device's side renamed."""
    nmos = [d for d in devices(text) if d[5] == "sg13_lv_nmos"]
    a_device = next(d for d in nmos if d[2] == "A")
    b_device = next(d for d in nmos if d[2] == "B")
    shared = ({a_device[1], a_device[3]} & {b_device[1], b_device[3]}) - {"VDD", "VSS"}
    assert len(shared) == 1, (a_device, b_device)
    node = shared.pop()
    cut = [f"{node}_cut" if word == node and position in (1, 3) else word
           for position, word in enumerate(a_device)]
    lines = [" ".join(cut) if line.split() == a_device else line for line in text.splitlines()]
    return "\n".join(lines) + "\n", node


def test_vectors_cover_every_input_pair_and_late_arrivals() -> None:
    vectors = functional.vector_sequence()
    plain = [(v.a, v.b) for v in vectors if v.late == "-"]
    assert {(plain[i], plain[i + 1]) for i in range(len(plain) - 1)} >= \
        {((a, b), (c, d)) for a in (0, 1) for b in (0, 1) for c in (0, 1) for d in (0, 1)}
    assert sorted(v.late for v in vectors if v.late != "-") == ["A", "B"]
    assert len(vectors) * functional.PERIOD_NS == pytest.approx(42.0)   # 21 cycles at 500 MHz


def test_extracted_netlist_matches_the_verilog_model(extracted: Path, run_dir: Path) -> None:
    result = functional.check(extracted, MODEL, run_dir, ("typ", "slow"))
    assert result.passed, result.mismatches
    for corner in result.corners:
        # A is the topmost device: the late A reaches Y sooner than the late B
        assert corner.late_delays_ns["A"] < corner.late_delays_ns["B"], corner
    # Icarus reads the vector file the ngspice deck was built from
    assert str((run_dir / "vectors.txt").resolve()) in (run_dir / "icarus" / "functional_tb.v").read_text()


def test_hand_schematic_matches_the_verilog_model(run_dir: Path) -> None:
    result = functional.check(SCHEMATIC, MODEL, run_dir, ("typ",))
    assert result.passed, result.mismatches


def test_damage_a_and_b_swapped_is_caught(extracted: Path, run_dir: Path) -> None:
    damaged = run_dir / "swapped.spice"
    damaged.write_text(swap_a_and_b(extracted.read_text()))
    result = functional.check(damaged, MODEL, run_dir / "check", ("typ", "slow"))
    for corner in result.corners:
        assert any(m.startswith("stack order:") for m in corner.mismatches), corner


def test_damage_inner_node_cut_is_caught(extracted: Path, run_dir: Path) -> None:
    text, node = cut_inner_node(extracted.read_text())
    damaged = run_dir / "cut.spice"
    damaged.write_text(text)
    assert f"{node}_cut" in text
    result = functional.check(damaged, MODEL, run_dir / "check", ("typ", "slow"))
    for corner in result.corners:
        assert any("evaluate" in m and "netlist Y=0" in m and "model Y=1" in m for m in corner.mismatches), corner


@pytest.mark.parametrize("layout_damage", ["swap_inputs", "inner_cut"])
def test_damaged_layouts_are_caught_after_extraction(layout_damage: str, run_dir: Path) -> None:
    """The layout damages of elkeep.signoff.damage, extracted, fail the check at typ."""
    gds = cells.write_gds(damage.damaged_layout(CELL, layout_damage), run_dir / "gds" / f"{CELL}.gds")
    netlist = pex.extract(gds, CELL, SCHEMATIC, run_dir / "pex")
    result = functional.check(netlist, MODEL, run_dir / "check", ("typ",))
    expected = "stack order:" if layout_damage == "swap_inputs" else "evaluate"
    assert any(expected in m for m in result.mismatches), result.mismatches


def test_bad_input_names_its_cause(run_dir: Path) -> None:
    with pytest.raises(functional.FunctionalError, match="does not exist"):
        functional.check(run_dir / "none.spice", MODEL, run_dir)
    other = run_dir / "other.spice"
    other.write_text(".subckt other A B CLK Y VDD VSS\n.ends\n")
    with pytest.raises(functional.FunctionalError, match=f"no .subckt {CELL}"):
        functional.check(other, MODEL, run_dir)
    bad = run_dir / "bad_vectors.txt"
    bad.write_text("1 1 A\n0 2 -\n")
    with pytest.raises(functional.FunctionalError, match="is not `A B late`"):
        functional.read_vectors(bad)
