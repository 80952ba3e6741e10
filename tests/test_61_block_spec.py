"""The block's stated constraints (issue 6, deliverable 8): the SDC (clock, uncertainty,
IO delays, driving cell, load), the derates, the limits and the corner/RC pairs the tools
apply equal the tables of flow/README.md (elkeep.flow.spec). A copy of the SDC, the
flow's configuration, the sign-off or a Liberty file with one value moved by one least
step fails, naming that value; the unchanged copy passes.

On the routed block (run once per session, block_stage, shared with test_60 and test_62): the SDC the
flow signed off with is the stated one; a max slew limit or a max load limit one least
step under the block's worst fails the sign-off alone (the other at its worst), and both
at their worst pass. The worst slew and load are the largest of report_constraints.tcl's
figures, tested on synthetic lines: unequal ones in both orders, removed and garbled ones.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

import block_stage
from conftest import BUILD
from elkeep.flow import block, spec

RUN_DIR = BUILD / "tests" / "test_61_block_spec"


@pytest.fixture(scope="module")
def table() -> dict[str, str]:
    return spec.stated()


@pytest.fixture(scope="module")
def settings() -> spec.FlowSettings:
    return spec.flow_settings(run_dir=RUN_DIR / "settings")


def judge(found: list[spec.Difference], expected: str | None) -> None:
    """No difference (expected None), or one that names the expected value."""
    text = "\n".join(map(str, found)) or "no difference"
    if expected is None:
        assert found == [], text
    else:
        assert expected in {difference.name for difference in found}, text


# --- the table --------------------------------------------------------------------------

def test_unreadable_table_is_named(tmp_path: Path) -> None:
    with pytest.raises(spec.SpecError, match="does not exist"):
        spec.stated(tmp_path / "README.md")
    text = spec.README.read_text()
    empty = tmp_path / "empty.md"
    empty.write_text(text.replace("`", ""))
    with pytest.raises(spec.SpecError, match="states no value"):
        spec.stated(empty)
    row = next(line for line in text.splitlines() if line.startswith("| clock period |"))
    twice = tmp_path / "twice.md"
    twice.write_text(text.replace(row, row + "\n" + row))
    with pytest.raises(spec.SpecError, match="'clock period' is stated twice"):
        spec.stated(twice)


def test_project_applies_the_table(table: dict[str, str], settings: spec.FlowSettings, run_dir: Path) -> None:
    """The whole comparison (`python -m elkeep.flow.spec`): every stated value is compared
    and equal; a stated value no source answers is named."""
    judge(spec.check(table, settings, run_dir), None)
    extra = spec.unanswered(table | {"max skew": "0.1 ns"}, table)
    assert [(d.source, d.name) for d in extra] == [("table", "max skew")]


# --- the SDC ----------------------------------------------------------------------------

def _append(line: str):
    return lambda sdc: sdc + f"\n{line}\n"


def _replace(old: str, new: str):
    def change(sdc: str) -> str:
        assert sdc.count(old) == 1, f"examples/orfs/constraint.sdc no longer holds {old!r}: update this case"
        return sdc.replace(old, new)
    return change


# name -> (the value that must differ, the change: one least step, 1 ps / 1 fF / 0.001)
SDC_CASES = {
    "period": ("clock period", _replace("set clk_period 2.0\n", "set clk_period 1.999\n")),
    "waveform": ("clock waveform", _replace("[list 0 [expr $clk_period / 2]]", "[list 0 1.001]")),
    "uncertainty": ("clock uncertainty", _replace("set_clock_uncertainty 0.05 ", "set_clock_uncertainty 0.051 ")),
    "input_delay": ("input delay", _replace("set_input_delay  [expr $clk_period * $clk_io_pct]",
                                            "set_input_delay  0.401")),
    "input_edge": ("input delay", _replace("-clock clk -clock_fall $non_clock_inputs", "-clock clk $non_clock_inputs")),
    "input_ports": ("input delay ports", _replace("-clock clk -clock_fall $non_clock_inputs",
                                                  "-clock clk -clock_fall [lrange $non_clock_inputs 1 end]")),
    "output_delay": ("output delay", _replace("set_output_delay [expr $clk_period * $clk_io_pct]",
                                              "set_output_delay 0.401")),
    "output_edge": ("output delay", _replace("-clock clk -clock_fall [all_outputs]", "-clock clk [all_outputs]")),
    "driving_cell": ("driving cell", _replace("-lib_cell sg13g2_buf_1 ", "-lib_cell sg13g2_buf_2 ")),
    "load": ("output load", _replace("set_load 0.005 ", "set_load 0.006 ")),
    "derate": ("timing derate", _append("set_timing_derate -late 1.001")),
    "max_transition": ("max transition (SDC)", _append("set_max_transition 2.5074 [current_design]")),
    "max_capacitance": ("max capacitance (SDC)", _append("set_max_capacitance 0.3 [current_design]")),
    "max_fanout": ("max fanout (SDC)", _append("set_max_fanout 8 [current_design]")),
    "multicycle": ("multicycle paths", _append("set_multicycle_path -setup 2 -from [all_inputs -no_clocks]")),
    "other": ("other SDC commands", _append("set_false_path -from [all_inputs -no_clocks]")),
}


@pytest.mark.parametrize("case", ["unchanged", *SDC_CASES])
def test_sdc_applies_the_table(table: dict[str, str], settings: spec.FlowSettings, run_dir: Path,
                               case: str) -> None:
    """The project's SDC, read by OpenSTA on the block's netlist, applies the stated values
    (`unchanged`: a verbatim copy); each copy with one value moved by a least step fails,
    naming that value."""
    sdc = Path(settings.variables["SDC_FILE"])
    assert sdc == block.DESIGN_DIR / "constraint.sdc"
    text = sdc.read_text()
    copy = run_dir / sdc.name
    copy.write_text(text if case == "unchanged" else SDC_CASES[case][1](text))
    found = spec.differences(table, spec.applied_sdc(copy, settings, run_dir).values, "SDC")
    judge(found, None if case == "unchanged" else SDC_CASES[case][0])


# --- the flow's corners, Liberty and RC -------------------------------------------------

def _wrapper(folder: Path, lines: list[str]) -> Path:
    """A configuration that is the block's config.mk (examples/orfs) with `lines` after it."""
    config = folder / "config.mk"
    config.write_text("\n".join([f"include {block.BLOCK.config}", *lines, ""]))
    return config


