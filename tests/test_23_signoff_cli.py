"""Level 2: sign-off from the command line. `python -m elkeep.signoff.drc|lvs CELL_OR_GDS`
(what `make drc|lvs CELL=x` runs) prints the verdict and what fails, and exits 0 when
clean or matching, 1 on a violation or a mismatch, 2 on bad input naming the cause.
One kit run per verdict: a clean cell, and damaged copies one step past their check."""
from __future__ import annotations

import re
import subprocess
import sys

import klayout.db as db
import pytest

from elkeep import cells, tech
from elkeep.cells import write_gds
import damage

from conftest import BUILD, CELLS, ROOT

FOLDER = BUILD / "tests" / "signoff_cli"
# a cell with two data pins the stack tells apart (swapping their labels is a damage)
UNEVEN = next(name for name in CELLS if damage.uneven_pair(name))


def command(check: str, *args: str) -> subprocess.CompletedProcess:
    proc = subprocess.run([sys.executable, "-m", f"elkeep.signoff.{check}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, encoding="utf-8")
    print(proc.stdout, proc.stderr)
    return proc


def damaged(name: str, kind: str):
    return write_gds(damage.damaged_layout(name, kind), FOLDER / f"{kind}_{name}" / f"{name}.gds")


def test_drc_clean_cell_by_name():
    """A cell name builds the cell into the run folder; clean: exit 0, CLEAN."""
    name = CELLS[0]
    run_dir = FOLDER / "drc_clean"
    proc = command("drc", name, "--run-dir", run_dir)
    assert proc.returncode == 0
    assert f"DRC {name}: CLEAN" in proc.stdout
    assert (run_dir / f"{name}.gds").is_file()


def test_drc_spacing_one_step_under_its_rule():
    """Metal1 one grid step closer than M1.b: exit 1, the rule and its place printed, the
    place where the damage is (the gap the damage narrows, top-cell um)."""
    name = CELLS[0]
    gds = damaged(name, "spacing")
    proc = command("drc", gds, "--run-dir", gds.parent)
    assert proc.returncode == 1
    assert f"DRC {name}: 1 violation(s)" in proc.stdout
    places = re.findall(r"^\s+(\S+) at \(([-\d.]+), ([-\d.]+)\) - \(([-\d.]+), ([-\d.]+)\) um$",
                        proc.stdout, re.M)
    assert places and {rule for rule, *_ in places} == {"M1.b"}
    layout = cells.layout_of(name)
    gap = damage.tightest_metal1_gap(layout.top_cell()).bbox()
    for _, *box in places:
        assert db.DBox(*map(float, box)).to_itype(tech.DBU).inside(gap), (box, gap)


def test_lvs_clean_cell_by_name():
    name = CELLS[0]
    proc = command("lvs", name, "--run-dir", FOLDER / "lvs_clean")
    assert proc.returncode == 0
    assert f"LVS {name}: MATCH" in proc.stdout


def test_lvs_swapped_pins():
    """Two data pins' labels swapped (same topology): exit 1, the port mismatch printed."""
    first, second = damage.uneven_pair(UNEVEN)
    gds = damaged(UNEVEN, "swap_inputs")
    proc = command("lvs", gds, "--run-dir", gds.parent)
    assert proc.returncode == 1
    assert f"LVS {UNEVEN}: MISMATCH" in proc.stdout
    assert f"Port mismatch '{first}' vs. '{second}'" in proc.stdout


def test_lvs_removed_contact():
    """The last data pin's only gate contact removed: exit 1, that pin named (the layout
    has no pin for it; the kit's log shows it only as a port mismatch)."""
    pin = cells.description(UNEVEN).data_pins[-1]
    gds = damaged(UNEVEN, "contact")
    proc = command("lvs", gds, "--run-dir", gds.parent)
    assert proc.returncode == 1
    assert f"pin (None, '{pin}'): no layout pin" in proc.stdout


def test_bad_input_names_the_cause(tmp_path, capsys):
    """Exit 2 and the cause, before any kit run (the commands' main, in this process)."""
    from elkeep.signoff import drc, lvs
    name = CELLS[0]
    gds = cells.build_gds(name, tmp_path)
    other = db.Layout()
    other.create_cell("not_elkeep")
    foreign = write_gds(other, tmp_path / "foreign.gds")
    junk = tmp_path / "junk.gds"
    junk.write_text("not a layout\n")
    cases = [
        (("drc", "no_such_cell"), "unknown cell 'no_such_cell'"),
        (("lvs", "no_such_cell"), "unknown cell 'no_such_cell'"),
        (("drc", tmp_path / "missing.gds"), "missing.gds does not exist"),
        (("drc", junk), "cannot read"),
        (("drc", gds, "--topcell", "no_such_top"), "has no cell 'no_such_top'"),
        (("lvs", gds, "--netlist", tmp_path / "missing.cdl"), "missing.cdl does not exist"),
        (("lvs", gds, "--netlist", tech.kit_path(tech.KIT_CDL)), f"has no .SUBCKT {name}"),
        (("lvs", foreign), "not_elkeep is no Elkeep cell: give --netlist"),
    ]
    for (check, *args), cause in cases:
        main = {"drc": drc.main, "lvs": lvs.main}[check]
        assert main([*map(str, args), "--run-dir", str(tmp_path / "run")]) == 2, args
        stderr = capsys.readouterr().err
        assert cause in stderr, (args, stderr)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("entry,caught", [("E", True), ("W", False)])
def test_lvs_reads_comparer_errors(tmp_path, entry, caught):
    """The comparer's log in the .lvsdb: an error entry is a problem, a warning is not."""
    from elkeep.signoff.lvs import comparer_errors
    lvsdb = tmp_path / "x.lvsdb"
    lvsdb.write_text(f"Z(\n X(a A 1\n  L(\n   M({entry} B('Port mismatch \\'A\\' vs. \\'B\\''))\n  )\n )\n)\n")
    assert comparer_errors(lvsdb) == (["Port mismatch 'A' vs. 'B'"] if caught else [])
