"""reports/ek_dand2_r4.md: the committed figures equal the regenerated ones within 1%, the
report has its rows, the bench reproduces the kit's Liberty and keeper.evaluation_time,
and a changed or missing figure is caught."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from elkeep.characterization import compare, keeper

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "ek_dand2_r4.md"


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory: pytest.TempPathFactory) -> str:
    return compare.regenerate(tmp_path_factory.mktemp("compare"))


def test_committed_report_regenerates(regenerated: str) -> None:
    problems = compare.regeneration_problems(REPORT.read_text(), regenerated)
    assert not problems, "regenerate with `python -m elkeep.characterization.compare report " \
                         "--out reports/ek_dand2_r4.md`:\n" + "\n".join(problems)


def test_report_has_the_rows() -> None:
    text = REPORT.read_text()
    figures = compare.report_figures(text)
    main = {(row, column) for header, row, column in figures if header == "figure"}
    columns = [f"{cell} {corner}" for corner in ("typ", "slow")
               for cell in (compare.OUR_CELL, compare.KIT_CELL)]
    for row in compare.ROWS:
        if row.key.startswith("lib_") or row.key == "eval_rise":
            continue
        for column in columns:
            assert (row.label, column) in main, f"report lacks {row.label} for {column}"
    for column in columns[0::2]:
        assert ("evaluation CLK->Y rise (ps)", column) in main
    assert "pre-layout" in text and "500 MHz" in text


def _kit_row(text: str, label: str, column: str) -> float:
    return compare.report_figures(text)[("figure", label, column)]


def test_bench_reproduces_the_kit_liberty(regenerated: str) -> None:
    """The kit's cell on our bench lands on the kit's own Liberty (same slew, load, thresholds)."""
    for corner in ("typ", "slow"):
        column = f"{compare.KIT_CELL} {corner}"
        for simulated, table in (("data rise: A->Y (ours), A->X (kit) (ps)", "Liberty: A->Y / A->X rise (ps)"),
                                 ("fall: CLK->Y precharge (ours), A->X (kit) (ps)", "Liberty: CLK->Y / A->X fall (ps)")):
            ours, kit = _kit_row(regenerated, simulated, column), _kit_row(regenerated, table, column)
            assert abs(ours - kit) <= 0.03 * kit, f"{corner} {simulated}: bench {ours} ps, kit Liberty {kit} ps"


def test_arc_equals_keeper_evaluation_time(tmp_path: Path) -> None:
    """compare.arc at keeper's slew and load gives keeper.evaluation_time (one bench, two callers)."""
    text = compare.extracted_netlist(compare.OUR_CELL, tmp_path).read_text()
    base = compare.kit_conditions("typ")
    cond = compare.Conditions("typ", keeper.INPUT_SLEW * 1e9, keeper.LOAD * 1e12, base.delay_threshold,
                              base.slew_lower, base.slew_upper, -1, -1)
    edge = 2e-9
    stimulus = {"A": (1, []), "B": (1, []), "CLK": (0, [edge])}
    ours = compare.arc(text, compare.OUR_CELL, "Y", stimulus, cond, ("CLK", "rise", edge), "rise",
                       tmp_path / "arc", "eval").delay
    theirs = keeper.evaluation_time(text, compare.OUR_CELL, "typ", tmp_path / "keeper", "eval")
    assert theirs is not None and abs(ours - theirs) <= 0.005 * theirs, (ours, theirs)


def test_damage_changed_figure_is_caught() -> None:
    text = REPORT.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| supply power, output toggling"))
    number = re.findall(r"\| ([0-9.]+) ", row)[0]
    damaged = text.replace(row, row.replace(f"| {number} ", f"| {float(number) * 1.02:.4g} ", 1))
    assert damaged != text
    problems = compare.regeneration_problems(damaged, text)
    assert len(problems) == 1 and "supply power, output toggling" in problems[0]


def test_damage_missing_row_is_caught() -> None:
    text = REPORT.read_text()
    damaged = "\n".join(line for line in text.splitlines() if not line.startswith("| area (um2)"))
    problems = compare.regeneration_problems(damaged, text)
    assert problems and all("area" in problem for problem in problems)
