"""The keeper noise rule on every domino cell: on the extracted netlist of each drawn cell
(conftest.CELLS) and on the hand schematic of each pending one. Simulated: the drawn keeper
is the narrowest width passing at typ and slow; a halved keeper is not found narrowest; no
keeper fails at each corner; at each corner the topmost inputs 10 mV below the level lifting
Y to 10% of VDD pass and 10 mV above it fail; with the topmost inputs at a level between
the levels lifting Y at slow with a 0.300 um keeper and one grid step narrower, the
narrower fails at slow alone. reports/keeper.md covers every cell with the widths of
today's netlists.

On planted measurement values (noise_check replaced): the search rejects a width where one
corner's DC or transient Y alone is one step past 0.12 V, takes the first width passing at
every corner, and keeps its first and last width; the worst Y is the greatest of four
unequal values wherever it stands. A drawn cell's search and keeper-less checks are those
of keeper.measure, whose runs reports/keeper.md's regeneration (tests/test_54_rebuild.py)
reads too. On planted ngspice output (a fake `ngspice` on PATH): a
missing, garbled or repeated measurement, a crash, an ignored .nodeset and a delay the bench
could not measure each fail naming the cause."""
from __future__ import annotations

import json
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import BUILD, CELLS, jobs
from elkeep import tech
from elkeep.characterization import keeper
from pending_cells import CASE_IDS, CASES, HAND, any_cell

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "keeper.md"

# One extracted device line each as Magic writes them (format check of the substitution).
EXTRACTED = """.subckt dut A B CLK Y VDD VSS
X0 DYN CLK VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.1p ps=1.4u w=0.5u l=0.13u
X1 VDD Y DYN VDD sg13_lv_pmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.3u l=0.13u
X2 Y DYN VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=1.2u l=0.13u
X3 Y DYN VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u
.ends
"""
# The same as a hand schematic (CDL M lines).
HAND_CDL = """.SUBCKT dut A B CLK Y VDD VSS
MPpre DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPkeep DYN Y VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPinv Y DYN VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MNinv Y DYN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
"""


def test_keeper_is_found_and_resized() -> None:
    mos, dyn = keeper.find_keeper(EXTRACTED)
    assert (mos.name, dyn) == ("X1", "DYN")
    resized = keeper.with_keeper_width(EXTRACTED, 0.6)
    line = next(l for l in resized.splitlines() if l.startswith("X1 "))
    assert "w=0.600u" in line and "ad=0.102p" in line and "as=0.102p" in line
    assert "pd=1.58u" in line and "ps=1.58u" in line
    assert "X1 " not in keeper.with_keeper_width(EXTRACTED, None).replace("* keeper removed: X1", "")


def test_hand_schematic_keeper_is_found_and_resized() -> None:
    """CDL M lines are read as X calls."""
    mos, dyn = keeper.find_keeper(HAND_CDL)
    assert (mos.name, dyn, mos.params["w"]) == ("XMPkeep", "DYN", "0.30u")
    resized = keeper.with_keeper_width(HAND_CDL, 0.2)
    assert "XMPkeep DYN Y VDD VDD sg13_lv_pmos w=0.200u" in resized


def test_no_keeper_is_an_error_for_the_width_reader(tmp_path: Path) -> None:
    path = tmp_path / "none.spice"
    path.write_text(keeper.with_keeper_width(EXTRACTED, None))
    with pytest.raises(keeper.KeeperNotFound, match="between VDD and the dynamic node DYN"):
        keeper.drawn_keeper_width(path)
    with pytest.raises(FileNotFoundError, match="does not exist"):
        keeper.drawn_keeper_width(tmp_path / "missing.spice")


@pytest.fixture(params=CASES, ids=CASE_IDS)
def case(request: pytest.FixtureRequest, signoff):
    """(description, netlist): a drawn cell's extracted netlist, a pending cell's hand schematic."""
    name, source = request.param
    cell = any_cell(name)
    return cell, cell.schematic if source == HAND else signoff(name)[1]


KEEPER_RUNS = BUILD / "tests" / "keeper"


def measured(cell, netlist: Path) -> keeper.CellKeeper | None:
    """A drawn cell's keeper.measure on its extracted netlist (cached for the session: the
    report's regeneration, tests/test_54_rebuild.py, reads the same runs), jobs() runs at a
    time; None for a pending cell (no report: its checks run here alone)."""
    if cell.name not in CELLS:
        return None
    return keeper.measure(cell, netlist, KEEPER_RUNS / cell.name, jobs=jobs())


