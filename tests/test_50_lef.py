"""LEF from the GDS: kit cells' pins and antenna figures equal the kit LEF; ours reads in
OpenROAD beside the kit's LEF (no second CoreSite) and in KLayout; its antenna figures
equal an independent count; no RECT is a sliver; the committed file is the regenerated
one, its pins in the schematic's order; a pin moved off its shape, a wrong antenna
figure and a sliver are caught."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from elkeep import cells, tech
from elkeep.views import lef

from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / "elkeep.lef"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]


def our_lef(run_dir: Path) -> tuple[Path, list[Path]]:
    """The library's LEF written from freshly built GDS of every cell, as `make lef` does."""
    gds = [cells.build_gds(name, run_dir / "gds") for name in CELLS]
    directions = {name: lef.description_directions(name) for name in CELLS}
    return lef.write_lef(gds, CELLS, directions, run_dir / "elkeep.lef"), gds


def kit_directions() -> dict[str, dict[str, str]]:
    cdl = tech.kit_path(tech.KIT_CDL).read_text()
    return {cell: lef.pin_directions_from_cdl(cdl, cell) for cell in KIT_CELLS}


def test_kit_cells_pins_equal_the_kit_lef(run_dir: Path) -> None:
    written = lef.write_lef([tech.kit_path(tech.KIT_GDS)], KIT_CELLS, kit_directions(), run_dir / "kit.lef")
    ours = lef.read_lef_macros(written.read_text())
    kit = lef.read_lef_macros(tech.kit_path(tech.KIT_LEF).read_text())
    for cell in KIT_CELLS:
        assert ours[cell].size == kit[cell].size
        assert sorted(ours[cell].pins) == sorted(kit[cell].pins)
        assert ours[cell].antenna.keys() == kit[cell].antenna.keys()
        for pin, figures in kit[cell].antenna.items():
            assert ours[cell].antenna[pin] == pytest.approx(figures, abs=lef.ANTENNA_TOLERANCE), (cell, pin)
        for pin in kit[cell].pins:
            difference = lef.lef_pin_region(ours[cell], pin) ^ lef.lef_pin_region(kit[cell], pin)
            assert difference.is_empty(), f"{cell}/{pin}: {difference}"
    # the kit's own LEF passes the check against the kit GDS, so the check is no stricter than the kit
    assert lef.check_lef(tech.kit_path(tech.KIT_LEF), tech.kit_path(tech.KIT_GDS), KIT_CELLS) == []


def test_directions_and_uses_come_from_the_description(run_dir: Path) -> None:
    text, _ = our_lef(run_dir)
    macros = text.read_text()
    for name in CELLS:
        macro = re.search(rf"MACRO {name}\n(.*?)END {name}\n", macros, re.S).group(1)
        for pin, direction in cells.description(name).directions.items():
            use = {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
            block = re.search(rf"  PIN {pin}\n(.*?)  END {pin}\n", macro, re.S)
            assert block, (name, pin)
            assert f"DIRECTION {lef.LEF_DIRECTION[direction]} ;" in block.group(1)
            assert f"USE {use} ;" in block.group(1)
            assert ("SHAPE ABUTMENT ;" in block.group(1)) == (use != "SIGNAL")
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;", macro)
        assert size and float(size.group(2)) == tech.CELL_HEIGHT
        assert tech.um(float(size.group(1))) % tech.um(tech.SITE_WIDTH) == 0


def test_lef_pin_order_is_the_schematics() -> None:
    """The committed LEF's MACRO pin order equals the description's pins and the hand
    schematic's .SUBCKT port order, for every cell (a tool that binds pins by position
    reads the same order from each view)."""
    from elkeep.signoff.pex import subckt_pins
    macros = lef.read_lef_macros(COMMITTED.read_text())
    for name in CELLS:
        description = cells.description(name)
        assert list(macros[name].pins) == list(description.pins), name
        assert subckt_pins(description.schematic.read_text(), name) == list(description.pins), name


def test_committed_lef_equals_regenerated(run_dir: Path) -> None:
    regenerated, gds = our_lef(run_dir)
    assert COMMITTED.is_file(), f"{COMMITTED} missing: run `make lef`"
    assert regenerated.read_text() == COMMITTED.read_text(), "lef/elkeep.lef is stale: run `make lef`"
    assert lef.check_lef(COMMITTED, gds) == []


@pytest.mark.parametrize("name", CELLS)
def test_check_catches_a_pin_moved_off_its_shape(name: str, run_dir: Path) -> None:
    """The first data pin's first RECT moved 0.5 um right: off its shape, and its shape
    left uncovered; both caught."""
    written, gds = our_lef(run_dir)
    text = written.read_text()
    pin = cells.description(name).data_pins[0]
    macro_start = text.index(f"MACRO {name}\n")
    block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", text[macro_start:], re.S)
    start, end = macro_start + block.start(), macro_start + block.end()
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block.group(0))
    x1, y1, x2, y2 = (float(v) for v in rect.groups())
    moved = f"RECT {x1 + 0.5:.3f} {y1} {x2 + 0.5:.3f} {y2} ;"
    damaged = run_dir / "moved.lef"
    damaged.write_text(text[:start] + block.group(0).replace(rect.group(0), moved) + text[end:])
    problems = lef.check_lef(damaged, gds)
    assert any(p.startswith(f"{name}/{pin}: RECT") and f"not on Metal1 of net {pin}" in p
               for p in problems), problems
    assert any(p.startswith(f"{name}/{pin}: Metal1 of net {pin} not covered") for p in problems), problems