def _platform_with_derate(folder: Path, platform: Path) -> Path:
    """The platform (every file linked) with a derate.tcl, which the flow would source."""
    copy = folder / "platform"
    copy.mkdir()
    for entry in platform.iterdir():
        (copy / entry.name).symlink_to(entry)
    (copy / "derate.tcl").write_text("set_timing_derate -late 1.001\n")
    return copy


FLOW_CASES = ["unchanged", "corner_dropped", "liberty_swapped", "rc_swapped", "rcx_swapped", "platform_derate"]


@pytest.mark.parametrize("case", FLOW_CASES)
def test_flow_applies_the_table(table: dict[str, str], settings: spec.FlowSettings, run_dir: Path,
                                case: str) -> None:
    """examples/orfs/config.mk, as OpenROAD-flow-scripts resolves it, has the stated corners, each
    with its Liberty files and RC (`unchanged`: a configuration that only includes it); a
    copy with one corner, Liberty, RC file or derate changed fails, naming it. (The
    platform sets RCX_RULES after the design's configuration: only make's command line,
    where block.run_flow passes its views, can change it.)"""
    corners = settings.corners
    platform = settings.platform
    lines, overrides, expected = {
        "unchanged": ([], {}, None),
        "corner_dropped": ([f"export CORNERS = {' '.join(corners[:-1])}"], {}, f"{corners[-1]}: Liberty"),
        # the second corner reads the first one's Liberty of ours
        "liberty_swapped": ([f"export ADDITIONAL_{corners[1].upper()}_LIBS = $(ELKEEP_{corners[0].upper()}_LIB)"],
                            {}, f"{corners[1]}: Liberty"),
        "rc_swapped": ([f"export LAYER_PARASITICS_FILE = {run_dir / 'setRC.tcl'}"], {},
                       f"{corners[0]}: RC in the flow"),
        "rcx_swapped": ([], {"RCX_RULES": str(run_dir / "rcx_patterns.rules")},
                        f"{corners[0]}: RC of the sign-off SPEF"),
        "platform_derate": ([f"export PLATFORM_DIR = {run_dir / 'platform'}"], {}, "timing derate"),
    }[case]
    if case == "rc_swapped":
        (run_dir / "setRC.tcl").write_text((platform / "setRC.tcl").read_text())
    if case == "rcx_swapped":
        (run_dir / "rcx_patterns.rules").write_text((platform / "rcx_patterns.rules").read_text())
    if case == "platform_derate":
        _platform_with_derate(run_dir, platform)
    config = _wrapper(run_dir, lines)
    found = spec.differences(table, spec.flow_settings(config, overrides, run_dir).values(), "flow")
    judge(found, expected)


