"""Extraction with Magic: pins in schematic order, devices, parasitic C; ngspice runs it."""
from __future__ import annotations

from pathlib import Path

import pytest

from elkeep import tech
from elkeep.characterization import ngspice
from elkeep.signoff import pex

from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]


def kit_subckt(cell: str, out: Path) -> Path:
    """The kit's CDL .subckt of `cell`, written to out (read from the kit at test time)."""
    lines, inside = [], False
    for line in tech.kit_path(tech.KIT_CDL).read_text().splitlines():
        if line.upper().startswith(".SUBCKT") and line.split()[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if line.upper().startswith(".ENDS"):
                break
    assert lines, f"{cell} not in the kit CDL"
    out.write_text("\n".join(lines) + "\n")
    return out


def inverter_output(netlist: Path, cell: str, run_dir: Path) -> float:
    """DC output of an extracted kit inverter with its input low (expect VDD)."""
    pins = pex.subckt_pins(netlist.read_text(), cell)
    nets = {"A": "in", "Y": "out", "VDD": "vdd", "VSS": "0"}
    deck = ("* extracted inverter\n" + ngspice.corner_header("typ") +
            f".include {netlist}\nx1 {' '.join(nets[p] for p in pins)} {cell}\n"
            "vdd vdd 0 1.2\nvin in 0 0\n.control\nop\necho \"y_out = $&v(out)\"\n.endc\n.end\n")
    return ngspice.run(deck, run_dir, "inv")["y_out"]


@pytest.mark.parametrize("resistance", [False, True], ids=["C", "RC"])
def test_kit_inverter_extracts_and_simulates(tmp_path: Path, resistance: bool) -> None:
    schematic = kit_subckt("sg13g2_inv_1", tmp_path / "inv.cdl")
    netlist = pex.extract(tech.kit_path(tech.KIT_GDS), "sg13g2_inv_1", schematic,
                          tmp_path / "pex", resistance=resistance)
    text = netlist.read_text()
    assert netlist.name == "sg13g2_inv_1.pex.spice"
    assert pex.subckt_pins(text, "sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    assert sum(" sg13_lv_nmos " in l for l in text.splitlines()) == 1
    assert sum(" sg13_lv_pmos " in l for l in text.splitlines()) == 1
    assert any(l.startswith("C") for l in text.splitlines()), "no parasitic capacitance"
    assert any(l.startswith("R") for l in text.splitlines()) == resistance
    assert not list((tmp_path / "pex").glob(".*.tmp"))
    assert inverter_output(netlist, "sg13g2_inv_1", tmp_path / "sim") > 1.19


def test_damage_pin_missing_from_layout_is_caught(tmp_path: Path) -> None:
    """A schematic pin with no label in the layout: extraction must fail, naming it."""
    schematic = kit_subckt("sg13g2_inv_1", tmp_path / "inv.cdl")
    schematic.write_text(schematic.read_text().replace("Y A VDD VSS", "Y A Q VDD VSS", 1))
    with pytest.raises(pex.ExtractionError, match="Q"):
        pex.extract(tech.kit_path(tech.KIT_GDS), "sg13g2_inv_1", schematic, tmp_path / "pex")
    assert not (tmp_path / "pex" / "sg13g2_inv_1.pex.spice").exists()


def test_damage_netlist_checks() -> None:
    good = ".subckt c A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n"
    pex.check_netlist(good, "c", ["A", "Y", "VDD", "VSS"])
    with pytest.raises(pex.ExtractionError, match="no .subckt"):
        pex.check_netlist(good.replace(" c ", " d "), "c", ["A", "Y", "VDD", "VSS"])
    with pytest.raises(pex.ExtractionError, match="no MOS devices"):
        pex.check_netlist(good.replace("X0", "*X0"), "c", ["A", "Y", "VDD", "VSS"])
    with pytest.raises(pex.ExtractionError, match="pin order"):
        pex.check_netlist(good, "c", ["Y", "A", "VDD", "VSS"])


@pytest.mark.parametrize("name", CELLS)
def test_domino_cell_extracts(name, signoff) -> None:
    """Pins in the description's order; one MOS per device line of the hand schematic,
    NMOS and PMOS counted apart; parasitic C."""
    from elkeep import cells
    _, netlist = signoff(name)
    text = netlist.read_text()
    description = cells.description(name)
    assert pex.subckt_pins(text, name) == list(description.pins)
    devices = [l for l in text.splitlines() if l.startswith("X")]
    schematic = description.schematic.read_text().splitlines()
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        drawn = sum(model in l for l in devices)
        assert drawn == sum(l.startswith("M") and model in l for l in schematic), model
    assert any(l.startswith("C") for l in text.splitlines()), "no parasitic capacitance"
