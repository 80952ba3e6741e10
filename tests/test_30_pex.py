"""Extraction with Magic: pins in schematic order, devices, parasitic C; ngspice runs it.
The cells and the flops (elkeep.cells.flops()) through the sign-off extraction: pins in
the hand schematic's order, devices equal by model, W and L, every net paired with the
schematic's; Metal2 and Via1, which the flops use, read by Magic; a name that is neither
refused. The extraction cache: the same inputs extract once, any changed input again."""
from __future__ import annotations

import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

import damage
from elkeep import cells, tech
from elkeep.characterization import ngspice
from elkeep.characterization.keeper import mos_devices, spice_number
from elkeep.signoff import pex
from elkeep.views import extracted

from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]
FLOPS = list(cells.flops())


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


def device_sizes(text: str) -> Counter:
    """(model, W nm, L nm) -> count of the MOS devices of a netlist (CDL M lines or X calls)."""
    return Counter((mos.model, round(spice_number(mos.params["w"]) * 1e9), round(spice_number(mos.params["l"]) * 1e9))
                   for mos in mos_devices(text))


@pytest.mark.parametrize("name", CELLS + FLOPS)
def test_cell_extracts(name, signoff) -> None:
    """A domino gate or a flop through the sign-off extraction (conftest.signed_off): the
    .subckt's pins in the hand schematic's order (its description's); the devices counted
    by model, W and L equal to the schematic's; every net paired with a schematic net by
    KLayout's comparer (a flop's nets joined through Metal2 and Via1 among them);
    parasitic C."""
    description = cells.drawn_description(name)
    _, netlist = signoff(name)
    text, schematic = netlist.read_text(), description.schematic.read_text()
    assert pex.subckt_pins(text, name) == pex.subckt_pins(schematic, name) == list(description.pins)
    sizes = device_sizes(text)
    assert sizes == device_sizes(schematic) and sum(sizes.values()) == len(mos_devices(schematic)) > 0
    names = extracted.cross_reference(text, schematic, name)
    assert set(names.mapping.values()) == set(extracted.nets_of(ngspice.subckt_from_cdl(schematic)))
    assert any(line.startswith("C") for line in text.splitlines()), "no parasitic capacitance"
    # one device one grid step (5 nm) wider: the count by size and the comparer both see it
    first = mos_devices(text)[0]
    wider = f"w={(spice_number(first.params['w']) * 1e9 + 5) / 1e3:g}u"
    damaged = damage.rewrite_mos(text, lambda words: [wider if word.startswith("w=") else word for word in words]
                                 if words[0] == first.name else None)
    assert device_sizes(damaged) - sizes == Counter({(first.model, round(spice_number(wider[2:]) * 1e9),
                                                      round(spice_number(first.params["l"]) * 1e9)): 1})
    with pytest.raises(extracted.ExtractedViewError, match="does not match"):
        extracted.cross_reference(damaged, schematic, name)


def test_make_extracts_each_flop() -> None:
    """make's rules (elkeep.makerules) list each flop's extraction in FLOP_PEX (`make pex`
    builds it), with its GDS and its hand schematic as prerequisites."""
    from elkeep import makerules
    lines = makerules.rules({}).splitlines()
    assert f"FLOP_PEX := {' '.join(f'build/pex/{name}.pex.spice' for name in FLOPS)}" in lines
    for name in FLOPS:
        schematic = cells.flop(name).schematic.relative_to(ROOT)
        assert f"build/pex/{name}.pex.spice: build/gds/{name}.gds {schematic}" in lines
    assert "pex: $(PEX) $(FLOP_PEX)" in (ROOT / "Makefile").read_text().splitlines()


def test_sign_off_extraction_of_an_unknown_cell_is_an_error(tmp_path: Path) -> None:
    with pytest.raises(KeyError, match=r"unknown cell 'ek_nothing'; Elkeep draws"):
        pex.build_and_extract("ek_nothing", tmp_path / "gds", tmp_path / "pex")
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("layer", ["Metal2", "Via1"])
@pytest.mark.parametrize("name", FLOPS)
def test_flop_metal2_and_via1_join_nets(name: str, layer: str, signoff, tmp_path: Path) -> None:
    """Magic's ihp-sg13g2 technology reads Metal2 and Via1: the drawn flop, which uses both,
    matches its schematic (test_cell_extracts), and a copy of its GDS without the layer's
    shapes extracts to a netlist that does not (the nets the layer joins come apart)."""
    import klayout.db as db
    gds, _ = signoff(name)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*tech.LAYERS[layer]))
    assert shapes.size() > 0, f"{name} draws no {layer}"
    shapes.clear()
    copy = tmp_path / f"{name}.gds"
    layout.write(str(copy))
    schematic = cells.flop(name).schematic
    netlist = pex.extract(copy, name, schematic, tmp_path / "pex")
    with pytest.raises(extracted.ExtractedViewError, match="does not match"):
        extracted.cross_reference(netlist.read_text(), schematic.read_text(), name)


# ---------------------------------------------------------------- the extraction cache

FAKE_NETLIST = ".subckt {cell} Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n{extra}.ends\n"