def test_drawn_keeper_is_narrowest_passing(case, run_dir: Path) -> None:
    """keeper.narrowest_keeper on the netlist (for a drawn cell, the search of its
    keeper.measure: the same call)."""
    cell, netlist = case
    whole = measured(cell, netlist)
    result = whole.search if whole else keeper.narrowest_keeper(netlist, cell, run_dir)
    assert result.found, f"{cell.name}: no keeper width passes the noise rule"
    drawn = keeper.drawn_keeper_width(netlist)
    assert drawn >= tech.rule("Act.a")
    assert result.width == drawn, f"{cell.name}: drawn keeper {drawn} um, narrowest passing {result.width} um"
    assert drawn == cell.keeper_width, \
        f"{cell.name}: netlist keeper {drawn} um, description {cell.keeper_width} um"
    assert set(result.tried[-1][1]) == {"typ", "slow"}


def test_damage_half_keeper_is_caught(case, run_dir: Path) -> None:
    """Keeper cut to half: the search on the damaged netlist must not find the halved width
    the narrowest passing (with every drawn keeper at Act.a today the half is below Act.a,
    where the search does not start)."""
    cell, netlist = case
    drawn = keeper.drawn_keeper_width(netlist)
    half = round(drawn / 2, 3)
    damaged = run_dir / "half.spice"
    damaged.write_text(keeper.with_keeper_width(netlist.read_text(), half))
    assert keeper.drawn_keeper_width(damaged) == half
    result = keeper.narrowest_keeper(damaged, cell, run_dir / "run")
    assert result.width != half


def test_damage_no_keeper_fails_the_rule(case, run_dir: Path) -> None:
    """The netlist without its keeper fails the rule at each corner (for a drawn cell, the
    keeper-less checks of its keeper.measure: the same runs)."""
    cell, netlist = case
    text = keeper.with_keeper_width(netlist.read_text(), None)
    whole = measured(cell, netlist)
    for corner in keeper.RULE_CORNERS:
        check = whole.no_keeper[corner] if whole else keeper.noise_check(text, cell, corner, run_dir, f"none_{corner}")
        assert check.corner == corner
        assert not check.passed, f"{cell.name}: no keeper passes at {corner}: {check}"


@pytest.mark.parametrize("name", CELLS)
def test_report_covers_the_cell(name: str, signoff) -> None:
    """reports/keeper.md has the cell, with today's drawn keeper as the narrowest passing."""
    netlist = signoff(name)[1]
    drawn = keeper.drawn_keeper_width(netlist)
    problems = keeper.report_problems(REPORT.read_text(), {name: drawn})
    assert not problems, "regenerate with `python -m elkeep.characterization.keeper report --cell all " \
                         "--run-dir build/keeper --out reports/keeper.md`:\n" + "\n".join(problems)


def test_damage_report_without_a_cell_or_with_a_failed_verdict_is_caught() -> None:
    text = REPORT.read_text()
    rows = keeper.summary(text)
    assert set(CELLS) <= set(rows)
    name = CELLS[0]
    narrowest, drawn, _ = rows[name]
    widths = {name: float(drawn)}
    assert keeper.report_problems(text, widths) == []
    row = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    assert keeper.report_problems(text.replace(row + "\n", ""), widths)
    assert keeper.report_problems(text.replace(row, row.replace("| pass |", "| FAIL |")), widths)
    assert keeper.report_problems(text, {name: float(drawn) + 0.005})


@pytest.mark.parametrize("corner", keeper.RULE_CORNERS)
def test_rule_limit_is_enforced(case, corner: str, run_dir: Path) -> None:
    """With the drawn keeper, at each corner: the topmost inputs 10 mV below the level that
    lifts Y to 10% of VDD there pass that corner's check, 10 mV above it fail."""
    cell, netlist = case
    text = keeper.netlist_text(netlist)
    level = keeper.lifting_input_level(text, cell, corner, run_dir, "lift")
    assert level is not None and keeper.NOISE_INPUT < level < keeper.RULE_VDD
    inside = keeper.noise_check(text, cell, corner, run_dir, "inside", level - 0.01)
    past = keeper.noise_check(text, cell, corner, run_dir, "past", level + 0.01)
    assert inside.passed, inside
    assert not past.passed, past


# A keeper wide enough that one grid step more raises the level lifting Y (reports/keeper.md:
# from 0.15 to 0.20 um that level barely moves, at typ it falls; from 0.25 um up it rises).
WIDE_KEEPER = 0.300


