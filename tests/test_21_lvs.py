"""Level 2: every cell matches its hand schematic in the kit's LVS, port names included;
damaged copies are caught."""
from __future__ import annotations

import re

import pytest

from elkeep import cells
from elkeep.cells import write_gds
import damage
from elkeep.signoff.lvs import run_lvs

from conftest import BUILD, CELLS

LVS_DAMAGES = ("contact", "swap_inputs", "foot_swap", "inner_cut", "keeper_half")


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches_hand_schematic(name, signoff):
    gds, _ = signoff(name)
    result = run_lvs(gds, cells.description(name).schematic, name, BUILD / "tests" / "lvs" / name)
    assert result.match, result.summary()


@pytest.mark.parametrize("name,kind", [(name, kind) for name in CELLS for kind in LVS_DAMAGES
                                       if kind in damage.applicable(name)])
def test_lvs_catches_damage(name, kind):
    folder = BUILD / "tests" / "lvs" / f"damage_{kind}_{name}"
    gds = write_gds(damage.damaged_layout(name, kind), folder / f"{name}.gds")
    result = run_lvs(gds, cells.description(name).schematic, name, folder)
    assert not result.match, f"{kind} not caught:\n{result.summary()}"


def test_swapping_interchangeable_inputs_is_no_damage():
    """Where every data pin is topmost (OR8) a swap is the same circuit: not a damage the
    tests may count as caught; where one sits lower (AND2) it is."""
    for name, description in cells.descriptions().items():
        uneven = any(pin not in description.topmost for pin in description.data_pins)
        assert ("swap_inputs" in damage.applicable(name)) == uneven
        if not uneven:
            with pytest.raises(ValueError, match="every data pin is topmost"):
                damage.damaged_layout(name, "swap_inputs")


@pytest.mark.parametrize("name", CELLS)
def test_lvs_reads_pin_names(name, signoff, tmp_path):
    """A schematic with two of its nets renamed into each other must not match: a topmost
    input and a lower one, or (where all inputs are topmost) the clock and an input."""
    gds, _ = signoff(name)
    description = cells.description(name)
    first, second = damage.uneven_pair(name) or (description.clock, description.data_pins[0])
    swap = {first: second, second: first}
    text = description.schematic.read_text()
    swapped = re.sub(r"(?<=\s)(\w+)(?=\s)", lambda m: swap.get(m.group(1), m.group(1)), text)
    assert swapped != text
    netlist = tmp_path / f"{name}.cdl"
    netlist.write_text(swapped)
    result = run_lvs(gds, netlist, name, BUILD / "tests" / "lvs" / f"swapped_schematic_{name}")
    assert not result.match, result.summary()


def test_schematic_pins_are_the_descriptions():
    """The hand schematic's ports and directions are the description's, in its order."""
    from elkeep.signoff.pex import subckt_pins
    from elkeep.views.lef import pin_directions_from_cdl
    for name, description in cells.descriptions().items():
        text = description.schematic.read_text()
        assert subckt_pins(text, name) == list(description.pins)
        lef_direction = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
        assert pin_directions_from_cdl(text, name) == {
            pin: lef_direction[direction] for pin, direction in description.directions.items()}
