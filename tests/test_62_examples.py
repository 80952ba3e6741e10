"""Using the cells in a block (README): the two examples a user copies, run as a user runs
them, each signed off by its flow's own checks.

- examples/orfs through OpenROAD-flow-scripts, by elkeep.flow.block's runner: it is the
  routed block (block.BLOCK), run once per session for the whole stage (block_stage, with
  test_60 and test_61): OpenSTA at every corner (block.SIGNOFF), the kit's KLayout DRC
  and LVS (one batch run each for the stage), every domino instance of its Verilog kept;
- examples/librelane through LibreLane 3.0.12's Classic flow (its own venv, `make setup`):
  three domino gates between kit flops (its own Verilog and SDC), Magic and KLayout DRC,
  Netgen LVS with our cells as transistors, timing at every corner.

Each flow runs once on the project's views (lef/, lib/, spice/ and the schematics, the
GDS drawn now); the damage cases reuse the runs: a schematic with one gate moved fails
both LVS and an equivalent one (its devices reordered) passes (for ORFS, two cases of the
stage's one LVS run); a Metal1 strip a grid step under M1.a fails LibreLane's two DRCs and
one at M1.a passes; a pin moved in the LEF stops either example before its flow. The ORFS
runner's own damage cases (setup one step past, a late hold, a narrow strip in its DRC)
are the block's, test_60.
LibreLane's timing verdict is tested on synthetic metrics: each corner's setup and hold
slack one least step under zero fails alone, at zero passes; a missing, non-numeric or
unbounded slack fails.
"""
from __future__ import annotations

import dataclasses
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

import block_stage
from conftest import CELLS
from elkeep import tech
from elkeep.cells import description
from elkeep.flow import block, librelane
from damage import width_strips
from elkeep.views import lef, schematic_spice

RUN_DIR = block.REPO / "build" / "flow" / "test_examples"
CORES = int(os.environ.get("NPROC", os.cpu_count()))


@pytest.fixture(scope="module")
def views() -> block.CellViews:
    """The project's views, the GDS drawn now (block_stage, shared with the block)."""
    return block_stage.views()


@pytest.fixture(scope="module")
def orfs() -> block.BlockResult:
    """examples/orfs routed and signed off: the block (block_stage)."""
    return block_stage.signoff().block


@pytest.fixture(scope="module")
def stage() -> block.Signoff:
    return block_stage.signoff()


@pytest.fixture(scope="module")
def lane(views: block.CellViews) -> librelane.LibreLaneResult:
    return librelane.run(views, RUN_DIR / "librelane", cores=CORES)


def test_example_instantiates_described_cells() -> None:
    """Every cell the example instantiates is ours (a described one, with its pins) or the
    kit's (its flops and clock inverter): the ORFS example, which is the block, and the
    LibreLane example."""
    for verilog in (block.BLOCK.verilog, librelane.VERILOG):
        _instantiates_described_cells(verilog)


def _instantiates_described_cells(verilog: Path) -> None:
    kit_cells = set(lef.read_lef_macros(tech.kit_path(tech.KIT_LEF).read_text()))
    found = [(cell, re.findall(r"\.(\w+)\(", pins)) for cell, pins in
             re.findall(r"^\s*(\w+)\s+\w+\s*\((.*?)\);", verilog.read_text(), re.M | re.S)
             if cell != "module"]
    ours = [(cell, pins) for cell, pins in found if cell not in kit_cells]
    assert ours and {cell for cell, _ in ours} <= set(CELLS), ours
    for cell, pins in ours:
        assert sorted(pins) == sorted(p for p in description(cell).pins if p not in ("VDD", "VSS")), cell
    assert block.count_cells(verilog) == {name: sum(c == name for c, _ in ours) for name in CELLS}


