"""Routed block (issue 2, step 10): eight ek_dand2_r4 slices between kit flops through
OpenROAD-flow-scripts, signed off by OpenSTA (both corners), the kit DRC and the kit LVS.

The flow runs once per session (about 2 minutes on 2 cores); the damage tests reuse its
results and prove each check fails on its damage.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from elkeep import tech
from elkeep.flow import block

RUN_DIR = block.REPO / "build" / "flow" / "test_block"


@pytest.fixture(scope="module")
def views(dand2_gds: Path) -> block.CellViews:
    views = block.project_views()
    assert views.gds.resolve() == dand2_gds.resolve()
    return views


@pytest.fixture(scope="module")
def result(views: block.CellViews) -> block.BlockResult:
    # all the cores this run was given (make exports NPROC)
    return block.run(views, RUN_DIR, cores=int(os.environ.get("NPROC", os.cpu_count())))


@pytest.fixture(scope="module")
def results_dir(result: block.BlockResult) -> Path:
    return block.results_dir(RUN_DIR.resolve())


def test_timing_met_at_both_corners(result: block.BlockResult) -> None:
    assert result.clock_period_ns == block.CLOCK_PERIOD_NS
    assert set(result.sta) == set(block.CORNERS)
    for corner, slack in result.sta.items():
        assert slack["setup"] >= 0, f"setup violated at {corner}: {slack}"
        assert slack["hold"] >= 0, f"hold violated at {corner}: {slack}"
        # The domino input checks (A and B of every gate) were timed, not lost.
        assert slack["nonseq_setup_checks"] == 2 * result.cell_count, slack
        assert slack["nonseq_hold_checks"] == 2 * result.cell_count, slack


def test_drc_clean(result: block.BlockResult) -> None:
    assert result.drc_violations == {}


def test_lvs_match(result: block.BlockResult) -> None:
    assert result.lvs_match, "\n".join(result.lvs_problems)
    assert result.lvs_problems == []


def test_our_cells_in_final_netlist(result: block.BlockResult) -> None:
    assert result.cell_count >= block.MIN_CELLS


def test_summary_written(result: block.BlockResult) -> None:
    assert (RUN_DIR / "summary.json").is_file()
    assert result.clean


# --- damage: each check must catch its damage ------------------------------------------

def test_damage_short_clock_fails_setup(result: block.BlockResult, results_dir: Path,
                                        views: block.CellViews) -> None:
    sdc = (results_dir / "6_final.sdc").read_text()
    fast = re.sub(r"-period \S+", f"-period {block.CLOCK_PERIOD_NS / 4}", sdc, count=1)
    assert fast != sdc
    damaged = RUN_DIR / "damage" / "fast_clock.sdc"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(fast)
    sta = block.signoff_sta(results_dir, views, RUN_DIR / "damage" / "fast_clock_sta.log", sdc=damaged)
    assert min(corner["setup"] for corner in sta.values()) < 0


def _add_to_nonseq_hold(liberty: str, extra_ns: float) -> str:
    """Every value of every non_seq_hold_falling table, plus extra_ns."""
    group_starts = [m.start() for m in re.finditer(r"\btiming\s*\([^)]*\)\s*\{", liberty)]
    number = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")
    out, position = [], 0
    for match in re.finditer(r"timing_type\s*:\s*\"?non_seq_hold_falling\"?\s*;", liberty):
        start = max(s for s in group_starts if s < match.start())
        depth = 0
        for end in range(liberty.index("{", start), len(liberty)):
            depth += {"{": 1, "}": -1}.get(liberty[end], 0)
            if depth == 0:
                break
        group = re.sub(r"values\s*\(([^;]*)\)\s*;",
                       lambda v: "values (" + number.sub(lambda n: f"{float(n.group()) + extra_ns:.6f}",
                                                         v.group(1)) + ");",
                       liberty[start:end + 1])
        out += [liberty[position:start], group]
        position = end + 1
    assert out, "no non_seq_hold_falling arc in the Liberty"
    return "".join(out) + liberty[position:]


def test_damage_late_domino_hold_is_caught(result: block.BlockResult, results_dir: Path,
                                           views: block.CellViews) -> None:
    """A non_seq hold of 0.5 ns more at the gates' inputs violates hold at the falling edge
    that launches a/b; OpenSTA alone times it half a period early and would pass it."""
    folder = RUN_DIR / "damage" / "late_hold"
    folder.mkdir(parents=True, exist_ok=True)
    damaged = {}
    for corner in block.CORNERS:
        path = folder / views.lib(corner).name
        path.write_text(_add_to_nonseq_hold(views.lib(corner).read_text(), 0.5))
        damaged[corner] = path
    late = block.CellViews(views.lef, views.gds, damaged["typ"], damaged["slow"], views.cdl)
    sta = block.signoff_sta(results_dir, late, folder / "sta.log")
    assert min(corner["hold"] for corner in sta.values()) < 0


def test_damage_narrow_metal_fails_drc(result: block.BlockResult, results_dir: Path) -> None:
    layout = db.Layout()
    layout.read(str(results_dir / "6_final.gds"))
    top = layout.cell(block.DESIGN_NAME)
    metal1 = layout.layer(*tech.LAYERS["Metal1"])
    width = tech.um(tech.rule("M1.a")) // 2   # half the minimum Metal1 width
    top.shapes(metal1).insert(db.Box(tech.um(-5), tech.um(-5), tech.um(-5) + width, tech.um(-3)))
    damaged = RUN_DIR / "damage" / "narrow_metal" / "6_final.gds"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(damaged))
    assert "M1.a" in block.run_drc(damaged, block.DESIGN_NAME, damaged.parent / "drc").violations


def test_damage_swapped_pins_fail_lvs(result: block.BlockResult, results_dir: Path) -> None:
    netlist = (RUN_DIR / "lvs" / f"{block.DESIGN_NAME}.cdl").read_text()
    # The first of our instances: pins A B CLK Y VDD VSS; exchange the nets on A and CLK.
    match = re.search(rf"^(X\S+) (\S+) (\S+) (\S+) ((?:.|\n\+)*?{block.CELL})$", netlist, re.M)
    assert match, "no ek_dand2_r4 instance in the block CDL"
    swapped = f"{match.group(1)} {match.group(4)} {match.group(3)} {match.group(2)} {match.group(5)}"
    damaged = RUN_DIR / "damage" / "swapped_pins" / "block.cdl"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(netlist[:match.start()] + swapped + netlist[match.end():])
    verdict = block.run_lvs(results_dir / "6_final.gds", damaged, block.DESIGN_NAME, damaged.parent / "lvs",
                            deep=True)
    assert not verdict.match, verdict.summary()


def test_damage_missing_cells_are_counted(result: block.BlockResult, results_dir: Path, tmp_path: Path) -> None:
    netlist = (results_dir / "6_final.v").read_text()
    fewer = re.sub(rf"^(\s*){block.CELL}(\s)", r"\1sg13g2_and2_1\2", netlist, count=1, flags=re.M)
    damaged = tmp_path / "fewer.v"
    damaged.write_text(fewer)
    assert block.count_cells(damaged) == result.cell_count - 1


def test_missing_view_is_named(tmp_path: Path) -> None:
    views = block.views_in(tmp_path)
    with pytest.raises(block.BlockError, match="elkeep.lef"):
        block.run_flow(views, tmp_path / "run", cores=1)
