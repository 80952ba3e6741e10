"""Level 2: ek_dand2_r4 matches its hand schematic in the kit's LVS; damage is caught."""
from pathlib import Path

import pytest

from elkeep.cells import write_gds
from elkeep.signoff import damage
from elkeep.signoff.lvs import run_lvs

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "ek_dand2_r4"


def test_lvs_matches_hand_schematic(dand2_gds, dand2_schematic):
    result = run_lvs(dand2_gds, dand2_schematic, "ek_dand2_r4", BUILD / "lvs")
    assert result.match, result.summary()


@pytest.mark.parametrize("kind", ["contact", "swap_inputs", "inner_cut", "keeper_half"])
def test_lvs_catches_damage(kind, dand2_schematic):
    gds = write_gds(damage.damaged_layout("ek_dand2_r4", kind), BUILD / f"damage_{kind}.gds")
    result = run_lvs(gds, dand2_schematic, "ek_dand2_r4", BUILD / f"lvs_damage_{kind}")
    assert not result.match, f"{kind} not caught:\n{result.summary()}"


def test_lvs_reads_pin_names(tmp_path, dand2_gds, dand2_schematic):
    """A schematic whose A and B ports are swapped must not match: port names count."""
    text = dand2_schematic.read_text()
    swapped = text.replace(" A ", " @ ").replace(" B ", " A ").replace(" @ ", " B ")
    netlist = tmp_path / "ek_dand2_r4.cdl"
    netlist.write_text(swapped)
    result = run_lvs(dand2_gds, netlist, "ek_dand2_r4", BUILD / "lvs_swapped_schematic")
    assert not result.match, result.summary()