def _gds(path: Path, cell: str, box: tuple[int, int, int, int]) -> Path:
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell(cell).shapes(layout.layer(1, 0)).insert(db.Box(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def _redated(gds: Path, out: Path) -> Path:
    """The same GDS records with other dates in BGNLIB and BGNSTR (a later build)."""
    data, at = bytearray(gds.read_bytes()), 0
    while at < len(data):
        length = int.from_bytes(data[at:at + 2], "big")
        if int.from_bytes(data[at + 2:at + 4], "big") in (0x0102, 0x0502):
            data[at + 4:at + 6] = (int.from_bytes(data[at + 4:at + 6], "big") + 1).to_bytes(2, "big")
        at += length
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(bytes(data))
    assert out.read_bytes() != gds.read_bytes()
    return out


def test_extraction_cache_extracts_again_when_an_input_changes(tmp_path: Path, monkeypatch) -> None:
    """Magic replaced by a stand-in that writes a netlist and counts its runs. The same
    inputs, a GDS of the same layout written at another date, and a copy of the kit's
    Magic folder elsewhere: no new run, the kept netlist. A changed layout, schematic,
    cell, extraction script, file of the kit's Magic folder, Magic version or R+C: a new
    run each. A kept netlist that fails check_netlist: extracted again. Without a cache
    folder: a run each time."""
    runs: list[str] = []

    def magic(magicrc: Path, script: Path, work: Path):
        text = script.read_text()
        cell = re.search(r"^load (\S+)", text, re.M).group(1)
        out = re.search(r"^ext2spice -o \{(.*)\}$", text, re.M).group(1)
        Path(out).write_text(FAKE_NETLIST.format(cell=cell, extra=f"C0 Y VSS {len(runs) + 1}f\n"))
        runs.append(cell)
        return subprocess.CompletedProcess([], 0, "", "")

    monkeypatch.setattr(pex, "_run_magic", magic)
    cache = tmp_path / "cache"
    gds = _gds(tmp_path / "a" / "c.gds", "c", (0, 0, 100, 100))
    schematic = tmp_path / "c.cdl"
    schematic.write_text(".subckt c Y A VDD VSS\nM0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n")
    count = iter(range(1000))

    def extracted(gds_path: Path = gds, schematic_path: Path = schematic, cell: str = "c",
                  **options) -> str:
        return pex.extract(gds_path, cell, schematic_path, tmp_path / "out" / str(next(count)),
                           cache=options.pop("cache", cache), **options).read_text()

    first = extracted()
    assert len(runs) == 1
    assert extracted() == first and len(runs) == 1                                   # the same inputs
    assert extracted(_redated(gds, tmp_path / "b" / "c.gds")) == first and len(runs) == 1   # another date
    assert pex.layout_digest(gds) == pex.layout_digest(tmp_path / "b" / "c.gds")
    kit_magic = pex.magicrc_path().parent
    copy = tmp_path / "kit_magic"
    shutil.copytree(kit_magic, copy)
    monkeypatch.setattr(pex, "magicrc_path", lambda: copy / Path(tech.MAGICRC).name)
    assert extracted() == first and len(runs) == 1                                   # the same kit files
    expected = 1
    changes = {
        "layout": lambda: extracted(_gds(tmp_path / "moved" / "c.gds", "c", (0, 0, 100, 101))),
        "schematic": lambda: extracted(schematic_path=_write(tmp_path / "wider.cdl",
                                                            schematic.read_text().replace("0.5u", "0.6u", 1))),
        "cell": lambda: extracted(_gds(tmp_path / "d" / "d.gds", "d", (0, 0, 100, 100)),
                                  _write(tmp_path / "d.cdl", schematic.read_text().replace(" c ", " d ", 1)), "d"),
        "script": lambda: (monkeypatch.setattr(pex, "SCRIPT_C", pex.SCRIPT_C.replace("cthresh 0", "cthresh 0.01")),
                           extracted())[1],
        "kit's Magic folder": lambda: (_append(next(copy.glob("*.tech")), "\n# changed\n"), extracted())[1],
        "Magic version": lambda: (monkeypatch.setattr(pex, "magic_version", lambda: "8.3.999"), extracted())[1],
        "R+C": lambda: extracted(resistance=True),
    }
    for what, change in changes.items():
        text = change()
        expected += 1
        assert len(runs) == expected, what
        assert text != first, what
    # the latest inputs again: kept
    assert extracted(resistance=True) == text and len(runs) == expected
    # a kept netlist that is no netlist of the cell: extracted again, and kept anew
    for kept in cache.glob("c/*.pex.spice"):
        kept.write_text("garbled\n")
    again = extracted(resistance=True)
    assert len(runs) == expected + 1 and again.startswith(".subckt c ")
    assert extracted(resistance=True) == again and len(runs) == expected + 1
    # no cache folder: Magic every time
    extracted(cache=None)
    extracted(cache=None)
    assert len(runs) == expected + 3


def _write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def _append(path: Path, text: str) -> None:
    path.write_text(path.read_text() + text)


def test_sign_off_extraction_goes_through_the_cache(tmp_path: Path, monkeypatch) -> None:
    """build_and_extract keeps Magic's netlist in cache_dir() ($ELKEEP_PEX_CACHE): a second
    build and extraction of the same cell runs no Magic and gives the same netlist."""
    monkeypatch.setenv(pex.CACHE_ENV, str(tmp_path / "cache"))
    name = CELLS[0]
    _, first = pex.build_and_extract(name, tmp_path / "1" / "gds", tmp_path / "1" / "pex")
    assert list((tmp_path / "cache" / name).glob("*.pex.spice"))
    monkeypatch.setattr(pex, "_run_magic", lambda *args: pytest.fail("Magic ran for a kept extraction"))
    _, second = pex.build_and_extract(name, tmp_path / "2" / "gds", tmp_path / "2" / "pex")
    assert second.read_text() == first.read_text()