def openroad_read(lefs: list[Path], run_dir: Path, masters: bool = True) -> str:
    """OpenROAD's output for reading the LEF files in order, then (masters) each of our
    masters, its site and its pins printed."""
    script = run_dir / "read.tcl"
    script.write_text(
        "".join(f"read_lef {path}\n" for path in lefs)
        + (not masters) * "exit\n"
        + "foreach lib [[ord::get_db] getLibs] { foreach master [$lib getMasters] {\n"
        "  if { ![string match sg13g2_* [$master getName]] } {\n"
        "  puts \"MASTER [$master getName] [$master getWidth] [$master getHeight] [[$master getSite] getName]\"\n"
        "  foreach term [$master getMTerms] { puts \"TERM [$master getName] [$term getName] [$term getIoType] [$term getSigType]\" } } } }\n")
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                          capture_output=True, text=True, cwd=run_dir)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output
    return output


KIT_LEFS = [tech.kit_path(tech.KIT_TECH_LEF), tech.kit_path(tech.KIT_LEF)]


def test_openroad_reads_it_beside_the_kit_lef(run_dir: Path) -> None:
    """Tech LEF, the kit's cell LEF (which defines CoreSite), then ours, as a flow reads
    them: not a warning, no second CoreSite."""
    written, _ = our_lef(run_dir)
    output = openroad_read(KIT_LEFS + [written], run_dir)
    assert not re.search(r"\[(ERROR|WARNING)", output), output
    assert "Duplicate site" not in output, output
    assert not re.search(r"^SITE\s", written.read_text(), re.M)     # a macro names the kit's
    for name in CELLS:
        assert re.search(rf"MASTER {name} \d+ {tech.um(tech.CELL_HEIGHT)} CoreSite", output), output
        terms = {(pin, io, sig) for master, pin, io, sig in re.findall(r"TERM (\S+) (\S+) (\S+) (\S+)", output)
                 if master == name}
        assert terms == {(pin, lef.LEF_DIRECTION[direction], {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL"))
                         for pin, direction in cells.description(name).directions.items()}


def test_openroad_names_a_second_site_and_a_missing_one(run_dir: Path) -> None:
    """Just past the limit: our LEF with the kit's CoreSite defined again is reported as
    a duplicate; ours read without the kit's cell LEF finds no CoreSite."""
    written, _ = our_lef(run_dir)
    text = written.read_text()
    site = (f"SITE {tech.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {tech.SITE_WIDTH} BY {tech.CELL_HEIGHT} ;\nEND {tech.SITE_NAME}\n\n")
    with_site = run_dir / "with_site.lef"
    with_site.write_text(text.replace("\nMACRO ", "\n" + site + "MACRO ", 1))
    assert f"Duplicate site {tech.SITE_NAME}" in openroad_read(KIT_LEFS + [with_site], run_dir, masters=False)
    alone = openroad_read([tech.kit_path(tech.KIT_TECH_LEF), written], run_dir, masters=False)
    assert f"unknown site {tech.SITE_NAME}" in alone, alone


# --- antenna figures --------------------------------------------------------------------

def device_antenna(gds: Path, name: str) -> dict[str, dict[str, float]]:
    """An independent count: KLayout's MOS device extraction (not the writer's net
    shapes): per net, sum of W x L of the devices it gates and of the AS / AD of the
    source / drain regions it reaches (shared diffusion split between devices), um2."""
    layout = db.Layout()
    layout.read(str(gds))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(name), []))
    activ, poly, cont, metal1, nwell, psd = (l2n.make_layer(layout.layer(*tech.LAYERS[layer]), layer)
                                             for layer in ("Activ", "GatPoly", "Cont", "Metal1", "NWell", "pSD"))
    labels = l2n.make_text_layer(layout.layer(*tech.LAYERS["Metal1.text"]), "labels")
    p_diff = (activ - poly) & nwell & psd
    n_diff = (activ - poly) - (nwell & psd)
    for kind, diff, gate in (("P", p_diff, (activ & poly) & nwell & psd), ("N", n_diff, (activ & poly) - (nwell & psd))):
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": diff, "G": gate, "P": poly, "tS": diff, "tD": diff, "tG": poly})
    for layer in (poly, p_diff, n_diff, cont, metal1):
        l2n.connect(layer)
    for layer in (poly, p_diff, n_diff):
        l2n.connect(layer, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()
    found: dict[str, dict[str, float]] = {}
    for device in l2n.netlist().circuit_by_name(name).each_device():
        for terminal, kind, value in (("G", "gate", device.parameter("W") * device.parameter("L")),
                                      ("S", "diff", device.parameter("AS")), ("D", "diff", device.parameter("AD"))):
            net = device.net_for_terminal(terminal).name
            if net:
                found.setdefault(net, {}).setdefault(kind, 0.0)
                found[net][kind] += value
    return found


def schematic_gate_area(name: str) -> dict[str, float]:
    """Per net, sum of w x l (um2) of the hand schematic's devices whose gate it is."""
    text = (ROOT / "schematics" / f"{name}.cdl").read_text()
    body = text[text.index(f".SUBCKT {name}"):]
    area: dict[str, float] = {}
    for device in re.finditer(r"^M\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+.*\bw=([\d.]+)u\s+l=([\d.]+)u", body, re.M):
        area[device.group(1)] = area.get(device.group(1), 0.0) + float(device.group(2)) * float(device.group(3))
    return area


@pytest.mark.parametrize("name", CELLS)
def test_antenna_figures_equal_an_independent_count(name: str, run_dir: Path) -> None:
    """Every signal pin: ANTENNAGATEAREA and ANTENNADIFFAREA as KLayout's device
    extraction counts them; the gate area also as the hand schematic's W x L; each input
    carries a gate area, the output a diffusion area; supply pins none."""
    written, gds = our_lef(run_dir)
    macro = lef.read_lef_macros(written.read_text())[name]
    devices = device_antenna(next(path for path in gds if path.stem == name), name)
    schematic = schematic_gate_area(name)
    cell = cells.description(name)
    for pin, direction in cell.directions.items():
        figures = macro.antenna.get(pin, {})
        if pin in lef.SUPPLY_USE:
            assert figures == {}, (pin, figures)
            continue
        expected = {kind: value for kind, value in devices.get(pin, {}).items() if value}
        assert figures == pytest.approx(expected, abs=1e-6), (pin, figures, expected)
        assert figures.get("gate", 0.0) == pytest.approx(schematic.get(pin, 0.0), abs=1e-6), pin
        if direction == "input":
            assert figures.get("gate", 0.0) > 0, pin
        if direction == "output":
            assert figures.get("diff", 0.0) > 0, pin


def test_antenna_figures_of_the_kit_cells_equal_the_kit_lef() -> None:
    """The same count on the kit's GDS gives the kit LEF's own figures, for every kit
    macro whose pins are Metal1 only (what this writer writes)."""
    kit = lef.read_lef_macros(tech.kit_path(tech.KIT_LEF).read_text())
    layout = db.Layout()
    layout.read(str(tech.kit_path(tech.KIT_GDS)))
    compared = 0
    for name, macro in sorted(kit.items()):
        if any(layer != lef.PIN_LAYER for shapes in macro.pins.values() for layer, _ in shapes):
            continue
        truth = lef.antenna_areas(layout, layout.cell(name))
        for pin in macro.pins:
            if pin in lef.SUPPLY_USE:
                continue
            area = truth.get(pin, lef.Antenna())
            ours = {kind: value * tech.DBU ** 2 for kind, value in (("gate", area.gate), ("diff", area.diff)) if value}
            assert ours == pytest.approx(macro.antenna.get(pin, {}), abs=lef.ANTENNA_TOLERANCE), (name, pin)
            compared += 1
    assert compared > 200, compared


def _pin_block(text: str, name: str, pin: str) -> tuple[int, int]:
    start = text.index(f"MACRO {name}\n")
    block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", text[start:], re.S)
    return start + block.start(), start + block.end()


@pytest.mark.parametrize("name", CELLS)
def test_check_catches_a_wrong_antenna_figure(name: str, run_dir: Path) -> None:
    """The first data pin's gate area halved, or moved just past the tolerance, or left
    out, is caught; moved just inside the tolerance it passes."""
    written, gds = our_lef(run_dir)
    text = written.read_text()
    pin = cells.description(name).data_pins[0]
    start, end = _pin_block(text, name, pin)
    line = re.search(r"ANTENNAGATEAREA ([\d.]+) LAYER", text[start:end])
    value = float(line.group(1))
    cases = {"halved": value / 2, "past": value + 1.1 * lef.ANTENNA_TOLERANCE,
             "inside": value + 0.9 * lef.ANTENNA_TOLERANCE, "missing": None}
    for case, changed in cases.items():
        block = text[start:end]
        if changed is None:
            block = re.sub(r"    ANTENNAMODEL.*\n.*ANTENNAGATEAREA.*\n", "", block)
        else:
            block = block.replace(line.group(0), f"ANTENNAGATEAREA {changed:.6f} LAYER")
        damaged = run_dir / f"{case}.lef"
        damaged.write_text(text[:start] + block + text[end:])
        problems = lef.check_lef(damaged, gds)
        caught = [p for p in problems if p.startswith(f"{name}/{pin}: ANTENNAGATEAREA")]
        assert bool(caught) == (case != "inside"), (case, problems)
        assert len(problems) == len(caught), problems


@pytest.mark.parametrize("name", CELLS)
def test_no_sliver_and_a_sliver_is_caught(name: str, run_dir: Path) -> None:
    """No RECT of any pin (or OBS) is narrower than its layer's minimum width; a RECT
    added on a pin's own Metal1 5 nm under M1.a is caught, one exactly M1.a wide passes."""
    written, gds = our_lef(run_dir)
    text = written.read_text()
    macro = lef.read_lef_macros(text)[name]
    assert lef.slivers(macro) == []
    minimum = tech.rule("M1.a")
    for pin in cells.description(name).pins:
        for layer, (x1, y1, x2, y2) in macro.pins[pin]:
            assert min(tech.um(x2) - tech.um(x1), tech.um(y2) - tech.um(y1)) >= tech.rule_dbu("M1.a"), (pin, (x1, y1, x2, y2))
    pin = cells.description(name).output
    start, end = _pin_block(text, name, pin)
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text[start:end])
    x1, y1, x2, y2 = (float(v) for v in rect.groups())
    assert min(tech.um(x2) - tech.um(x1), tech.um(y2) - tech.um(y1)) >= tech.rule_dbu("M1.a")
    for height, caught in ((minimum - 0.005, True), (minimum, False)):
        extra = f"{rect.group(0)}\n        RECT {x1} {y1} {x2} {y1 + height:.3f} ;"
        damaged = run_dir / f"sliver_{height:.3f}.lef"
        damaged.write_text(text[:start] + text[start:end].replace(rect.group(0), extra, 1) + text[end:])
        problems = lef.check_lef(damaged, gds)
        assert [bool(re.match(rf"{name}/{pin}: RECT .* is a sliver", p)) for p in problems] == ([True] if caught else []), \
            problems


