"""Speed and area targets of every cell (issue 5): each rising delay of ours over the
reference's rising delay from its `timed` input, at the kit index points and corners the
description names, is at most its target; the area at most max_area. The table comes
from compare.speed_table on the extracted netlist (the runs of tests/test_32_report.py,
cached for the session). A target tightened just under a measured ratio must miss, one
just above it must pass."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from conftest import CELLS, jobs
from elkeep.cells import description
from elkeep.characterization import bench, compare

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "compare"
MARGIN = 1e-3            # relative: just under / just above a measured value


@pytest.fixture(scope="module")
def measured(signoff):
    def get(name: str) -> compare.Figures:
        gds, netlist = signoff(name)
        return compare.measure(description(name), netlist, gds, RUNS / name, jobs=jobs())
    return get


def test_points_are_the_kit_index_diagonal() -> None:
    """p0, p1, p3: (18.6 ps, 1.0 fF), (96.6 ps, 23.4 fF), (329.4 ps, 64.8 fF), both corners."""
    for corner in ("typ", "slow"):
        points = {index: bench.point(corner, index) for index in (0, 1, 3)}
        got = {index: (round(c.slew_ns * 1e3, 1), round(c.load_pf * 1e3, 1)) for index, c in points.items()}
        assert got == {0: (18.6, 1.0), 1: (96.6, 23.4), 3: (329.4, 64.8)}, (corner, got)
        assert bench.middle_index(corner) == 3
        assert abs(points[1].ramp - 96.6e-12 / 0.6) < 1e-15


@pytest.mark.parametrize("name", CELLS)
def test_targets_are_met_or_recorded(name: str, measured) -> None:
    """Every target is met, or its miss is a row of UNMET.md with the measured value (within
    1 %), and UNMET.md holds no row for a target that is met: a new miss, a recorded value
    that drifted and a miss that has since been met all fail here."""
    fig = measured(name)
    entries, misses = compare.speed_table(fig)
    table = "\n".join(f"  {e.figure} {e.corner} p{e.point}: {e.value:.3f} (at most {e.limit:.2f})"
                      for e in entries)
    print(f"{name} speed table:\n{table}")
    measured_groups = compare.unmet_groups(fig, misses)
    recorded = compare.recorded_unmet(name)
    rows = "\n".join(compare.unmet_rows(fig, misses))
    assert set(recorded) == set(measured_groups), f"UNMET.md rows for {name} should be:\n{rows}"
    for key, value in measured_groups.items():
        assert recorded[key] == pytest.approx(value, rel=0.01), f"{key}: measured {value:.3f}; rows:\n{rows}"


def test_damage_unrecorded_miss_and_stale_row_are_caught(tmp_path: Path) -> None:
    """A miss without its row, or a row whose figure is met, fails the comparison above."""
    unmet = tmp_path / "UNMET.md"
    unmet.write_text("| issue | figure or check | state |\n|---|---|---|\n"
                     "| 5 | ek_x CLK->Y rise / ref A rise, typ p0, at most 0.90 | 1.034 |\n")
    recorded = compare.recorded_unmet("ek_x", unmet)
    assert recorded == {"ek_x CLK->Y rise / ref A rise, typ p0, at most 0.90": 1.034}
    assert compare.recorded_unmet("ek_y", unmet) == {}


@pytest.mark.parametrize("name", CELLS)
def test_speed_table_covers_every_arc_point_and_corner(name: str, measured) -> None:
    fig = measured(name)
    cell = fig.cell
    entries, _ = compare.speed_table(fig)
    speed = {(e.figure, e.corner, e.point) for e in entries if e.point >= 0}
    arcs = [compare.eval_arc(cell)] + [compare.data_arc(cell, pin) for pin in cell.data_pins]
    assert speed == {(a, c, i) for a in arcs for c in cell.targets.corners for i in cell.targets.points}
    assert [e.figure for e in entries if e.point < 0] == ["area (um2)"]
    # the ratio is ours over the reference's timed rise at the same corner and point
    ref, subject = fig.reference
    for e in entries:
        if e.figure == compare.eval_arc(cell):
            ours = fig.arc(cell.name, "eval", e.corner, e.point).delay
            base = fig.arc(subject.label, f"rise_{ref.timed}", e.corner, e.point).delay
            assert e.value == pytest.approx(ours / base, rel=1e-12)


@pytest.mark.parametrize("name", CELLS)
def test_damage_target_just_under_the_measured_ratio_misses(name: str, measured) -> None:
    fig = measured(name)
    cell = fig.cell
    entries, _ = compare.speed_table(fig)
    worst = max(e.value for e in entries if e.point >= 0)
    data_worst = max(e.value for e in entries if e.point >= 0 and e.figure != compare.eval_arc(cell))
    loose = replace(cell.targets, evaluation=(worst * (1 + MARGIN),) * len(cell.targets.points),
                    data=worst * (1 + MARGIN))
    area = fig.ours.area
    _, misses = compare.speed_table(fig, loose, area * (1 + MARGIN))
    assert not misses, misses
    for position, index in enumerate(cell.targets.points):
        value = max(e.value for e in entries if e.figure == compare.eval_arc(cell) and e.point == index)
        for factor, missed in ((1 - MARGIN, True), (1 + MARGIN, False)):
            evaluation = list(loose.evaluation)
            evaluation[position] = value * factor
            _, misses = compare.speed_table(fig, replace(loose, evaluation=tuple(evaluation)), area * (1 + MARGIN))
            assert bool(misses) == missed and all(m.figure == compare.eval_arc(cell) and m.point == index
                                                  for m in misses), (index, factor, misses)
    for factor, missed in ((1 - MARGIN, True), (1 + MARGIN, False)):
        _, misses = compare.speed_table(fig, replace(loose, data=data_worst * factor), area * (1 + MARGIN))
        assert bool(misses) == missed and all(m.figure != compare.eval_arc(cell) for m in misses), misses
        _, misses = compare.speed_table(fig, loose, area * factor)
        assert bool(misses) == missed and all(m.point < 0 for m in misses), misses
