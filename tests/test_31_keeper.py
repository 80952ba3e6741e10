"""The keeper noise rule on every domino cell: on the extracted netlist of each drawn cell
(conftest.CELLS) and on the hand schematic of each pending one. The drawn keeper is the
narrowest passing width at typ and slow; a halved keeper, a missing keeper and the
topmost inputs just past the level the rule tolerates are caught; reports/keeper.md
covers every cell with the widths of today's netlists."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import CELLS
from elkeep import tech
from elkeep.characterization import keeper
from pending_cells import CASE_IDS, CASES, HAND, any_cell

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "keeper.md"

# One extracted device line each as Magic writes them (format check of the substitution).
EXTRACTED = """.subckt dut A B CLK Y VDD VSS
X0 DYN CLK VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.1p ps=1.4u w=0.5u l=0.13u
X1 VDD Y DYN VDD sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.3u l=0.13u
X2 Y DYN VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=1.2u l=0.13u
X3 Y DYN VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
.ends
"""
# The same as a hand schematic (CDL M lines).
HAND_CDL = """.SUBCKT dut A B CLK Y VDD VSS
MPpre DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPkeep DYN Y VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPinv Y DYN VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MNinv Y DYN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
"""


def test_keeper_is_found_and_resized() -> None:
    mos, dyn = keeper.find_keeper(EXTRACTED)
    assert (mos.name, dyn) == ("X1", "DYN")
    resized = keeper.with_keeper_width(EXTRACTED, 0.6)
    line = next(l for l in resized.splitlines() if l.startswith("X1 "))
    assert "w=0.600u" in line and "ad=0.102p" in line and "as=0.102p" in line
    assert "pd=1.58u" in line and "ps=1.58u" in line
    assert "X1 " not in keeper.with_keeper_width(EXTRACTED, None).replace("* keeper removed: X1", "")


def test_hand_schematic_keeper_is_found_and_resized() -> None:
    """CDL M lines are read as X calls."""
    mos, dyn = keeper.find_keeper(HAND_CDL)
    assert (mos.name, dyn, mos.params["w"]) == ("XMPkeep", "DYN", "0.30u")
    resized = keeper.with_keeper_width(HAND_CDL, 0.2)
    assert "XMPkeep DYN Y VDD VDD sg13_lv_pmos w=0.200u" in resized


def test_no_keeper_is_an_error_for_the_width_reader(tmp_path: Path) -> None:
    path = tmp_path / "none.spice"
    path.write_text(keeper.with_keeper_width(EXTRACTED, None))
    with pytest.raises(keeper.KeeperNotFound, match="between VDD and the dynamic node DYN"):
        keeper.drawn_keeper_width(path)
    with pytest.raises(FileNotFoundError, match="does not exist"):
        keeper.drawn_keeper_width(tmp_path / "missing.spice")


@pytest.fixture(params=CASES, ids=CASE_IDS)
def case(request: pytest.FixtureRequest, signoff):
    """(description, netlist): a drawn cell's extracted netlist, a pending cell's hand schematic."""
    name, source = request.param
    cell = any_cell(name)
    return cell, cell.schematic if source == HAND else signoff(name)[1]


def test_drawn_keeper_is_narrowest_passing(case, run_dir: Path) -> None:
    cell, netlist = case
    result = keeper.narrowest_keeper(netlist, cell, run_dir)
    assert result.found, f"{cell.name}: no keeper width passes the noise rule"
    drawn = keeper.drawn_keeper_width(netlist)
    assert drawn >= tech.rule("Act.a")
    assert result.width == drawn, f"{cell.name}: drawn keeper {drawn} um, narrowest passing {result.width} um"
    assert drawn == cell.keeper_width, \
        f"{cell.name}: netlist keeper {drawn} um, description {cell.keeper_width} um"
    assert set(result.tried[-1][1]) == {"typ", "slow"}


def test_damage_half_keeper_is_caught(case, run_dir: Path) -> None:
    """Keeper cut to half: below Act.a the search (from Act.a) no longer equals the drawn
    width; at or above it the noise rule must fail at half width. Either way: caught."""
    cell, netlist = case
    drawn = keeper.drawn_keeper_width(netlist)
    half = round(drawn / 2, 3)
    damaged = run_dir / "half.spice"
    damaged.write_text(keeper.with_keeper_width(netlist.read_text(), half))
    assert keeper.drawn_keeper_width(damaged) == half
    result = keeper.narrowest_keeper(damaged, cell, run_dir / "run")
    assert result.width != half


def test_damage_no_keeper_fails_the_rule(case, run_dir: Path) -> None:
    cell, netlist = case
    text = keeper.with_keeper_width(netlist.read_text(), None)
    for corner in keeper.RULE_CORNERS:
        check = keeper.noise_check(text, cell, corner, run_dir, f"none_{corner}")
        assert not check.passed, f"{cell.name}: no keeper passes at {corner}: {check}"


def test_rule_limit_is_enforced(case, run_dir: Path) -> None:
    """With the drawn keeper, the topmost inputs 10 mV below the level that lifts Y to 10%
    of VDD pass the rule's check and 10 mV above it fail (at typ)."""
    cell, netlist = case
    text = keeper.netlist_text(netlist)
    level = keeper.lifting_input_level(text, cell, "typ", run_dir, "lift")
    assert level is not None and keeper.NOISE_INPUT < level < keeper.RULE_VDD
    inside = keeper.noise_check(text, cell, "typ", run_dir, "inside", level - 0.01)
    past = keeper.noise_check(text, cell, "typ", run_dir, "past", level + 0.01)
    assert inside.passed, inside
    assert not past.passed, past


@pytest.mark.parametrize("name", CELLS)
def test_report_covers_the_cell(name: str, signoff) -> None:
    """reports/keeper.md has the cell, with today's drawn keeper as the narrowest passing."""
    netlist = signoff(name)[1]
    drawn = keeper.drawn_keeper_width(netlist)
    problems = keeper.report_problems(REPORT.read_text(), {name: drawn})
    assert not problems, "regenerate with `python -m elkeep.characterization.keeper report --cell all " \
                         "--run-dir build/keeper --out reports/keeper.md`:\n" + "\n".join(problems)


def test_damage_report_without_a_cell_or_with_a_failed_verdict_is_caught() -> None:
    text = REPORT.read_text()
    rows = keeper.summary(text)
    assert set(CELLS) <= set(rows)
    name = CELLS[0]
    narrowest, drawn, _ = rows[name]
    widths = {name: float(drawn)}
    assert keeper.report_problems(text, widths) == []
    row = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    assert keeper.report_problems(text.replace(row + "\n", ""), widths)
    assert keeper.report_problems(text.replace(row, row.replace("| pass |", "| FAIL |")), widths)
    assert keeper.report_problems(text, {name: float(drawn) + 0.005})