def test_orfs_config_sets_what_the_readme_says() -> None:
    """ADDITIONAL_* for the LEF, GDS and the three corners' Liberty, DONT_USE_CELLS, fill
    cells only, the dont_touch and CTS hooks."""
    text = block.BLOCK.config.read_text()
    settings = dict(re.findall(r"^export\s+(\w+)\s*:?=\s*(.*)$", text, re.M))
    for corner in block.CORNERS:
        assert settings[f"ADDITIONAL_{corner.upper()}_LIBS"] == f"$(ELKEEP_{corner.upper()}_LIB)"
        assert re.search(rf"^ELKEEP_{corner.upper()}_LIB\s+\?= \$\(ELKEEP_ROOT\)/lib/{block.lib_name(corner)}$",
                         text, re.M), corner
    assert settings["ADDITIONAL_LEFS"] == "$(ELKEEP_LEF)" and settings["ADDITIONAL_GDS"] == "$(ELKEEP_GDS)"
    assert settings["DONT_USE_CELLS"] == "$(ELKEEP_CELLS)"
    assert settings["FILL_CELLS"].split() and all("fill" in cell for cell in settings["FILL_CELLS"].split())
    assert settings["PRE_FLOORPLAN_TCL"].endswith("/dont_touch.tcl")
    assert settings["PRE_CTS_TCL"].endswith("/cts_clock_pins.tcl")


def test_librelane_is_the_pinned_version() -> None:
    assert librelane.LIBRELANE_VERSION == "3.0.12"
    assert librelane.librelane_bin().is_file()


def test_librelane_example_needs_no_multicycle(views: block.CellViews) -> None:
    """The shared SDC sets the non_seq multicycle only where Elkeep's Tcl is at hand (ORFS);
    LibreLane has none, so our Liberty must carry sequential checks only."""
    for corner in block.CORNERS:
        for checks in block.liberty_checks(views.lib(corner)).values():
            for types in checks.pins.values():
                assert not any(t.startswith("non_seq_") for t in types), (corner, types)


# --- OpenROAD-flow-scripts ----------------------------------------------------------------

def test_orfs_example_is_clean(orfs: block.BlockResult) -> None:
    assert orfs.drc_violations == {}
    assert orfs.lvs_match, "\n".join(orfs.lvs_problems)
    for corner, timing in orfs.sta.items():
        assert timing.met and not timing.missing, (corner, timing)
    assert orfs.design_rules == {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0}
    assert orfs.cell_count == block.count_cells(block.BLOCK.verilog)
    assert orfs.clean
    print(f"\nORFS example seconds: {orfs.seconds}")


def schematic_variants(name: str, folder: Path) -> tuple[Path, Path]:
    """(damaged, equivalent) copies of a cell's hand schematic: one device's gate moved
    from the first data pin to the second; every device line in reverse order."""
    cell = description(name)
    lines = (block.REPO / "schematics" / f"{name}.cdl").read_text().splitlines()
    devices = [i for i, line in enumerate(lines) if line[:1] in "Mm"]
    moved = next(i for i in devices if lines[i].split()[2] == cell.data_pins[0])
    damaged = list(lines)
    words = damaged[moved].split()
    damaged[moved] = " ".join(words[:2] + [cell.data_pins[1]] + words[3:])
    reordered = list(lines)
    for position, source in zip(devices, reversed(devices)):
        reordered[position] = lines[source]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "damaged").mkdir(exist_ok=True)
    (folder / "equivalent").mkdir(exist_ok=True)
    (folder / "damaged" / f"{name}.cdl").write_text("\n".join(damaged) + "\n")
    (folder / "equivalent" / f"{name}.cdl").write_text("\n".join(reordered) + "\n")
    return folder / "damaged" / f"{name}.cdl", folder / "equivalent" / f"{name}.cdl"


def block_signoff_items(routed: block.Routed) -> tuple[list, list[block.LvsCase]]:
    """This module's cases of the stage's LVS batch: the example's CDL (write_block_cdl, as
    the runner writes it) with the first cell's hand schematic damaged, and with it
    equivalent (schematic_variants)."""
    name = CELLS[0]
    folder = RUN_DIR / "orfs_damage"
    cases = []
    for schematic in schematic_variants(name, folder):
        changed = dataclasses.replace(routed.views, cdl={**routed.views.cdl, name: schematic})
        case = schematic.parent.name
        netlist = block.write_block_cdl(routed.results, changed, folder / case / "lvs" / "example.cdl")
        cases.append(block.LvsCase(f"schematic_{case}", netlist.read_text()))
    return [], cases


