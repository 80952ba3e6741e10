"""Routed block (issue 5, deliverable 6): every domino cell of the library at least eight
times between kit flops, through OpenROAD-flow-scripts, signed off by OpenSTA (setup at
typ and slow, hold at fast and at typ and slow: block.SIGNOFF; every check the Liberty
puts on a domino data pin timed at every corner), the kit DRC and the kit LVS. Cells come
from the descriptions (conftest CELLS); none is named here.

The flow runs once per session (about 2.5 minutes on 2 cores; conftest, shared with
test_61_block_spec.py) on the project's views (lef/, lib/, the schematics, the GDS drawn
now); the damage tests reuse its results and prove each check fails on its damage, with a
case just inside each limit that passes.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import BLOCK_RUN_DIR, CELLS
from elkeep import tech
from elkeep.cells import description
from elkeep.flow import block, spec
from damage import width_strips

RUN_DIR = BLOCK_RUN_DIR


# The block runs once per session (conftest), shared with test_61_block_spec.py.
@pytest.fixture
def views(block_views: block.CellViews) -> block.CellViews:
    return block_views


@pytest.fixture
def result(block_result: block.BlockResult) -> block.BlockResult:
    return block_result


@pytest.fixture
def results_dir(block_results_dir: Path) -> Path:
    return block_results_dir


def test_verilog_has_every_cell_between_flops() -> None:
    text = block.VERILOG.read_text()
    assert text == block.block_verilog(), "flow/elkeep_block.v is stale: python -m elkeep.flow.block verilog"
    cells = [description(name) for name in CELLS]
    bits = block.window_bits(cells)
    offsets = block.window_offsets(cells)
    assert len(re.findall(rf"^\s*{block.KIT_FLOP} r_reg_\d+ ", text, re.M)) == bits
    for cell in cells:
        gates = re.findall(rf"^\s*{cell.name} (\S+) \((.*)\);$", text, re.M)
        assert len(gates) == block.COPIES
        for k, (instance, pins) in enumerate(gates):
            # gate k reads n consecutive register bits (around the register), its Y goes to a flop
            bits_read = [(offsets[cell.name] + k + i) % bits for i in range(len(cell.data_pins))]
            assert instance == block.gate_name(cell.name, k)
            assert pins == ", ".join([f".{pin}(r[{bit}])" for pin, bit in zip(cell.data_pins, bits_read)]
                                     + [f".{cell.clock}(clk)", f".{cell.output}(y_d_{cell.name}[{k}])"])
        assert len(re.findall(rf"^\s*{block.KIT_FLOP} y_reg_{cell.name}_\d+ \(.CLK\(clk_n\)", text, re.M)) \
            == block.COPIES
    # every register bit read, none by more gates than the kit's max_fanout
    assert max(register_fanout(text).values()) <= block.kit_max_fanout()
    assert set(register_fanout(text)) == set(range(bits))


def register_fanout(verilog: str) -> dict[int, int]:
    """Register bit -> gate pins it drives."""
    fanout: dict[int, int] = {}
    for bit in re.findall(r"\.[A-Z]\w*\(r\[(\d+)\]\)", verilog):
        fanout[int(bit)] = fanout.get(int(bit), 0) + 1
    return {bit: count - 1 for bit, count in fanout.items()}     # minus the flop's own Q


def test_signoff_covers_every_corner() -> None:
    """Setup at typ and slow, hold at fast (the issue), every corner of tech.CORNERS timed."""
    assert block.CORNERS == tuple(tech.CORNERS) and set(block.SIGNOFF) == set(block.CORNERS)
    assert {corner for corner, kinds in block.SIGNOFF.items() if "setup" in kinds} >= {"typ", "slow"}
    assert "hold" in block.SIGNOFF["fast"]


def test_timing_met_at_every_corner(result: block.BlockResult) -> None:
    # the period the sign-off timed is the one the block's table states
    assert spec._same(spec.stated()["clock period"], f"{result.clock_period_ns} ns"), result.clock_period_ns
    assert set(result.sta) == set(block.CORNERS)
    for corner, timing in result.sta.items():
        assert timing.signed == block.SIGNOFF[corner]
        for kind in timing.signed:
            assert getattr(timing, kind) >= 0, f"{kind} violated at {corner}: {timing}"
        assert timing.mpw_slack is not None and timing.mpw_slack >= 0, timing
        assert timing.met


def test_every_liberty_check_is_timed(result: block.BlockResult, views: block.CellViews) -> None:
    """Each check the Liberty defines on a data pin, on every instance, at every corner."""
    for corner, timing in result.sta.items():
        checks = block.liberty_checks(views.lib(corner))
        assert timing.missing == [], f"{corner}: not timed: {timing.missing[:10]}"
        expected: dict[str, int] = {}
        for name in CELLS:
            assert set(checks[name].pins) == set(description(name).data_pins)
            for types in checks[name].pins.values():
                for timing_type in types:
                    expected[timing_type] = expected.get(timing_type, 0) + result.cell_count[name]
        assert expected and timing.expected == expected, (corner, timing.expected, expected)
        assert timing.checks == expected, (corner, timing.checks, expected)
        assert set(timing.check_slack) == set(expected)
        mpw = sum(len(checks[name].min_pulse_width) * result.cell_count[name] for name in CELLS)
        assert timing.mpw_expected == mpw and timing.mpw_checks == mpw


def test_design_rules_clean(result: block.BlockResult) -> None:
    """No max slew, capacitance or fanout violation (the register bits feed several gates)."""
    assert result.design_rules == {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0}


def test_drc_clean(result: block.BlockResult) -> None:
    assert result.drc_violations == {}


def test_lvs_match(result: block.BlockResult) -> None:
    assert result.lvs_match, "\n".join(result.lvs_problems)
    assert result.lvs_problems == []


def test_every_cell_in_final_netlist(result: block.BlockResult) -> None:
    assert set(result.cell_count) == set(CELLS)
    for name, count in result.cell_count.items():
        assert count >= block.MIN_CELLS, f"{name}: {count} instances"


def test_summary_written(result: block.BlockResult) -> None:
    assert (RUN_DIR / "summary.json").is_file()
    assert result.clean


# --- damage: each check must catch its damage ------------------------------------------

def _damage_dir(name: str) -> Path:
    path = RUN_DIR / "damage" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_damage_short_clock_fails_setup(result: block.BlockResult, results_dir: Path,
                                        views: block.CellViews, past: bool) -> None:
    """Every setup path loses between half and all of a period cut (its capture edge is
    half a period to one period after its launch), so a cut of twice the worst slack
    (plus 10 ps) fails setup, and a cut of the worst slack (minus 10 ps) passes; at the
    corners that sign off setup."""
    signing = [corner for corner, kinds in block.SIGNOFF.items() if "setup" in kinds]
    worst = min(result.sta[corner].setup for corner in signing)
    cut = 2 * (worst + 0.01) if past else worst - 0.01
    period = result.clock_period_ns - cut
    sdc = (results_dir / "6_final.sdc").read_text()
    short = re.sub(r"-period \S+", f"-period {period:.4f}", sdc, count=1)
    assert short != sdc
    folder = _damage_dir(f"short_clock_{'past' if past else 'inside'}")
    damaged = folder / "short_clock.sdc"
    damaged.write_text(short)
    sta = block.signoff_sta(results_dir, views, folder / "sta.log", sdc=damaged)
    assert (min(sta.corners[corner].setup for corner in signing) < 0) == past, sta.corners
    assert sta.met != past


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_damage_lower_max_fanout(result: block.BlockResult, results_dir: Path, views: block.CellViews,
                                 past: bool) -> None:
    """A max_fanout just under the register's largest fanout fails; equal to it passes."""
    fanout = max(register_fanout(block.VERILOG.read_text()).values())
    limit = fanout - 1 if past else fanout
    folder = _damage_dir(f"max_fanout_{limit}")
    damaged = folder / "fanout.sdc"
    damaged.write_text((results_dir / "6_final.sdc").read_text() + f"\nset_max_fanout {limit} [current_design]\n")
    sta = block.signoff_sta(results_dir, views, folder / "sta.log", sdc=damaged)
    assert (sta.design_rules["max_fanout"] > 0) == past, sta.design_rules
    assert sta.met != past