@pytest.mark.parametrize("name", CELLS)
def test_klayout_reads_it_back(name: str, run_dir: Path) -> None:
    written, gds = our_lef(run_dir)
    layout = db.Layout()
    layout.read(str(written))
    cell = layout.cell(name)
    assert cell is not None
    pins = db.Region()
    names = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.name == "Metal1.PIN":
            pins.insert(cell.shapes(index))
        if info.name == "Metal1.LABEL":
            names |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    source = db.Layout()
    source.read(str(next(path for path in gds if path.stem == name)))
    truth = lef.abstract(source, source.cell(name))
    expected = db.Region()
    for region in truth.pins.values():
        expected += region
    assert (pins.merged() ^ expected.merged()).is_empty()
    assert names == set(cells.description(name).pins)


def test_bad_input_names_its_cause(run_dir: Path) -> None:
    with pytest.raises(lef.LefError, match="not found"):
        lef.write_lef([tech.kit_path(tech.KIT_GDS)], ["no_such_cell"], {}, run_dir / "x.lef")
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("stray_label")
    top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).insert(db.Box(0, 0, 480, 3780))
    top.shapes(layout.layer(*tech.LAYERS["Metal1.text"])).insert(db.Text("A", 100, 100))
    gds = run_dir / "stray.gds"
    layout.write(str(gds))
    with pytest.raises(lef.LefError, match="label 'A' .* is not on Metal1"):
        lef.write_lef([gds], ["stray_label"], {"stray_label": {"A": "INPUT"}}, run_dir / "x.lef")
    with pytest.raises(lef.LefError, match="no \\*.PININFO"):
        lef.pin_directions_from_cdl(".SUBCKT c A\nM1 a b c d n\n.ENDS\n", "c")