def test_orfs_example_lvs_catches_a_damaged_schematic(stage: block.Signoff) -> None:
    """In the stage's one LVS run: the damaged schematic mismatches, the equivalent one
    matches (each with a verdict)."""
    for case, matches in (("damaged", False), ("equivalent", True)):
        verdict = stage.lvs[f"schematic_{case}"]
        assert verdict.error is None, verdict.error
        assert verdict.match == matches, (case, verdict.summary())


def moved_pin_views(views: block.CellViews, folder: Path) -> block.CellViews:
    """The views with the first cell's first data pin RECT moved 0.5 um right in the LEF."""
    name = CELLS[0]
    text = views.lef.read_text()
    start = text.index(f"MACRO {name}\n")
    pin = re.compile(rf"(  PIN {description(name).data_pins[0]}\n.*?RECT )([-\d.]+) (\S+) ([-\d.]+)", re.S)
    match = pin.search(text, start)
    moved = (text[:match.start()] + match.group(1) + f"{float(match.group(2)) + 0.5:.3f} {match.group(3)} "
             f"{float(match.group(4)) + 0.5:.3f}" + text[match.end():])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "moved.lef").write_text(moved)
    return dataclasses.replace(views, lef=folder / "moved.lef")


def test_a_moved_pin_stops_both_examples(views: block.CellViews) -> None:
    """The LEF is checked against the GDS before either flow starts: a pin moved off its
    shape stops the run and is named; the LEF as it is passes."""
    block.check_inputs(views, block.BLOCK)
    moved = moved_pin_views(views, RUN_DIR / "moved_pin")
    pin = f"{CELLS[0]}/{description(CELLS[0]).data_pins[0]}"
    with pytest.raises(block.BlockError, match=re.escape(pin)):
        block.run_flow(moved, RUN_DIR / "moved_pin" / "orfs", 1, block.BLOCK)
    with pytest.raises(block.BlockError, match=re.escape(pin)):
        librelane.run(moved, RUN_DIR / "moved_pin" / "librelane", 1)
    assert not (RUN_DIR / "moved_pin" / "orfs" / "orfs").exists()
    assert not (RUN_DIR / "moved_pin" / "librelane" / "design").exists()


# --- LibreLane ------------------------------------------------------------------------------

def test_librelane_example_is_clean(lane: librelane.LibreLaneResult) -> None:
    assert lane.problems() == []
    for name in librelane.ZERO_METRICS:
        assert lane.metrics[name] == 0, name
    for kind in ("setup", "hold"):
        slacks = lane.corner_slacks(kind)
        assert {corner.split("_", 1)[1].split("_")[0] for corner in slacks} == set(block.CORNERS), slacks
        assert min(slacks.values()) >= 0, slacks
    # Netgen compared our cells as transistors (extracted from the GDS, not black boxes)
    reports = sorted(lane.run_dir.glob("*-netgen-lvs/reports/lvs.netgen.rpt"))
    assert reports and "Final result: Circuits match uniquely." in reports[-1].read_text()
    for name in CELLS:
        assert f"Device classes {name} and {name} are equivalent." in reports[-1].read_text(), name
    print(f"\nLibreLane example seconds: {lane.seconds}")


@pytest.mark.parametrize("name", CELLS)
def test_librelane_lvs_catches_a_damaged_schematic(lane: librelane.LibreLaneResult, views: block.CellViews,
                                                   name: str) -> None:
    folder = RUN_DIR / "librelane_damage" / name
    for schematic, matches in zip(schematic_variants(name, folder), (False, True)):
        case = schematic.parent.name
        library = schematic_spice.write_library(folder / case / "elkeep.spice",
                                      [schematic if cell == name else path for cell, path in views.cdl.items()])
        rerun = librelane.recheck(lane, f"lvs_{name}_{case}", "Netgen.LVS", "Checker.LVS", CORES,
                                  overrides={"EXTRA_SPICE_MODELS": str(library)})
        assert (rerun.metrics["design__lvs_error__count"] == 0) == matches, (case, rerun.metrics)
        assert (rerun.returncode == 0) == matches, case