def test_damage_untimed_check_is_caught(result: block.BlockResult, results_dir: Path,
                                        views: block.CellViews) -> None:
    """A data pin whose checks OpenSTA drops (here by a false path) is reported, not passed."""
    name = CELLS[0]
    pin = f"{block.gate_name(name, 0)}/{description(name).data_pins[0]}"
    folder = _damage_dir("untimed")
    damaged = folder / "untimed.sdc"
    damaged.write_text((results_dir / "6_final.sdc").read_text() + f"\nset_false_path -to [get_pins {{{pin}}}]\n")
    sta = block.signoff_sta(results_dir, views, folder / "sta.log", sdc=damaged)
    per_pin = block.liberty_checks(views.lib("typ"))[name].pins[description(name).data_pins[0]]
    for timing in sta.corners.values():
        assert sorted(timing.missing) == sorted(f"{pin} {timing_type}" for timing_type in per_pin)
        assert not timing.met


def _add_to_checks(liberty: str, timing_type: re.Pattern, extra_ns: float) -> str:
    """Every value of every check table whose timing_type matches, plus extra_ns."""
    group_starts = [m.start() for m in re.finditer(r"\btiming\s*\([^)]*\)\s*\{", liberty)]
    number = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")
    out, position = [], 0
    for match in re.finditer(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", liberty):
        if not timing_type.fullmatch(match.group(1)):
            continue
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
    assert out, f"no {timing_type.pattern} check in the Liberty"
    return "".join(out) + liberty[position:]


# the hold at the falling edge that launches the gates' inputs
LAUNCH_HOLD = re.compile(r"(non_seq_)?hold_falling")


def _late_hold_sta(views: block.CellViews, results_dir: Path, extra_ns: float, name: str,
                   corners: tuple[str, ...] = block.CORNERS, checks: re.Pattern = LAUNCH_HOLD) -> block.Timing:
    """Sign-off with our Liberty of `corners` damaged: every `checks` table plus extra_ns."""
    folder = _damage_dir(name)
    damaged = {}
    for corner in corners:
        path = folder / views.lib(corner).name
        path.write_text(_add_to_checks(views.lib(corner).read_text(), checks, extra_ns))
        damaged[corner] = path
    return block.signoff_sta(results_dir, views.with_libs(damaged), folder / "sta.log")


def test_damage_late_domino_hold_is_caught(result: block.BlockResult, results_dir: Path,
                                           views: block.CellViews) -> None:
    """The hold at the launching (falling) edge, raised just past its worst slack, fails;
    just inside, passes. (A non_seq hold is one OpenSTA alone would time half a period
    early and pass: the sign-off moves it to its edge.)"""
    signing = [corner for corner, kinds in block.SIGNOFF.items() if "hold" in kinds]
    slacks = [slack for corner in signing for timing_type, slack in result.sta[corner].check_slack.items()
              if LAUNCH_HOLD.fullmatch(timing_type)]
    assert slacks, "the Liberty has no hold check at the falling edge"
    worst = min(slacks)
    past = _late_hold_sta(views, results_dir, worst + 0.01, "late_hold_past")
    assert min(past.corners[corner].hold for corner in signing) < 0
    inside = _late_hold_sta(views, results_dir, worst - 0.01, "late_hold_inside")
    assert all(inside.corners[corner].hold >= 0 for corner in signing)
    assert inside.met and not past.met


HOLD = re.compile(r"(non_seq_)?hold_(rising|falling)")


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_damage_hold_only_at_fast_is_caught(result: block.BlockResult, results_dir: Path,
                                            views: block.CellViews, past: bool) -> None:
    """Hold at fast is signed off on its own: our fast Liberty alone with every hold check
    later by the worst hold-check slack at fast plus 10 ps fails hold at fast, while typ
    and slow (read unchanged) time as before; minus 10 ps passes."""
    fast = result.sta["fast"]
    worst = min(slack for timing_type, slack in fast.check_slack.items() if HOLD.fullmatch(timing_type))
    extra = worst + 0.01 if past else worst - 0.01
    sta = _late_hold_sta(views, results_dir, extra, f"fast_hold_{'past' if past else 'inside'}", ("fast",), HOLD)
    assert (sta.corners["fast"].hold < 0) == past, sta.corners["fast"]
    assert min(s for t, s in sta.corners["fast"].check_slack.items() if HOLD.fullmatch(t)) == \
        pytest.approx(-0.01 if past else 0.01, abs=2e-4)
    for corner in set(block.CORNERS) - {"fast"}:
        before, after = result.sta[corner], sta.corners[corner]
        assert (after.setup, after.hold) == pytest.approx((before.setup, before.hold), abs=2e-4)
        assert after.met
    assert sta.met != past


def _retyped(liberty: str, non_seq: bool) -> str:
    """Every setup/hold check of the Liberty as a non_seq_* check, or as a sequential one."""
    return re.sub(r"(timing_type\s*:\s*)(non_seq_)?((?:setup|hold)_(?:rising|falling))",
                  lambda m: m.group(1) + ("non_seq_" if non_seq else "") + m.group(3), liberty)


def _without_command(sdc: str, command: str) -> str:
    """An SDC text without any `command` (write_sdc continues long commands with a
    backslash at the end of the line)."""
    out, current = [], []
    for line in sdc.splitlines(True):
        current.append(line)
        if line.rstrip("\n").endswith("\\"):
            continue
        if not "".join(current).lstrip().startswith(command):
            out += current
        current = []
    return "".join(out + current)


def test_non_seq_checks_are_timed_at_their_edges(result: block.BlockResult, results_dir: Path,
                                                 views: block.CellViews) -> None:
    """The same checks written as non_seq_* (which OpenSTA times against time 0, without
    cycle accounting) or as sequential ones (which it places itself) sign off alike: the
    sign-off moves each non_seq check to its edge. No multicycle in either run."""
    folder = _damage_dir("non_seq")
    sdc = folder / "no_multicycle.sdc"
    sdc.write_text(_without_command((results_dir / "6_final.sdc").read_text(), "set_multicycle_path"))
    runs = {}
    for non_seq in (False, True):
        libs = {}
        for corner in block.CORNERS:
            libs[corner] = folder / f"{'non_seq' if non_seq else 'seq'}_{views.lib(corner).name}"
            libs[corner].write_text(_retyped(views.lib(corner).read_text(), non_seq))
        runs[non_seq] = block.signoff_sta(results_dir, views.with_libs(libs),
                                          folder / f"sta_{non_seq}.log", sdc=sdc)
    for corner in block.CORNERS:
        sequential, non_seq = runs[False].corners[corner], runs[True].corners[corner]
        assert not sequential.missing and not non_seq.missing
        assert sequential.check_slack and len(non_seq.check_slack) == len(sequential.check_slack)
        for timing_type, slack in sequential.check_slack.items():
            assert non_seq.check_slack[f"non_seq_{timing_type}"] == pytest.approx(slack, abs=2e-4)
        assert (non_seq.setup, non_seq.hold) == pytest.approx((sequential.setup, sequential.hold), abs=2e-4)
        # and both as the project's own Liberty signs off
        own = result.sta[corner]
        assert (own.setup, own.hold) == pytest.approx((sequential.setup, sequential.hold), abs=2e-4)


def test_damage_narrow_metal_fails_drc(result: block.BlockResult, results_dir: Path) -> None:
    """Two Metal1 strips beside the block in one run: one 10 nm under the minimum width
    (caught), one at the minimum width (passes): exactly one M1.a violation."""
    damaged = _damage_dir("narrow_metal") / "6_final.gds"
    width_strips(results_dir / "6_final.gds", block.DESIGN_NAME, damaged)
    assert block.run_drc(damaged, block.DESIGN_NAME, damaged.parent / "drc").violations == {"M1.a": 1}


def _swap_nets(netlist: str, cell: str, first: str, second: str) -> str:
    """The first instance of `cell` in a CDL with the nets on pins `first` and `second`
    exchanged (pins in the description's schematic order)."""
    lines = netlist.split("\n")
    order = list(description(cell).pins)
    for start, line in enumerate(lines):
        if not line.startswith("X"):
            continue
        end = start + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        words = " ".join([lines[start]] + [l[1:] for l in lines[start + 1:end]]).split()
        if words[-1] != cell:
            continue
        nets = words[1:-1]
        assert len(nets) == len(order), words
        i, j = order.index(first), order.index(second)
        nets[i], nets[j] = nets[j], nets[i]
        return "\n".join(lines[:start] + [" ".join([words[0], *nets, cell])] + lines[end:])
    raise AssertionError(f"no {cell} instance in the block CDL")


@pytest.mark.parametrize("name", CELLS)
def test_damage_swapped_pins_fail_lvs(result: block.BlockResult, results_dir: Path, name: str) -> None:
    """A data pin's net exchanged with the clock's on one instance of the cell."""
    cell = description(name)
    netlist = (RUN_DIR / "lvs" / f"{block.DESIGN_NAME}.cdl").read_text()
    swapped = _swap_nets(netlist, name, cell.data_pins[0], cell.clock)
    assert swapped != netlist
    folder = _damage_dir(f"swapped_pins_{name}")
    damaged = folder / "block.cdl"
    damaged.write_text(swapped)
    verdict = block.run_lvs(results_dir / "6_final.gds", damaged, block.DESIGN_NAME, folder / "lvs", deep=True)
    assert not verdict.match, verdict.summary()


@pytest.mark.parametrize("name", CELLS)
def test_damage_missing_cells_are_counted(result: block.BlockResult, results_dir: Path, name: str,
                                          tmp_path: Path) -> None:
    netlist = (results_dir / "6_final.v").read_text()
    fewer = re.sub(rf"^(\s*){name}(\s)", r"\1sg13g2_and2_1\2", netlist, count=1, flags=re.M)
    assert fewer != netlist
    damaged = tmp_path / "fewer.v"
    damaged.write_text(fewer)
    counts = block.count_cells(damaged)
    assert counts[name] == result.cell_count[name] - 1
    assert all(counts[other] == result.cell_count[other] for other in CELLS if other != name)


# --- bad input: a clear error that names the cause -------------------------------------

def test_missing_view_is_named(tmp_path: Path) -> None:
    views = block.views_in(tmp_path)
    with pytest.raises(block.BlockError, match="elkeep.lef"):
        block.run_flow(views, tmp_path / "run", cores=1)


def test_liberty_without_a_cell_is_named(views: block.CellViews, tmp_path: Path) -> None:
    name = CELLS[-1]
    text = views.lib("typ").read_text()
    start = text.index(f"cell ({name})")
    depth, end = 0, text.index("{", start)
    for end in range(end, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    damaged = tmp_path / "fewer_cells.lib"
    damaged.write_text(text[:start] + text[end + 1:])
    with pytest.raises(block.BlockError, match=rf"no cell {name}"):
        block.liberty_checks(damaged)


def test_unknown_check_on_a_data_pin_is_named(views: block.CellViews, tmp_path: Path) -> None:
    text = views.lib("typ").read_text()
    damaged = tmp_path / "skew.lib"
    changed = re.sub(r"timing_type\s*:\s*(non_seq_)?setup_rising\s*;", "timing_type : skew_rising;", text, count=1)
    assert changed != text
    damaged.write_text(changed)
    with pytest.raises(block.BlockError, match="skew_rising"):
        block.liberty_checks(damaged)
