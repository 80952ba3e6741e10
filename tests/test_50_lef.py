"""LEF from the GDS, for every cell with a layout (the domino cells and the flops): kit
cells' pins and antenna figures equal the kit LEF; ours reads in OpenROAD beside the kit's
LEF (no second CoreSite) and in KLayout; its antenna figures equal an independent count;
its directions are the hand schematic's *.PININFO; no RECT is a sliver; OBS is the GDS's
Metal1 outside the pins, Via1 and Metal2; every signal pin holds a Via1 (a flop's on a
Metal2 track); the committed file is the regenerated one, its pins in the schematic's
order; a pin moved off its shape, a wrong antenna figure, a sliver, an OBS RECT moved and
a pin landing one grid step short are caught. A flop's Metal2 is counted in its report."""
from __future__ import annotations

import functools
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from elkeep import cells, tech
from elkeep.cells.description import Flop
from elkeep.characterization import compare
from elkeep.views import lef

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / "elkeep.lef"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]
DRAWN = list(cells.drawn())           # the domino cells and the flops: what the LEF holds
FLOPS = list(cells.flops())


@functools.lru_cache(maxsize=None)
def drawn_gds() -> tuple[Path, ...]:
    """Every cell's GDS, built once for this module from the generators, as `make gds` does
    (the tests damage LEF copies only, never the GDS)."""
    folder = ROOT / "build" / "tests" / "test_50_lef" / "gds"
    return tuple(cells.build_gds(name, folder) for name in DRAWN)


def our_lef(run_dir: Path) -> tuple[Path, list[Path]]:
    """The library's LEF written from freshly built GDS of every cell, as `make lef` does."""
    gds = list(drawn_gds())
    directions = {name: lef.description_directions(name) for name in DRAWN}
    return lef.write_lef(gds, DRAWN, directions, run_dir / "elkeep.lef"), gds


def first_pin(name: str, direction: str) -> str:
    """The cell's first pin of that direction in schematic order, the clock left out."""
    cell = cells.drawn_description(name)
    return next(pin for pin, found in cell.directions.items() if found == direction and pin != cell.clock)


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
    # the kit's own LEF passes the check against the kit GDS, so the check is no stricter than the kit:
    # also on the kit flops our flops are set beside, whose LEF has OBS on Metal1
    kit_flops = sorted({kit.cell for flop in cells.flops().values() for kit in flop.kit_flops})
    assert kit_flops and all(lef.read_lef_macros(tech.kit_path(tech.KIT_LEF).read_text())[c].obstructions
                             for c in kit_flops)
    assert lef.check_lef(tech.kit_path(tech.KIT_LEF), tech.kit_path(tech.KIT_GDS), KIT_CELLS + kit_flops) == []


def test_directions_and_uses_come_from_the_description(run_dir: Path) -> None:
    text, _ = our_lef(run_dir)
    macros = text.read_text()
    for name in DRAWN:
        macro = re.search(rf"MACRO {name}\n(.*?)END {name}\n", macros, re.S).group(1)
        for pin, direction in cells.drawn_description(name).directions.items():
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
    for name in DRAWN:
        description = cells.drawn_description(name)
        assert list(macros[name].pins) == list(description.pins), name
        assert subckt_pins(description.schematic.read_text(), name) == list(description.pins), name


def test_committed_lef_equals_regenerated(run_dir: Path) -> None:
    regenerated, gds = our_lef(run_dir)
    assert COMMITTED.is_file(), f"{COMMITTED} missing: run `make lef`"
    assert regenerated.read_text() == COMMITTED.read_text(), "lef/elkeep.lef is stale: run `make lef`"
    assert lef.check_lef(COMMITTED, gds) == []


