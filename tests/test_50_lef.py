"""LEF from the GDS: kit cells' pins equal the kit LEF; ours reads in OpenROAD and KLayout;
the committed file is the regenerated one; a pin moved off its shape is caught."""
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


def test_openroad_reads_it_with_the_kit_tech_lef(run_dir: Path) -> None:
    written, _ = our_lef(run_dir)
    script = run_dir / "read.tcl"
    script.write_text(
        f"read_lef {tech.kit_path(tech.KIT_TECH_LEF)}\nread_lef {written}\n"
        "foreach lib [[ord::get_db] getLibs] { foreach master [$lib getMasters] {\n"
        "  puts \"MASTER [$master getName] [$master getWidth] [$master getHeight] [[$master getSite] getName]\"\n"
        "  foreach term [$master getMTerms] { puts \"TERM [$master getName] [$term getName] [$term getIoType] [$term getSigType]\" } } }\n")
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                          capture_output=True, text=True, cwd=run_dir)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output
    assert not re.search(r"\[(ERROR|WARNING)", output), output
    for name in CELLS:
        assert re.search(rf"MASTER {name} \d+ {tech.um(tech.CELL_HEIGHT)} CoreSite", output), output
        terms = {(pin, io, sig) for master, pin, io, sig in re.findall(r"TERM (\S+) (\S+) (\S+) (\S+)", output)
                 if master == name}
        assert terms == {(pin, lef.LEF_DIRECTION[direction], {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL"))
                         for pin, direction in cells.description(name).directions.items()}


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
