"""The characterization benchmark's arithmetic (elkeep.characterization.charbench): the
accuracy comparator against the reference, and the CI projection from JUnit files (the
made-up stages of tests/cases/charbench/). No timing: `make bench` prints the speed."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from elkeep import tech
from elkeep.cells import descriptions
from elkeep.characterization import charbench, liberty_char

CASES = Path(__file__).resolve().parent / "cases" / "charbench"
JUNIT = [CASES / "cells.xml", CASES / "block.xml"]
CELLS = ["ek_fix_a_1", "ek_fix_b_1"]          # the fixture's cells (not the library's)
CORNERS = ["typ", "slow", "fast"]


def table(value: float) -> list[list[float]]:
    return [[value] * 7 for _ in range(7)]


def off(value: float, factor: float = 1.0, add: float = 0.0) -> list[list[float]]:
    """A 7x7 table of `value` with one point moved (the others exact)."""
    values = table(value)
    values[3][5] = value * factor + add
    return values


@pytest.mark.parametrize("value,moved,caught", [
    # 100 ps: 1% (1 ps) is the larger bound
    (0.100, {"factor": 1.011}, True), (0.100, {"factor": 0.989}, True),
    (0.100, {"factor": 1.009}, False), (0.100, {"factor": 0.991}, False),
    # 20 ps: 0.5 ps is the larger bound
    (0.020, {"add": 0.6e-3}, True), (0.020, {"add": -0.6e-3}, True),
    (0.020, {"add": 0.4e-3}, False), (0.020, {"add": -0.4e-3}, False),
])
def test_delay_comparator(value, moved, caught):
    found = charbench.differences({"CLK.cell_rise": table(value)}, {"CLK.cell_rise": off(value, **moved)},
                                  charbench.DELAY)
    assert len(found) == 49
    assert charbench.within(found) is not caught
    if caught:
        assert (found[0].table, found[0].row, found[0].column) == ("CLK.cell_rise", 3, 5)
        assert found[0].ratio > 1 and all(d.ratio <= 1 for d in found[1:])


def test_constraint_comparator_allows_one_bisection_bracket():
    """0.5 ps (or 1%) plus one bracket (RESOLUTION): 1.4 ps passes at 0, 1.6 ps does not."""
    limit = 0.5e-3 + charbench.liberty_char.RESOLUTION * 1e9
    assert charbench.CONSTRAINT.limit(0.0) == pytest.approx(limit)
    for moved, caught in ((limit + 0.1e-3, True), (limit - 0.1e-3, False)):
        found = charbench.differences({"setup_r.A": [[0.0] * 4] * 4},
                                      {"setup_r.A": [[0.0, moved, 0.0, 0.0]] + [[0.0] * 4] * 3},
                                      charbench.CONSTRAINT)
        assert charbench.within(found) is not caught


def test_comparator_points_missing_or_unmeasured():
    """A NaN in the reference was not measured (skipped); one in the candidate fails."""
    reference, candidate = table(0.1), table(0.1)
    reference[0][0] = math.nan
    assert len(charbench.differences({"t": reference}, {"t": candidate}, charbench.DELAY)) == 48
    candidate[1][1] = math.nan
    found = charbench.differences({"t": reference}, {"t": candidate}, charbench.DELAY)
    assert not charbench.within(found) and (found[0].row, found[0].column) == (1, 1)


def test_junit_attribution():
    stages, cases = charbench.read_junit(JUNIT)
    assert stages == {"cells": 100.0, "block": 50.0}
    assert len(cases) == 12
    costs = charbench.attribute(stages, cases, CELLS, CORNERS)
    # a pair shares its seconds; a cell name inside a longer word is not the cell;
    # suite time outside the tests is fixed
    assert costs.cell == {"ek_fix_a_1": 12.0, "ek_fix_b_1": 22.0}
    assert costs.cell_corner == {("ek_fix_a_1", "typ"): 6.0, ("ek_fix_a_1", "slow"): 8.0,
                                 ("ek_fix_b_1", "typ"): 12.0, ("ek_fix_b_1", "slow"): 16.0}
    assert costs.corner == {"typ": 2.0, "slow": 4.0}
    assert costs.fixed == pytest.approx(5 + 3 + 10 + 45 + 5)
    assert costs.total == 150.0
    assert costs.of_cell("ek_fix_a_1") == 26.0


def test_projection_arithmetic():
    """Three corners from two measured (x 3/2), four flops of 60 tables against domino
    cells of 20 and 60 (mean 40), an 8-bit column of domino cells."""
    stages, cases = charbench.read_junit(JUNIT)
    costs = charbench.attribute(stages, cases, CELLS, CORNERS)
    projection = charbench.Projection(costs, CORNERS, ["typ", "slow"], CELLS,
                                      {"ek_fix_a_1": 20, "ek_fix_b_1": 60}, 60)
    assert projection.cell_cost("ek_fix_a_1") == pytest.approx(12 + 14 * 1.5)
    assert projection.cell_cost("ek_fix_b_1") == pytest.approx(22 + 28 * 1.5)
    assert projection.domino == pytest.approx(48.5)
    assert projection.flop == pytest.approx(60 / 40 * 48.5)
    assert projection.column == pytest.approx(8 * 48.5)
    assert projection.fixed == pytest.approx(68 + 6 * 1.5)
    assert projection.total == pytest.approx(77 + 33 + 64 + 4 * 72.75 + 388)
    text = projection.text()
    assert "projected CI" in text and "853 s" in text and "fits" in text
    projection.extra = charbench.CI_BUDGET - 853          # exactly the hour
    assert "fits" in projection.text()
    projection.extra += 1                                 # a second past it
    assert "OVER by" in projection.text()


def test_bad_junit_is_named(tmp_path):
    bad = tmp_path / "cells.xml"
    bad.write_text("not xml")
    with pytest.raises(ValueError, match="cells.xml: not a readable JUnit XML"):
        charbench.read_junit([bad])
    bad.write_text("<report/>")
    with pytest.raises(ValueError, match="root element <report>"):
        charbench.read_junit([bad])


def test_arc_tables_take_a_negative_delay_but_none_before_the_input_edge():
    """With a slow ramp Y may cross 50% before the input does (a negative delay, kept),
    never before the input edge starts (half a ramp before its 50% point: refused), and a
    transition is positive. Measurements made up, no simulation."""
    tech.kit_root()  # nokit
    cell = next(iter(descriptions().values()))
    setup = liberty_char.load_setup(cell.schematic, cell, "typ")
    half_ramp = setup.ramp(setup.slews[6]) / 2
    base = {f"{name}_{row}_{column}": value for row in range(7) for column in range(7)
            for name, value in (("cr", 50e-12), ("tr", 40e-12), ("cf", 60e-12), ("tf", 30e-12), ("qr", -1e-14),
                                ("qf", -1e-14), ("yhigh", setup.vdd), ("ylow", 0.0))}

    def tables(**moved: float) -> dict:
        return liberty_char.arc_tables(setup, {"clk_arc": dict(base, **moved)}, Path("."))

    assert tables(cr_6_0=-0.999 * half_ramp)[f"{cell.clock}.cell_rise"][6][0] < 0
    with pytest.raises(liberty_char.CharacterizationError, match="before the input edge began"):
        tables(cr_6_0=-1.001 * half_ramp)
    with pytest.raises(liberty_char.CharacterizationError, match="transition is not positive"):
        tables(tf_2_3=0.0)
