"""The keeper noise rule on the extracted ek_dand2_r4: the drawn keeper is the narrowest
passing width; a halved keeper and a missing keeper are caught."""
from __future__ import annotations

from pathlib import Path

import pytest

from elkeep import tech
from elkeep.characterization import keeper, ngspice
from elkeep.signoff import pex

ROOT = Path(__file__).resolve().parents[1]
CELL = "ek_dand2_r4"
SCHEMATIC = ROOT / "schematics" / f"{CELL}.cdl"

# One extracted device line as Magic writes it (format check of the width substitution).
EXTRACTED = """.subckt ek_dand2_r4 A B CLK Y VDD VSS
X0 DYN CLK VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.1p ps=1.4u w=0.5u l=0.13u
X1 VDD Y DYN VDD sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.3u l=0.13u
X2 Y DYN VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=1.2u l=0.13u
X3 Y DYN VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
.ends
"""


def test_keeper_is_found_and_resized() -> None:
    mos, dyn = keeper.find_keeper(EXTRACTED)
    assert (mos.name, dyn) == ("X1", "DYN")
    resized = keeper.with_keeper_width(EXTRACTED, 0.6)
    line = next(l for l in resized.splitlines() if l.startswith("X1 "))
    assert "w=0.600u" in line and "ad=0.102p" in line and "as=0.102p" in line
    assert "pd=1.58u" in line and "ps=1.58u" in line
    assert "X1 " not in keeper.with_keeper_width(EXTRACTED, None).replace("* keeper removed: X1", "")


def test_no_keeper_is_an_error_for_the_width_reader(tmp_path: Path) -> None:
    path = tmp_path / "none.spice"
    path.write_text(keeper.with_keeper_width(EXTRACTED, None))
    with pytest.raises(keeper.KeeperNotFound):
        keeper.drawn_keeper_width(path)


def test_hand_schematic_keeper_is_narrowest(tmp_path: Path) -> None:
    """Before layout: the search on the hand schematic equals its keeper width."""
    netlist = tmp_path / "hand.spice"
    netlist.write_text(ngspice.subckt_from_cdl(SCHEMATIC.read_text()))
    result = keeper.narrowest_keeper(netlist, CELL, tmp_path / "run")
    assert result.found
    assert result.width == keeper.drawn_keeper_width(netlist)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory: pytest.TempPathFactory) -> Path:
    from elkeep import cells
    work = tmp_path_factory.mktemp("keeper")
    gds = cells.build_gds(CELL, work / "gds")
    return pex.extract(gds, CELL, SCHEMATIC, work / "pex")


def test_drawn_keeper_is_narrowest_passing(extracted: Path, tmp_path: Path) -> None:
    result = keeper.narrowest_keeper(extracted, CELL, tmp_path)
    assert result.found, "no keeper width passes the noise rule"
    drawn = keeper.drawn_keeper_width(extracted)
    assert drawn >= tech.rule("Act.a")
    assert result.width == drawn, f"drawn keeper {drawn} um, narrowest passing {result.width} um"


def test_damage_half_keeper_is_caught(extracted: Path, tmp_path: Path) -> None:
    """Keeper cut to half: below Act.a the search (from Act.a) no longer equals the drawn
    width; at or above it the noise rule must fail at half width. Either way: caught."""
    drawn = keeper.drawn_keeper_width(extracted)
    half = round(drawn / 2, 3)
    damaged = tmp_path / "half.spice"
    damaged.write_text(keeper.with_keeper_width(extracted.read_text(), half))
    assert keeper.drawn_keeper_width(damaged) == half
    result = keeper.narrowest_keeper(damaged, CELL, tmp_path / "run")
    assert result.width != half


def test_damage_no_keeper_fails_the_rule(extracted: Path, tmp_path: Path) -> None:
    text = keeper.with_keeper_width(extracted.read_text(), None)
    for corner in keeper.RULE_CORNERS:
        check = keeper.noise_check(text, CELL, corner, tmp_path, f"none_{corner}")
        assert not check.passed, f"no keeper passes at {corner}: {check}"