@pytest.mark.parametrize("name", DRAWN)
def test_check_catches_a_pin_moved_off_its_shape(name: str, run_dir: Path) -> None:
    """The first data pin's first RECT moved 0.5 um right: off its shape, and its shape
    left uncovered; both caught."""
    written, gds = our_lef(run_dir)
    text = written.read_text()
    pin = first_pin(name, "input")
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
    for name in DRAWN:
        assert re.search(rf"MASTER {name} \d+ {tech.um(tech.CELL_HEIGHT)} CoreSite", output), output
        terms = {(pin, io, sig) for master, pin, io, sig in re.findall(r"TERM (\S+) (\S+) (\S+) (\S+)", output)
                 if master == name}
        assert terms == {(pin, lef.LEF_DIRECTION[direction], {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL"))
                         for pin, direction in cells.drawn_description(name).directions.items()}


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
    source / drain regions it reaches (shared diffusion split between devices), um2. Nets
    run through Metal1, Via1 and Metal2 (a flop's router joins some in Metal2)."""
    layout = db.Layout()
    layout.read(str(gds))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(name), []))
    activ, poly, cont, metal1, via1, metal2, nwell, psd = (
        l2n.make_layer(layout.layer(*tech.LAYERS[layer]), layer)
        for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD"))
    labels = l2n.make_text_layer(layout.layer(*tech.LAYERS["Metal1.text"]), "labels")
    p_diff = (activ - poly) & nwell & psd
    n_diff = (activ - poly) - (nwell & psd)
    for kind, diff, gate in (("P", p_diff, (activ & poly) & nwell & psd), ("N", n_diff, (activ & poly) - (nwell & psd))):
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": diff, "G": gate, "P": poly, "tS": diff, "tD": diff, "tG": poly})
    for layer in (poly, p_diff, n_diff, cont, metal1, via1, metal2):
        l2n.connect(layer)
    for layer in (poly, p_diff, n_diff):
        l2n.connect(layer, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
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


@pytest.mark.parametrize("name", DRAWN)
def test_antenna_figures_equal_an_independent_count(name: str, run_dir: Path) -> None:
    """Every signal pin: ANTENNAGATEAREA and ANTENNADIFFAREA as KLayout's device
    extraction counts them; the gate area also as the hand schematic's W x L; each input
    carries a gate area, the output a diffusion area; supply pins none."""
    written, gds = our_lef(run_dir)
    macro = lef.read_lef_macros(written.read_text())[name]
    devices = device_antenna(next(path for path in gds if path.stem == name), name)
    schematic = schematic_gate_area(name)
    cell = cells.drawn_description(name)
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


@pytest.mark.parametrize("name", DRAWN)
def test_check_catches_a_wrong_antenna_figure(name: str, run_dir: Path) -> None:
    """The first data pin's gate area halved, or moved just past the tolerance, or left
    out, is caught; moved just inside the tolerance it passes."""
    written, gds = our_lef(run_dir)
    text = written.read_text()
    pin = first_pin(name, "input")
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


@pytest.mark.parametrize("name", DRAWN)
def test_no_sliver_and_a_sliver_is_caught(name: str, run_dir: Path) -> None:
    """No RECT of any pin (or OBS) is narrower than its layer's minimum width; a RECT
    added on a pin's own Metal1 5 nm under M1.a is caught, one exactly M1.a wide passes."""
    written, gds = our_lef(run_dir)
    text = written.read_text()
    macro = lef.read_lef_macros(text)[name]
    assert lef.slivers(macro) == []
    minimum = tech.rule("M1.a")
    for pin in cells.drawn_description(name).pins:
        for layer, (x1, y1, x2, y2) in macro.pins[pin]:
            assert min(tech.um(x2) - tech.um(x1), tech.um(y2) - tech.um(y1)) >= tech.rule_dbu("M1.a"), (pin, (x1, y1, x2, y2))
    pin = first_pin(name, "output")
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


@pytest.mark.parametrize("name", DRAWN)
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
    assert names == set(cells.drawn_description(name).pins)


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


# --- directions, OBS, Via1 landings ----------------------------------------------------

@pytest.mark.parametrize("name", DRAWN)
def test_directions_are_the_schematics_pininfo(name: str) -> None:
    """The LEF's DIRECTION of every pin (from the description) is the hand schematic's
    *.PININFO, in the same order."""
    cell = cells.drawn_description(name)
    assert lef.description_directions(name) == lef.pin_directions_from_cdl(cell.schematic.read_text(), name)


def _obs_rect(text: str, name: str, layer: str) -> tuple[int, int, re.Match]:
    """(start, end) of the macro's OBS block and its first RECT on `layer`."""
    start = text.index(f"MACRO {name}\n")
    block = re.search(r"  OBS\n.*?\n  END\n", text[start:], re.S)
    assert block, f"{name}: no OBS"
    on_layer = re.search(rf"    LAYER {layer} ;\n((?:      RECT [^\n]*\n)+)", block.group(0))
    assert on_layer, f"{name}: no OBS on {layer}"
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", on_layer.group(1))
    return start + block.start(), start + block.end(), rect


@pytest.mark.parametrize("name", DRAWN)
def test_obs_is_the_gds_outside_the_pins(name: str, run_dir: Path) -> None:
    """OBS on Metal1, Via1 and Metal2 covers exactly the GDS's Metal1 outside the pins and
    its Via1 and Metal2, recomputed here from the GDS; a flop has Metal2 and Via1 (its
    router's), and its OBS Metal2 area equals the GDS's."""
    written, gds = our_lef(run_dir)
    macro = lef.read_lef_macros(written.read_text())[name]
    layout = db.Layout()
    layout.read(str(next(path for path in gds if path.stem == name)))
    cell = layout.cell(name)

    def gds_region(layer: str) -> db.Region:
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
    pins = db.Region()
    for pin in cells.drawn_description(name).pins:
        pins += lef.lef_pin_region(macro, pin)
    expected = {"Metal1": gds_region("Metal1") - pins, "Via1": gds_region("Via1"), "Metal2": gds_region("Metal2")}
    for layer, region in expected.items():
        assert (lef.lef_obstruction_region(macro, layer) ^ region).is_empty(), layer
    assert {layer for layer, _ in macro.obstructions} <= set(lef.OBS_LAYERS)
    if name in FLOPS:
        assert not expected["Metal2"].is_empty() and not expected["Via1"].is_empty()
        assert lef.lef_obstruction_region(macro, "Metal2").area() == expected["Metal2"].area()


@pytest.mark.parametrize("name", DRAWN)
def test_check_catches_an_obs_rect_moved(name: str, run_dir: Path) -> None:
    """The first OBS RECT of each layer the cell has, moved 0.5 um right alone (every
    other layer as written): caught on that layer only, both as extra and as missing OBS;
    moved one grid step, caught on that layer only; as written, no problem."""
    written, gds = our_lef(run_dir)
    text = written.read_text()
    assert lef.check_lef(written, gds, [name]) == []
    macro = lef.read_lef_macros(text)[name]
    layers = [layer for layer in lef.OBS_LAYERS if not lef.lef_obstruction_region(macro, layer).is_empty()]
    if name in FLOPS:
        assert layers == list(lef.OBS_LAYERS), layers
    assert layers
    for layer in layers:
        start, end, rect = _obs_rect(text, name, layer)
        x1, y1, x2, y2 = (float(v) for v in rect.groups())
        moved = text[start:end].replace(rect.group(0), f"RECT {x1 + 0.5:.3f} {y1} {x2 + 0.5:.3f} {y2} ;", 1)
        damaged = run_dir / f"obs_{layer}.lef"
        damaged.write_text(text[:start] + moved + text[end:])
        problems = lef.check_lef(damaged, gds, [name])
        assert problems and all(p.startswith(f"{name}: OBS on {layer} ") for p in problems), (layer, problems)
        assert any("where the GDS has none" in p for p in problems), problems
        assert any("missing where the GDS has it" in p for p in problems), problems
        step = tech.rule("grid")
        nudged = text[start:end].replace(rect.group(0), f"RECT {x1 + step:.3f} {y1} {x2 + step:.3f} {y2} ;", 1)
        damaged.write_text(text[:start] + nudged + text[end:])
        problems = lef.check_lef(damaged, gds, [name])
        assert problems and all(p.startswith(f"{name}: OBS on {layer} ") for p in problems), (layer, problems)


# A Via1 on a pin: V1.a square, Metal1 around it V1.c on every side and V1.c1 on two
# opposite sides (the kit's rules, by name), one way or the other.
def via1_landings() -> tuple[tuple[int, int], ...]:
    via, side, end = (tech.rule_dbu(rule) for rule in ("V1.a", "V1.c", "V1.c1"))
    return ((via + 2 * end, via + 2 * side), (via + 2 * side, via + 2 * end))


def metal2_tracks() -> tuple[int, int]:
    """(pitch, offset) of the kit tech LEF's Metal2, dbu: its tracks are x = offset + k x pitch."""
    text = tech.kit_path(tech.KIT_TECH_LEF).read_text()
    layer = re.search(r"^LAYER Metal2\b(.*?)^END Metal2\b", text, re.S | re.M)
    assert layer, "the kit tech LEF has no LAYER Metal2"
    pitch = re.search(r"^\s*PITCH\s+([\d.]+)\s*;", layer.group(1), re.M)
    offset = re.search(r"^\s*OFFSET\s+([\d.]+)\s*;", layer.group(1), re.M)
    assert pitch and offset, "the kit tech LEF's Metal2 has no PITCH or OFFSET"
    return tech.um(float(pitch.group(1))), tech.um(float(offset.group(1)))


def landing(region: db.Region, on_track: bool) -> db.Box | None:
    """A Via1 landing (via1_landings) inside the pin's region: centred on a Metal2 track if
    `on_track`, anywhere otherwise; None if none fits. A landing that fits can slide left
    and down until it meets the region's edges (or, on a track, down alone), so only those
    places are tried."""
    region = region.merged()
    bound = region.bbox()
    xs = sorted({point.x for polygon in region.each() for point in polygon.each_point_hull()})
    ys = sorted({point.y for polygon in region.each() for point in polygon.each_point_hull()})
    pitch, offset = metal2_tracks()
    for width, height in via1_landings():
        if on_track:
            first = -(-(bound.left + width // 2 - offset) // pitch)
            lefts = [offset + k * pitch - width // 2 for k in range(first, (bound.right - offset) // pitch + 1)]
        else:
            lefts = xs
        for left in lefts:
            for bottom in ys:
                box = db.Box(left, bottom, left + width, bottom + height)
                if (db.Region(box) - region).is_empty():
                    return box
    return None


def landing_problems(macro: lef.LefMacro, on_track: bool) -> list[str]:
    """Signal pins of the macro with no Via1 landing (on a Metal2 track if `on_track`)."""
    return [f"{macro.name}/{pin}: no Via1 landing" + " on a Metal2 track" * on_track
            for pin in macro.pins if pin not in lef.SUPPLY_USE
            and landing(lef.lef_pin_region(macro, pin), on_track) is None]


@pytest.mark.parametrize("name", DRAWN)
def test_every_signal_pin_holds_a_via1(name: str, run_dir: Path) -> None:
    """Each signal pin of the LEF holds a Via1 with the kit's Metal1 enclosures; a flop's
    (the column-plan router's pins) centred on a Metal2 track of the kit tech LEF. The
    domino cells' pins are drawn to hold a Via1, not on a track (README): on_track is
    asked of flops only."""
    written, _ = our_lef(run_dir)
    macro = lef.read_lef_macros(written.read_text())[name]
    on_track = isinstance(cells.drawn_description(name), Flop)
    assert landing_problems(macro, on_track) == []
    # and the landing found lies on the pin's own Metal1 in the GDS (the LEF equals it)
    assert lef.check_lef(written, list(drawn_gds()), [name]) == []


@pytest.mark.parametrize("name", FLOPS)
def test_a_pin_one_step_short_of_a_landing_is_caught(name: str) -> None:
    """Each signal pin in turn replaced by exactly the landing found on its track passes;
    one grid step shorter, or one step narrower, or moved one step off the track, it
    fails, that pin alone, the others passing (moved, it still holds a Via1 off the track)."""
    macro = lef.read_lef_macros(COMMITTED.read_text())[name]
    step = tech.rule_dbu("grid")
    signal = [pin for pin in macro.pins if pin not in lef.SUPPLY_USE]
    for pin in signal:
        box = landing(lef.lef_pin_region(macro, pin), on_track=True)
        assert box is not None, pin

        def with_pin(shape: db.Box) -> lef.LefMacro:
            changed = lef.LefMacro(macro.name, macro.size, dict(macro.pins), macro.obstructions, macro.antenna)
            changed.pins[pin] = [(lef.PIN_LAYER, tuple(v * tech.DBU for v in (shape.left, shape.bottom,
                                                                             shape.right, shape.top)))]
            return changed
        assert landing_problems(with_pin(box), True) == [], pin
        for short in (db.Box(box.left, box.bottom, box.right, box.top - step),
                      db.Box(box.left + step, box.bottom, box.right, box.top)):
            assert landing_problems(with_pin(short), True) == [f"{name}/{pin}: no Via1 landing on a Metal2 track"], \
                (pin, short)
        moved = db.Box(box.left + step, box.bottom, box.right + step, box.top)
        assert landing_problems(with_pin(moved), True) == [f"{name}/{pin}: no Via1 landing on a Metal2 track"], pin
        assert landing_problems(with_pin(moved), False) == [], pin


@pytest.mark.parametrize("name", FLOPS)
def test_flop_metal2_is_counted_in_its_report(name: str, run_dir: Path) -> None:
    """The flop's report gives the Metal2 of its GDS (merged shapes, um2) and its Via1
    cuts as this test counts them on a fresh build; the LEF's OBS Metal2 has the same area."""
    written, gds = our_lef(run_dir)
    layout = db.Layout()
    layout.read(str(next(path for path in gds if path.stem == name)))
    cell = layout.cell(name)
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal2"]))).merged()
    via1 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Via1"]))).merged()
    figures = compare.report_figures((ROOT / "reports" / f"{name}.md").read_text())
    assert figures[("figure", "Metal2 shapes in the cell", name)] == metal2.count() > 0
    assert figures[("figure", "Metal2 area in the cell (um2)", name)] == pytest.approx(metal2.area() * tech.DBU ** 2,
                                                                                      abs=1e-9)
    assert figures[("figure", "Via1 cuts in the cell", name)] == via1.count() > 0
    macro = lef.read_lef_macros(written.read_text())[name]
    assert lef.lef_obstruction_region(macro, "Metal2").area() == metal2.area()