@pytest.mark.parametrize("case", ["unchanged", "check_dropped", "liberty_swapped"])
def test_signoff_applies_the_table(table: dict[str, str], case: str, monkeypatch: pytest.MonkeyPatch) -> None:
    """The sign-off reads each corner's stated Liberty files and holds it to the stated
    checks; one check dropped at a corner, or a corner reading another's Liberty, fails."""
    corners = list(block.CORNERS)
    views = block.project_views()
    expected = None
    if case == "check_dropped":
        last = corners[-1]
        monkeypatch.setitem(block.SIGNOFF, last, block.SIGNOFF[last][1:])
        expected = f"{last}: signed off"
    if case == "liberty_swapped":
        views = views.with_libs({corners[1]: views.lib(corners[0])})
        expected = f"{corners[1]}: Liberty"
    found = spec.differences(table, spec.signoff_values(views), "sign-off")
    judge(found, expected)


# --- the Liberty's limits ---------------------------------------------------------------

# name -> (the value that must differ, ours or the kit's file, its text, the changed text)
LIBERTY_CASES = {
    "our_capacitance": ("max capacitance (Liberty, our outputs)", True,
                        "max_capacitance : 0.0234;", "max_capacitance : 0.0235;"),
    "our_fanout": ("max fanout (Liberty, our cells)", True,
                   "default_max_capacitance : 0.3;", "default_max_capacitance : 0.3;\n  default_max_fanout : 8;"),
    "kit_transition": ("max transition (Liberty)", False, "max_transition : 2.5074;", "max_transition : 2.5075;"),
    "kit_capacitance": ("max capacitance (Liberty, kit outputs)", False,
                        "max_capacitance : 4.8;", "max_capacitance : 4.8001;"),
    "kit_fanout": ("max fanout (Liberty, kit)", False, "default_max_fanout : 8;", "default_max_fanout : 7;"),
}


@pytest.mark.parametrize("case", ["unchanged", *LIBERTY_CASES])
def test_liberty_limit_moved_fails(table: dict[str, str], settings: spec.FlowSettings, run_dir: Path,
                                   case: str) -> None:
    """The first corner's files, copied (`unchanged`) or with one limit moved by a least
    step in one place."""
    kit, ours = settings.libs(settings.corners[0])
    libs = {False: kit, True: ours}
    if case != "unchanged":
        _, which, old, new = LIBERTY_CASES[case]
        text = libs[which].read_text()
        assert old in text, f"{libs[which].name} no longer holds {old!r}: update this case"
        libs[which] = run_dir / libs[which].name
        libs[which].write_text(text.replace(old, new, 1))
    found = spec.differences(table, spec.liberty_limits([libs[False], libs[True]]), "Liberty")
    judge(found, None if case == "unchanged" else LIBERTY_CASES[case][0])


# --- the routed block -------------------------------------------------------------------

@pytest.fixture(scope="module")
def block_results_dir() -> Path:
    """The flow's results folder of the block (6_final.odb, .spef, .sdc ...)."""
    return block_stage.routed().results


@pytest.fixture(scope="module")
def block_views() -> block.CellViews:
    return block_stage.views()


@pytest.fixture(scope="module")
def routed(block_results_dir: Path, settings: spec.FlowSettings) -> spec.Applied:
    """The flow's final SDC as OpenSTA holds it on the routed block, with its SPEF."""
    return spec.applied_sdc(block_results_dir / "6_final.sdc", settings, RUN_DIR / "routed",
                            routed=block_results_dir)


def test_signed_off_sdc_is_the_stated_one(table: dict[str, str], routed: spec.Applied) -> None:
    judge(spec.differences(table, routed.values, "final SDC"), None)


# which limit is one least step (1 ps / 1 fF) under the routed block's worst; the other
# is at its worst
LIMIT_CASES = {"slew_past": ("slew",), "capacitance_past": ("capacitance",), "both_at_worst": ()}