def test_one_grid_step_narrower_fails_at_slow_alone(case, run_dir: Path) -> None:
    """The rule made to bind above Act.a: the topmost inputs at the level halfway between
    the levels lifting Y to 10% of VDD at slow with the keeper at WIDE_KEEPER and one grid
    step narrower (lifting_input_level). At that level WIDE_KEEPER passes at slow; one grid
    step narrower fails at slow and passes at typ."""
    cell, netlist = case
    text = keeper.netlist_text(netlist)
    step = tech.rule("grid")
    wide = keeper.with_keeper_width(text, WIDE_KEEPER, cell.output, cell.supplies[0])
    narrow = keeper.with_keeper_width(text, round(WIDE_KEEPER - step, 3), cell.output, cell.supplies[0])
    lift_wide = keeper.lifting_input_level(wide, cell, "slow", run_dir, "lift_wide")
    lift_narrow = keeper.lifting_input_level(narrow, cell, "slow", run_dir, "lift_narrow")
    resolution = keeper.RULE_VDD / 2 ** keeper.BISECTION_STEPS
    assert lift_wide is not None and lift_narrow is not None
    assert lift_wide - lift_narrow > 4 * resolution, (lift_narrow, lift_wide)
    level = (lift_wide + lift_narrow) / 2
    passing = keeper.noise_check(wide, cell, "slow", run_dir, "wide_slow", level)
    failing = keeper.noise_check(narrow, cell, "slow", run_dir, "narrow_slow", level)
    other = keeper.noise_check(narrow, cell, "typ", run_dir, "narrow_typ", level)
    assert passing.passed, passing
    assert not failing.passed, failing
    assert other.passed, other


# ------------------------------------------------ verdicts on planted measurement values

LIMIT = keeper.NOISE_LIMIT
PAST = math.nextafter(LIMIT, math.inf)          # one representable step above the limit
ACT_A = tech.rule("Act.a")
GRID = tech.rule("grid")
SEARCH_CELL = any_cell(CASES[0][0])             # a description; its own netlist is not used


def planted_search(monkeypatch: pytest.MonkeyPatch, tmp_path: Path, values, max_steps: int = 6):
    """narrowest_keeper on EXTRACTED with noise_check planted: values(width, corner) ->
    (y_dc, y_tran), width read from the keeper's w= in the netlist each check is given."""
    def planted(text, cell, corner, run_dir, name, level=keeper.NOISE_INPUT):
        width = round(keeper.spice_number(keeper.find_keeper(text)[0].params["w"]) * 1e6, 3)
        return keeper.NoiseResult(corner, *values(width, corner))
    monkeypatch.setattr(keeper, "noise_check", planted)
    netlist = tmp_path / "dut.spice"
    netlist.write_text(EXTRACTED)
    return keeper.narrowest_keeper(netlist, SEARCH_CELL, tmp_path, max_steps)


def test_noise_result_fails_one_step_past_the_limit_on_each_term() -> None:
    assert keeper.NoiseResult("typ", LIMIT, LIMIT).passed
    assert not keeper.NoiseResult("typ", PAST, LIMIT).passed
    assert not keeper.NoiseResult("typ", LIMIT, PAST).passed


@pytest.mark.parametrize("term", ["dc", "tran"])
@pytest.mark.parametrize("corner", keeper.RULE_CORNERS)
def test_search_fails_a_width_on_one_corner_and_one_term_alone(
        monkeypatch: pytest.MonkeyPatch, tmp_path: Path, corner: str, term: str) -> None:
    """Planted: at Act.a one corner's DC or transient Y one step past 0.12 V, every other
    Y at exactly 0.12 V; one grid step wider everything at 0.12 V. The search must reject
    Act.a and stop at the next step; the report's row for Act.a says FAIL."""
    def values(width, at):
        if width == ACT_A and at == corner:
            return (PAST, LIMIT) if term == "dc" else (LIMIT, PAST)
        return LIMIT, LIMIT
    result = planted_search(monkeypatch, tmp_path, values)
    assert result.width == round(ACT_A + GRID, 3)
    assert [width for width, _ in result.tried] == [ACT_A, result.width]
    failing = result.tried[0][1]
    assert [c for c in keeper.RULE_CORNERS if not failing[c].passed] == [corner]
    lines = keeper._cell_section(planted_keeper(result))
    assert f"| {ACT_A:.3f} |" in next(line for line in lines if "| FAIL |" in line)
    assert f"| {result.width:.3f} |" in next(line for line in lines if "| pass |" in line)