def test_librelane_drc_catches_a_narrow_strip(lane: librelane.LibreLaneResult) -> None:
    """Two Metal1 strips beside the block, one a grid step under M1.a, one at M1.a, through
    LibreLane's Magic and KLayout DRC: each flags the narrow one, and only it."""
    damaged = RUN_DIR / "librelane_damage" / "narrow_strip.gds"
    narrow = width_strips(lane.run_dir / "final" / "gds" / f"{librelane.DESIGN_NAME}.gds", librelane.DESIGN_NAME,
                          damaged)
    rerun = librelane.recheck(lane, "drc_narrow_strip", "Magic.DRC", "Checker.KLayoutDRC", CORES,
                              elements={"gds": damaged})
    assert rerun.returncode != 0
    assert rerun.metrics["klayout__drc_error__count"] == 1, rerun.metrics
    assert rerun.metrics["magic__drc_error__count"] >= 1, rerun.metrics
    report = sorted(rerun.run_dir.glob("*-magic-drc/reports/drc.magic.rpt"))[-1].read_text()
    boxes = [tuple(float(v) for v in re.findall(r"(-?[\d.]+)um", line))       # " x1um y1um x2um y2um"
             for line in report.splitlines() if re.fullmatch(r"(\s*-?[\d.]+um){4}\s*", line)]
    assert boxes, report
    # Magic marks where the strip falls short of the width: beside it, within M1.a of it
    zone = narrow.to_dtype(tech.DBU).enlarged(tech.rule("M1.a"))
    assert all(zone.contains(db.DPoint(x1, y1)) and zone.contains(db.DPoint(x2, y2)) for x1, y1, x2, y2 in boxes), \
        (boxes, zone)


# --- LibreLane's timing verdict on synthetic metrics (no run) -----------------------------

STEP_NS = 0.0001          # the least step of a slack this verdict is tested at


def synthetic_lane(slacks: dict[tuple[str, str], object] | None = None) -> librelane.LibreLaneResult:
    """A finished run: every zero metric 0, every corner's setup and hold slack at its
    limit (0.0) but those in `slacks` ((kind, corner) -> value; None leaves it out)."""
    metrics: dict[str, object] = {name: 0 for name in librelane.ZERO_METRICS}
    for kind in ("setup", "hold"):
        for corner in block.CORNERS:
            value = (slacks or {}).get((kind, corner), 0.0)
            if value is not None:
                metrics[f"timing__{kind}__ws__corner:nom_{corner}_synthetic"] = value
    return librelane.LibreLaneResult(Path("runs/synthetic"), 0, metrics, 0.0)


ITEMS = [(kind, corner) for kind in ("setup", "hold") for corner in block.CORNERS]


@pytest.mark.parametrize("kind,corner", ITEMS, ids=[f"{k}-{c}" for k, c in ITEMS])
def test_librelane_slack_one_step_past_fails_alone(kind: str, corner: str) -> None:
    """Every slack at 0 passes; one slack one least step under 0, the rest at 0, fails and
    is named; a slack that is missing, not a number or OpenSTA's infinity fails too."""
    assert synthetic_lane().problems() == []
    assert synthetic_lane({(kind, corner): -STEP_NS}).problems() == [f"{kind} slack -0.0001 ns at nom_{corner}_synthetic"]
    assert synthetic_lane({(kind, corner): STEP_NS}).clean
    assert synthetic_lane({(kind, corner): None}).problems() == \
        [f"{kind} slack of {len(block.CORNERS) - 1} corners only: "
         f"{sorted(f'nom_{c}_synthetic' for c in block.CORNERS if c != corner)}"]
    for value in (float("inf"), float("nan"), 1e30, "0.1", True):
        problems = synthetic_lane({(kind, corner): value}).problems()
        assert problems == [f"{kind} slack at nom_{corner}_synthetic is not a timed figure: {value!r}"], value