@pytest.mark.parametrize("case", LIMIT_CASES)
def test_limits_just_under_the_worst_fail(block_results_dir: Path, block_views: block.CellViews,
                                          routed: spec.Applied, run_dir: Path, case: str) -> None:
    """A max transition or a max capacitance 1 ps / 1 fF under the routed block's worst
    slew or load (over every pin and corner, spec.worst_slew_and_load), the other limit at
    its worst (rounded up to the 6 digits OpenSTA prints), fails that rule alone; both at
    their worst pass (max fanout: test_60_block.py)."""
    step = 0.001
    worst = {kind: math.ceil(routed.worst[kind] * 10 ** spec.DIGITS) / 10 ** spec.DIGITS
             for kind in ("slew", "capacitance")}
    assert worst["slew"] > step and worst["capacitance"] > step, routed.worst
    past = LIMIT_CASES[case]
    limit = {kind: value - step if kind in past else value for kind, value in worst.items()}
    sdc = run_dir / "limits.sdc"
    sdc.write_text((block_results_dir / "6_final.sdc").read_text()
                   + f"\nset_max_transition {limit['slew']:.6f} [current_design]"
                   + f"\nset_max_capacitance {limit['capacitance']:.6f} [current_design]\n")
    sta = block.signoff_sta(block_results_dir, block_views, run_dir / "sta.log", sdc=sdc)
    assert (sta.design_rules["max_slew"] > 0) == ("slew" in past), (limit, sta.design_rules)
    assert (sta.design_rules["max_capacitance"] > 0) == ("capacitance" in past), (limit, sta.design_rules)
    assert sta.design_rules["max_fanout"] == 0
    assert all(timing.met for timing in sta.corners.values())
    assert sta.met == (not past)


# --- the worst slew and load, from report_constraints.tcl's lines (no OpenSTA) -----------

def _figure_lines(slews: list[float], loads: list[float]) -> list[str]:
    """ELKEEP_SLEW lines (one pin per slew, its fall 0.01 ns) and ELKEEP_LOAD lines, in
    the given order, among other lines."""
    return (["ELKEEP_PORT clk input"]
            + [f"ELKEEP_SLEW u{i}/A slow {slew:.9f} 0.010000000" for i, slew in enumerate(slews)]
            + [f"ELKEEP_LOAD u{i}/X fast {load:.9f}" for i, load in enumerate(loads)]
            + ["ELKEEP_CONSTRAINTS_DONE"])


# unequal, the largest first in one order and last in the other
UNEQUAL = (0.3, 0.1, 0.2)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_slew_and_load_is_the_largest(order: str) -> None:
    """The largest of unequal slews (rise or fall) and loads, given in both orders: a
    smallest taken for the largest, or the first or last dropped, gives another value."""
    values = list(UNEQUAL if order == "forward" else reversed(UNEQUAL))
    worst = spec.worst_slew_and_load(_figure_lines(values, [v / 10 for v in values]), Path("constraints.log"))
    assert worst == {"slew": 0.3, "capacitance": pytest.approx(0.03, abs=1e-12)}
    # a fall slew larger than every rise counts too
    lines = _figure_lines(values, [0.01]) + ["ELKEEP_SLEW u9/Y typ 0.050000000 0.400000000"]
    assert spec.worst_slew_and_load(lines, Path("constraints.log"))["slew"] == 0.4


@pytest.mark.parametrize("case", ["slew_removed", "load_removed", "slew_garbled", "load_garbled"])
def test_worst_slew_and_load_cannot_be_read(case: str) -> None:
    """No slew line, no load line, or a line of either that does not parse: the reader
    fails naming it."""
    lines = _figure_lines([0.3, 0.1], [0.03, 0.01])
    kind = "ELKEEP_SLEW" if case.startswith("slew") else "ELKEEP_LOAD"
    if case.endswith("removed"):
        lines = [line for line in lines if not line.startswith(kind)]
        cause = f"no {'slew' if kind == 'ELKEEP_SLEW' else 'capacitance'} of the routed block"
    else:
        at = next(i for i, line in enumerate(lines) if line.startswith(kind))
        lines[at] = lines[at].rsplit(" ", 1)[0] + " -"
        cause = f"unparsed line {lines[at]!r}"
    with pytest.raises(spec.SpecError, match=re.escape(cause)):
        spec.worst_slew_and_load(lines, Path("constraints.log"))