@pytest.mark.parametrize("binding", keeper.RULE_CORNERS)
def test_narrowest_is_the_first_width_passing_at_every_corner(
        monkeypatch: pytest.MonkeyPatch, tmp_path: Path, binding: str) -> None:
    """Planted: one corner passes from Act.a + 1 step, the other (either order) from
    Act.a + 3 steps; the narrowest is Act.a + 3 steps whichever corner binds."""
    def values(width, corner):
        first = ACT_A + (3 if corner == binding else 1) * GRID
        return (LIMIT, LIMIT) if width >= first - 1e-9 else (PAST, PAST)
    result = planted_search(monkeypatch, tmp_path, values)
    assert result.width == round(ACT_A + 3 * GRID, 3)
    assert len(result.tried) == 4


def test_narrowest_is_the_first_passing_not_a_later_one(
        monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    """Planted: Act.a + 1 step passes, + 2 steps fails, wider passes: Act.a + 1 step."""
    fails = {ACT_A, round(ACT_A + 2 * GRID, 3)}
    result = planted_search(monkeypatch, tmp_path,
                            lambda width, corner: (PAST, LIMIT) if width in fails else (LIMIT, LIMIT))
    assert result.width == round(ACT_A + GRID, 3)


@pytest.mark.parametrize("steps", [0, 6])
def test_search_keeps_its_first_and_last_width(
        monkeypatch: pytest.MonkeyPatch, tmp_path: Path, steps: int) -> None:
    """Planted: only Act.a + `steps` grid steps passes; with max_steps 6 that is the first
    (0) or the last (6) width the search may try."""
    only = round(ACT_A + steps * GRID, 3)
    result = planted_search(monkeypatch, tmp_path,
                            lambda width, corner: (LIMIT, LIMIT) if width == only else (LIMIT, PAST))
    assert result.width == only
    assert len(result.tried) == steps + 1


def test_search_with_no_passing_width_finds_none(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    result = planted_search(monkeypatch, tmp_path, lambda width, corner: (PAST, LIMIT))
    assert not result.found
    assert [width for width, _ in result.tried] == [round(ACT_A + k * GRID, 3) for k in range(7)]


def planted_keeper(search: keeper.KeeperResult, ys: list[float] | None = None) -> keeper.CellKeeper:
    """A CellKeeper of SEARCH_CELL around `search`; ys, if given: Y typ DC, typ tran, slow
    DC, slow tran at its narrowest width (replacing that width's checks)."""
    tried = [(width, checks) for width, checks in search.tried]
    if ys is not None:
        index = [width for width, _ in tried].index(search.width)
        tried[index] = (search.width, {"typ": keeper.NoiseResult("typ", ys[0], ys[1]),
                                       "slow": keeper.NoiseResult("slow", ys[2], ys[3])})
    none = {corner: keeper.NoiseResult(corner, 1.2, 1.2) for corner in keeper.RULE_CORNERS}
    curve = [keeper.CurvePoint(0.15, {"typ": 0.6, "slow": 0.5}, 100e-12, 12e-6),
             keeper.CurvePoint(0.2, {"typ": 0.7, "slow": None}, 110e-12, 13e-6)]
    return keeper.CellKeeper(SEARCH_CELL, Path("dut.spice"), search.width or 0.15,
                             replace(search, tried=tried), none, curve)


@pytest.mark.parametrize("position", range(4))
def test_worst_y_is_the_greatest_at_the_narrowest_width(position: int) -> None:
    """Unequal Ys at the narrowest width, the greatest at each of the four places (typ DC,
    typ tran, slow DC, slow tran: first to last); a failing narrower width with greater Ys
    before it. worst and the report's summary give the greatest of the four."""
    ys = [1e-6, 2e-6, 3e-6, 4e-6]
    ys[position], ys[3] = ys[3], ys[position]
    failing = {corner: keeper.NoiseResult(corner, 0.5, 0.6) for corner in keeper.RULE_CORNERS}
    passing = {corner: keeper.NoiseResult(corner, 0.0, 0.0) for corner in keeper.RULE_CORNERS}
    search = keeper.KeeperResult(0.155, [(0.150, failing), (0.155, passing)])
    result = planted_keeper(search, ys)
    assert result.worst == 4e-6
    assert result.worst == max(ys) != min(ys)
    row = keeper.summary(keeper.report_text([result]))[SEARCH_CELL.name]
    assert row == ("0.155", "0.155", "pass")
    line = next(line for line in keeper.report_text([result]).splitlines()
                if line.startswith(f"| {SEARCH_CELL.name} |"))
    assert "| 4e-06 |" in line


def test_worst_y_needs_every_corner_at_the_narrowest_width() -> None:
    checks = {"typ": keeper.NoiseResult("typ", 0.0, 0.0)}
    result = planted_keeper(keeper.KeeperResult(0.15, [(0.15, checks)]))
    with pytest.raises(ValueError, match=r"no check at \['slow'\]"):
        result.worst


def test_measure_runs_again_for_any_other_input(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    """keeper.measure keeps its runs per description, netlist text and widths (simulations
    replaced by stand-ins that count their calls): the same call again runs nothing; a
    netlist of another keeper width, other widths or another description run again."""
    calls: list[str] = []

    def counted(name, value):
        def stand_in(*args, **kwargs):
            calls.append(name)
            return value
        return stand_in
    for name, value in (("narrowest_keeper", "search"), ("noise_check", "noise"), ("lifting_input_level", 0.5),
                        ("evaluation_time", 1e-11), ("average_power", 1e-6)):
        monkeypatch.setattr(keeper, name, counted(name, value))
    monkeypatch.setattr(keeper, "_CELLS_MEASURED", {})
    cell = any_cell(CELLS[0])
    netlist = cell.schematic
    wider = tmp_path / "wider.cdl"
    wider.write_text(keeper.with_keeper_width(keeper.netlist_text(netlist), 0.3, cell.output, cell.supplies[0]))

    def runs(*args, **kwargs) -> int:
        before = len(calls)
        keeper.measure(*args, **kwargs)
        return len(calls) - before
    first = runs(cell, netlist, tmp_path / "a", widths=(0.15, 0.2))
    assert first == 1 + len(keeper.RULE_CORNERS) + 2 * (len(keeper.RULE_CORNERS) + 2)
    assert runs(cell, netlist, tmp_path / "b", widths=(0.15, 0.2)) == 0
    assert runs(cell, wider, tmp_path / "c", widths=(0.15, 0.2)) == first
    assert runs(cell, netlist, tmp_path / "d", widths=(0.15,)) > 0
    other = replace(cell, sizes=replace(cell.sizes, keeper_width=0.3))
    assert runs(other, netlist, tmp_path / "e", widths=(0.15, 0.2)) == first


# ------------------------------------------------ checks that cannot run

FAKE_NGSPICE = """#!{python}
# Stands in for ngspice: prints the reply planted for the deck's name and exits with its code.
import json, os, pathlib, sys
replies = json.loads(pathlib.Path(os.environ["KEEPER_REPLIES"]).read_text())
text, code = replies[pathlib.Path(sys.argv[-1]).stem]
sys.stdout.write(text)
sys.exit(code)
"""
DC_OK = "No. of Data Rows : 1\ny_dc = 0.00354522\n"
TRAN_OK = "No. of Data Rows : 1020\ny_tran              =  3.548878e-03\n"
LIFT_OK = "y_at_vdd = 1.2\na_lift = 0.616992\n"


def fake_ngspice(monkeypatch: pytest.MonkeyPatch, tmp_path: Path, replies: dict[str, tuple[str, int]]) -> None:
    """An `ngspice` first on PATH that answers each deck (by name) with planted output."""
    folder = tmp_path / "bin"
    folder.mkdir(parents=True)
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.replace("{python}", sys.executable))
    script.chmod(0o755)
    (tmp_path / "replies.json").write_text(json.dumps(replies))
    monkeypatch.setenv("KEEPER_REPLIES", str(tmp_path / "replies.json"))
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def fake_noise_check(monkeypatch, tmp_path: Path, dc: tuple[str, int], tran: tuple[str, int]):
    fake_ngspice(monkeypatch, tmp_path, {"n_dc": dc, "n_tran": tran})
    return keeper.noise_check(DUT_TEXT, DUT, "typ", tmp_path / "run", "n")


def fake_lifting_level(monkeypatch, tmp_path: Path, reply: tuple[str, int]):
    fake_ngspice(monkeypatch, tmp_path, {"lift": reply})
    return keeper.lifting_input_level(DUT_TEXT, DUT, "typ", tmp_path / "run", "lift")


# EXTRACTED with a domino cell's name and pins (only the bench reads them; ngspice is planted).
DUT = SEARCH_CELL
DUT_TEXT = EXTRACTED.replace(".subckt dut A B CLK Y VDD VSS", f".subckt {DUT.name} {' '.join(DUT.pins)}")


def test_planted_replies_are_read(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    """The fake's well-formed replies give their numbers (the cases below differ in one line)."""
    assert fake_noise_check(monkeypatch, tmp_path, (DC_OK, 0), (TRAN_OK, 0)) == \
        keeper.NoiseResult("typ", 0.00354522, 3.548878e-03)
    assert fake_lifting_level(monkeypatch, tmp_path / "lift", (LIFT_OK, 0)) == 0.616992
    held = fake_lifting_level(monkeypatch, tmp_path / "held", (LIFT_OK.replace("1.2", "0.12"), 0))
    assert held is None


GARBLES = {"missing": lambda line: "", "not a number": lambda line: line.split("=")[0] + "= 1.2.3",
           "trailing text": lambda line: line + "x", "nan": lambda line: line.split("=")[0] + "= nan",
           "twice": lambda line: line + "\n" + line}
CAUSES = {"missing": "made no {key}", "not a number": "is not a number", "trailing text": "is not a number",
          "nan": "is not a finite number", "twice": "printed {key} 2 times"}


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("key", ["y_dc", "y_tran"])
def test_noise_check_without_a_y_fails_naming_it(monkeypatch: pytest.MonkeyPatch, tmp_path: Path,
                                                  key: str, garble: str) -> None:
    dc, tran = DC_OK, TRAN_OK
    if key == "y_dc":
        dc = dc.replace("y_dc = 0.00354522", GARBLES[garble]("y_dc = 0.00354522"))
    else:
        tran = tran.replace("y_tran              =  3.548878e-03",
                            GARBLES[garble]("y_tran              =  3.548878e-03"))
    with pytest.raises(keeper.CheckNotRun, match=re.escape(CAUSES[garble].format(key=key))):
        fake_noise_check(monkeypatch, tmp_path, (dc, 0), (tran, 0))


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("key", ["y_at_vdd", "a_lift"])
def test_lifting_level_without_a_measurement_fails_naming_it(
        monkeypatch: pytest.MonkeyPatch, tmp_path: Path, key: str, garble: str) -> None:
    """The Y at VDD that decides 'held at VDD', and the bisection's result."""
    line = next(line for line in LIFT_OK.splitlines() if line.startswith(key))
    with pytest.raises(keeper.CheckNotRun, match=re.escape(CAUSES[garble].format(key=key))):
        fake_lifting_level(monkeypatch, tmp_path, (LIFT_OK.replace(line, GARBLES[garble](line)), 0))


def test_crashed_or_warned_runs_fail_naming_it(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    """ngspice exiting 139 (with its output complete), and a .nodeset ngspice ignored."""
    with pytest.raises(RuntimeError, match="ngspice failed"):
        fake_noise_check(monkeypatch, tmp_path / "a", (DC_OK, 139), (TRAN_OK, 0))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        fake_lifting_level(monkeypatch, tmp_path / "b", (LIFT_OK, 139))
    ignored = "Warning: Nodeset on non-existent node x1.dyn\n"
    with pytest.raises(keeper.CheckNotRun, match="ignored the .nodeset"):
        fake_noise_check(monkeypatch, tmp_path / "c", (ignored + DC_OK, 0), (TRAN_OK, 0))


def test_evaluation_time_without_a_crossing_fails_naming_it(monkeypatch: pytest.MonkeyPatch,
                                                             tmp_path: Path) -> None:
    """A run that prints no delay raises with the bench's cause, not a 'does not evaluate'."""
    fake_ngspice(monkeypatch, tmp_path, {"eval": ("No. of Data Rows : 300\n", 0)})
    with pytest.raises(keeper.CheckNotRun, match="evaluation time eval at typ: .*no crossing"):
        keeper.evaluation_time(DUT_TEXT, DUT, "typ", tmp_path / "run", "eval")


def test_garbled_netlist_fails_naming_it(tmp_path: Path) -> None:
    """A netlist whose .subckt has other pins than the description's, or no .subckt of the cell."""
    with pytest.raises(ValueError, match="differ from the description's"):
        keeper.noise_check(DUT_TEXT.replace(" CLK ", " CK "), DUT, "typ", tmp_path, "pins")
    with pytest.raises(ValueError, match=f"no .subckt {DUT.name}"):
        keeper.noise_check(EXTRACTED, DUT, "typ", tmp_path, "name")
