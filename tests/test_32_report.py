"""reports/<cell>.md for every cell: the committed table entries equal the regenerated
ones within 1% (a 1.1% change is caught, a 0.9% one is not), the report has its rows, the
bench reproduces the kit's Liberty on the kit's gates (within 3% at the main point, 7% at
the others), the simulated figures of the main table (delays, transitions, power, swing)
and the speed ratios at the main point agree with an independent simulation (a deck and a
measurement written here, not the bench's), and the bench is the one
keeper.evaluation_time uses.

On made-up figures (`synthetic`, no simulation): `-` only where a figure does not exist;
a figure removed or not a number, and our Liberty missing or garbled, stop the report
with their cause; the slowest data pin, a group's worst UNMET.md value and the summary's
ranges come out the same in both orders of their inputs; the Liberty check fails one
least step past each side of its tolerance and passes one step inside. `compare states`
(`make states`, the evaluation in the states the Liberty names the slowest): its largest
excess in both orders, and the Liberty it reads missing or garbled, are tested here on
made-up delays and damaged copies; it measures nothing in CI.

The measured figures come from compare.measure on the extracted netlist (conftest
signoff), cached for the session: tests/test_33_speed.py reads the same runs."""
from __future__ import annotations

import concurrent.futures
import copy
import functools
import re
from dataclasses import replace
from pathlib import Path
from typing import Callable

import numpy as np
import pytest

from conftest import CELLS, jobs
from elkeep import tech
from elkeep.cells import description
from elkeep.cells.description import Domino, StaticReference
from elkeep.characterization import bench, compare, keeper, ngspice, references
from elkeep.views import liberty
from elkeep.signoff.pex import subckt_pins

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "compare"
# Relative, of the larger, for every figure. The supply power with Y held at 0 is a few
# nW left over from ~1 fC clock-coupling charges an edge: the power runs here and in the
# bench take bench.POWER_OPTIONS, under which the two agree to 0.01% (at ngspice's default
# tolerances they were 2-6% apart, and each moved 8% with the time step).
INDEPENDENT_TOLERANCE = 0.02
REFERENCES = {ref.label: ref for cell in [*map(description, CELLS)]
              for ref in (cell.reference, *cell.beside)}


@pytest.fixture(scope="module")
def measured(signoff):
    """measured(name) -> (compare.Figures, regenerated report text) on the extracted netlist."""
    def get(name: str) -> tuple[compare.Figures, str]:
        gds, netlist = signoff(name)
        fig = compare.measure(description(name), netlist, gds, RUNS / name, jobs=jobs())
        return fig, compare.report_text(fig)
    return get


def _report(name: str) -> Path:
    return ROOT / "reports" / f"{name}.md"


# ------------------------------------------------------------------ regeneration

@pytest.mark.parametrize("name", CELLS)
def test_committed_report_regenerates(name: str, measured) -> None:
    fig, text = measured(name)
    assert _report(name).is_file(), f"no {_report(name)}: run `python -m elkeep.characterization.compare report`"
    problems = compare.regeneration_problems(_report(name).read_text(), text)
    assert not problems, (f"regenerate with `python -m elkeep.characterization.compare report "
                          f"--cell {name}`:\n" + "\n".join(problems))
    print(f"{name}: figures measured in {fig.seconds:.1f} s")


@pytest.mark.parametrize("name", CELLS)
def test_damage_changed_figure_is_caught_at_1_1_percent(name: str) -> None:
    text = _report(name).read_text()
    row = next(line for line in text.splitlines() if line.startswith("| evaluation t_E"))
    number = re.findall(r"\| ([0-9.]+) ", row)[0]
    for factor, caught in ((1.011, True), (0.989, True), (1.009, False), (0.991, False)):
        damaged = text.replace(row, row.replace(f"| {number} ", f"| {float(number) * factor:.6g} ", 1))
        assert damaged != text
        problems = compare.regeneration_problems(damaged, text)
        if caught:
            assert len(problems) == 1 and "evaluation t_E" in problems[0], (factor, problems)
        else:
            assert not problems, (factor, problems)


@pytest.mark.parametrize("name", CELLS)
def test_damage_missing_row_and_changed_verdict_are_caught(name: str) -> None:
    text = _report(name).read_text()
    damaged = "\n".join(line for line in text.splitlines() if not line.startswith("| area (um2)"))
    problems = compare.regeneration_problems(damaged, text)
    assert problems and all("area" in problem for problem in problems)
    verdict = next(line for line in text.splitlines() if line.rstrip().endswith(f"| {compare.MET} |")
                   or line.rstrip().endswith(f"| {compare.MISSED} |"))
    flipped = verdict.replace(f"| {compare.MET} |", "| X |").replace(f"| {compare.MISSED} |", f"| {compare.MET} |")
    flipped = flipped.replace("| X |", f"| {compare.MISSED} |")
    problems = compare.regeneration_problems(text.replace(verdict, flipped), text)
    assert len(problems) == 1 and "verdict" in problems[0], problems


# ------------------------------------------------------------------ rows

@pytest.mark.parametrize("name", CELLS)
def test_report_has_the_rows(name: str) -> None:
    cell = description(name)
    text = _report(name).read_text()
    figures = compare.report_figures(text)
    labels = [name] + [ref.label for ref in (cell.reference, *cell.beside)]
    corners = cell.targets.corners
    main = {(row, column) for table, row, column in figures if table == "figure"}
    for row in ("area (um2)", "transistors", "supply power, output toggling every cycle (uW)",
                "output swing in the last cycle, same pattern (% VDD)", "supply power, output held at 0 (uW)",
                "rise: slowest data pin (ours), timed input (kit) (ps)",
                f"precharge {cell.clock}->{cell.output} fall (ours), timed input fall (kit) (ps)"):
        for label in labels:
            for corner in corners:
                assert (row, f"{label} {corner}") in main, f"{name} report lacks {row} for {label} {corner}"
    for corner in corners:
        assert (f"evaluation t_E: {cell.clock}->{cell.output} rise (ps)", f"{name} {corner}") in main
    speed = {(row, column) for table, row, column in figures if table == "arc, corner"}
    for corner in corners:
        for arc in [compare.eval_arc(cell)] + [compare.data_arc(cell, pin) for pin in cell.data_pins]:
            for index in cell.targets.points:
                assert (f"{arc}, {corner}", f"p{index}") in speed and (f"{arc}, {corner}", f"p{index} target") in speed
    delays = {row for table, row, _ in figures if table == "arc"}
    for ref in (cell.reference, *cell.beside):
        for net in references.driven_inputs(ref):
            mark = " (timed)" if net == ref.timed else ""
            assert f"{ref.label} {net}->{ref.output} rise{mark}" in delays
    assert "pre-layout" in text and "500 MHz" in text and "Do not edit" in text


# ------------------------------------------------------------------ the kit's Liberty

@pytest.mark.parametrize("name", CELLS)
def test_bench_reproduces_the_kit_liberty(name: str, measured) -> None:
    """Every input path of every kit gate, all points and corners: the bench lands on the
    kit's Liberty (a composite: on its path through the Liberty tables)."""
    fig, _ = measured(name)
    problems = compare.liberty_problems(fig)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("name", CELLS)
def test_damage_liberty_check_just_past_its_tolerance(name: str, measured) -> None:
    fig, _ = measured(name)
    ref, subject = fig.reference
    for index, tolerance in ((fig.main, compare.LIBERTY_TOLERANCE_MAIN),
                             (fig.points[0], compare.LIBERTY_TOLERANCE)):
        corner = fig.corners[-1]
        lib = fig.liberty[(subject.label, f"rise_{ref.timed}", corner, index)]
        for factor, caught in ((1 + tolerance * 1.02, True), (1 + tolerance * 0.98, False),
                               (1 - tolerance * 1.02, True), (1 - tolerance * 0.98, False)):
            damaged = copy.deepcopy(fig)
            arcs = damaged.delays[(subject.label, corner, index)]
            arcs[f"rise_{ref.timed}"] = replace(arcs[f"rise_{ref.timed}"], delay=lib * factor)
            problems = compare.liberty_problems(damaged)
            assert len(problems) == caught, (index, factor, problems)


# ------------------------------------------------------------------ independent simulation
# A deck written here: its own sources (one PWL per pin, full-swing ramps of slew/0.6),
# no driver resistor, the kit gates wired from the kit's whole SPICE file, `wrdata` of
# the waveforms and crossings, averages and extremes taken with numpy.

def _pwl(initial: int, changes: list[float], vdd: float, ramp: float) -> str:
    points, level = [(0.0, initial)], initial
    for start in changes:
        points += [(start, level), (start + ramp, 1 - level)]
        level = 1 - level
    return "pwl(" + " ".join(f"{t:.9g} {v * vdd:.6g}" for t, v in points) + ")"


def _simulate(netlist: str, instance: str, output: str, drives: dict[str, tuple[int, list[float]]],
              cond: bench.Conditions, stop: float, folder: Path, name: str, options: str = "",
              stop_after: tuple[float, bool] | None = None) -> dict[str, np.ndarray]:
    """Waveforms of one transient: time, v(out), i(vdd), and per driven net v and i;
    `options` a control line before the transient (the power runs' tolerances);
    stop_after = (time, rising): the run stops (ngspice `stop when`) at the first point
    after that time with the output past 90% of VDD (rising) or under 10%: the waveform
    up to there is the whole run's (the maximum step is given, not derived from the end)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.lib.spice").write_text(netlist)
    ramp = cond.slew_ns * 1e-9 / 0.6
    nets = sorted(drives)
    deck = [f"* independent {name}", ngspice.corner_header(cond.corner).rstrip(),
            f".include {name}.lib.spice", instance, f"vdd VDD 0 {cond.vdd}", f"cload {output} 0 {cond.load_pf * 1e-12:.6g}"]
    deck += [f"v_{net} {net} 0 {_pwl(*drives[net], cond.vdd, ramp)}" for net in nets]
    vectors = [f"v({output})", "i(vdd)"] + [f"v({net})" for net in nets] + [f"i(v_{net})" for net in nets]
    step = min(cond.slew_ns * 1e-9 / 50, 2e-12)
    for scale in (0.997, 0.993, 0.989):           # ngspice's step-grid stall: another step
        halt = [] if stop_after is None else [
            f"stop when time > {stop_after[0]:.9g} when v({output}) "
            + (f"> {0.9 * cond.vdd:.6g}" if stop_after[1] else f"< {0.1 * cond.vdd:.6g}")]
        text = "\n".join(deck + [".control", "set wr_singlescale"] + ([options] if options else []) + halt
                         + [f"tran 1p {stop:.9g} 0 {step * scale:.6g}",
                                 f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end"]) + "\n"
        try:
            ngspice.run(text, folder, name)
            break
        except RuntimeError:
            if "too small" not in (folder / f"{name}.out").read_text():
                raise
    else:
        raise AssertionError(f"ngspice 'timestep too small' at every step tried; see {folder / name}.out")
    data = np.loadtxt(folder / f"{name}.dat")
    keys = ["t", "out", "ivdd"] + [f"v_{net}" for net in nets] + [f"i_{net}" for net in nets]
    return dict(zip(keys, data.T))


def _cross(wave: dict[str, np.ndarray], key: str, level: float, after: float, rising: bool) -> float:
    t, v = wave["t"], wave[key]
    for i in np.nonzero(t >= after)[0][:-1]:
        a, b = v[i], v[i + 1]
        if (a < level <= b) if rising else (a > level >= b):
            return float(t[i] + (level - a) / (b - a) * (t[i + 1] - t[i]))
    raise AssertionError(f"{key} never crosses {level:.3f} V {'up' if rising else 'down'} after {after:.3g} s")


def _arc(wave, pin: str, start: float, pin_rises: bool, out_rises: bool, vdd: float) -> tuple[float, float]:
    """(delay, 20-80 transition) of the output's first edge after an input edge at `start`."""
    t_in = _cross(wave, f"v_{pin}", vdd / 2, start, pin_rises)
    t_out = _cross(wave, "out", vdd / 2, start, out_rises)
    low, high = (0.2 * vdd, 0.8 * vdd) if out_rises else (0.8 * vdd, 0.2 * vdd)
    return t_out - t_in, _cross(wave, "out", high, start, out_rises) - _cross(wave, "out", low, start, out_rises)


PERIOD = 2e-9           # 500 MHz
CYCLES = 5              # one of warm-up, four averaged
FIRST = 0.2e-9
WAIT = 2.5e-9           # after an edge's ramp: every output here settles well within it
PRECHARGE_WAIT = 6e-9   # after the CLK fall: a narrow precharge PMOS charges the node slowly


def _power(wave, vdd: float) -> tuple[float, float, float]:
    """(supply W, input drive W, swing of the last cycle / VDD) over cycles 2..5."""
    t = wave["t"]
    window = t >= PERIOD - 1e-15
    span = t[window][-1] - t[window][0]
    supply = -vdd * np.trapezoid(wave["ivdd"][window], t[window]) / span
    drive = sum(vdd * np.trapezoid(np.maximum(-wave[key][window], 0.0), t[window]) / span
                for key in wave if key.startswith("i_"))
    last = t >= (CYCLES - 1) * PERIOD - 1e-15
    return supply, drive, (wave["out"][last].max() - wave["out"][last].min()) / vdd


def _square() -> tuple[int, list[float]]:
    return 0, [k * PERIOD / 2 for k in range(1, 2 * CYCLES)]


def _kit_instances(ref: StaticReference) -> str:
    """The reference's gates as calls of the kit's own subcircuits (pin order read from
    the kit file's .subckt lines)."""
    kit = tech.kit_path(references.KIT_SPICE).read_text()
    lines = []
    for number, gate in enumerate(ref.gates):
        pins = re.search(rf"^\.subckt\s+{gate.cell}\s+(.*)$", kit, re.M | re.I).group(1).split()
        nets = [{"VDD": "VDD", "VSS": "0"}.get(pin) or gate.pins[pin] for pin in pins]
        lines.append(f"xg{number} {' '.join(nets)} {gate.cell}")
    return "\n".join(lines)


def _independent(cell: Domino, netlist: str, corner: str, index: int, folder: Path,
                 pool: concurrent.futures.Executor) -> Callable[[], dict[tuple[str, str, str], float]]:
    """The runs of this simulation at a corner and point, started in `pool`; returns a
    callable giving {(table, row, column): value in report units} of the figures it covers
    once they are done."""
    cond = bench.point(corner, index)
    vdd, ramp = cond.vdd, cond.slew_ns * 1e-9 / 0.6
    clock, out = cell.clock, cell.output
    text = ngspice.subckt_from_cdl(netlist)
    pins = [pin for pin in re.search(rf"^\.subckt\s+{cell.name}\s+(.*)$", text, re.M | re.I).group(1).split()
            if "=" not in pin]
    ours = f"xdut {' '.join('0' if pin == 'VSS' else pin for pin in pins)} {cell.name}"
    column = f"{cell.name} {corner}"
    runs: dict[str, concurrent.futures.Future] = {}

    def simulate(tag: str, *args, **options) -> None:
        runs[tag] = pool.submit(_simulate, *args, **options)

    def state(levels: dict[str, int], changes: dict[str, list[float]]) -> dict[str, tuple[int, list[float]]]:
        return {pin: (levels[pin], changes.get(pin, [])) for pin in levels}

    # Each delay run stops once its output is past 90% (rise) or 10% (fall) after its last
    # edge: every crossing read from it lies before (see _simulate).
    # evaluation and precharge, the evaluation state (and every data pin at 1: not slower)
    evaluation = dict(zip(cell.data_pins, cell.evaluation_state))
    fall_at = FIRST + ramp + WAIT
    ones = {pin: 1 for pin in cell.data_pins}
    for tag, levels in (("eval", evaluation), ("ones", ones)):
        if tag == "ones" and levels == evaluation:
            continue
        last = (fall_at, False) if tag == "eval" else (FIRST, True)
        simulate(tag, text, ours, out, state({**levels, clock: 0}, {clock: [FIRST, fall_at]}), cond,
                 fall_at + ramp + PRECHARGE_WAIT, folder, f"{tag}_{corner}", stop_after=last)
    for pin in cell.data_pins:
        edge = FIRST + ramp + compare.DATA_AFTER_CLOCK
        levels = {**cell.sensitizing(pin), pin: 0, clock: 0}
        simulate(f"data_{pin}", text, ours, out, state(levels, {clock: [FIRST], pin: [edge]}), cond,
                 edge + ramp + WAIT, folder, f"data_{pin}_{corner}", stop_after=(edge, True))
    # power at 500 MHz: toggling (evaluation state), held at 0 (the first pin at 1 off)
    first = next(pin for pin in cell.data_pins if evaluation[pin])
    held = {**cell.sensitizing(first), first: 0}
    for tag, levels in (("toggle", evaluation), ("held", held)):
        drives = {pin: (level, []) for pin, level in levels.items()} | {clock: _square()}
        simulate(f"power_{tag}", text, ours, out, drives, cond, CYCLES * PERIOD, folder, f"power_{tag}_{corner}",
                 bench.POWER_OPTIONS)
    # the kit gates: timed rise and fall, power
    refs = (cell.reference, *cell.beside)
    for ref in refs:
        instance = _kit_instances(ref)
        kit = f".include {tech.kit_path(references.KIT_SPICE)}\n"
        driven = [net for net in ref.inputs if any(net in gate.pins.values() for gate in ref.gates)]
        quiet = {net: ref.non_controlling for net in driven if net != ref.timed}
        simulate(f"ref_{ref.label}", kit, instance, ref.output,
                 state(quiet | {ref.timed: 0}, {ref.timed: [FIRST, fall_at]}), cond, fall_at + ramp + WAIT, folder,
                 f"ref_{_safe(ref.label)}_{corner}", stop_after=(fall_at, False))
        for tag, levels in (("toggle", quiet), ("held", quiet | {ref.timed: 0})):
            drives = {net: (level, []) for net, level in levels.items()}
            if tag == "toggle":
                drives[ref.timed] = _square()
            simulate(f"ref_{ref.label}_power_{tag}", kit, instance, ref.output, drives, cond, CYCLES * PERIOD,
                     folder, f"ref_{_safe(ref.label)}_power_{tag}_{corner}", bench.POWER_OPTIONS)

    def figures() -> dict[tuple[str, str, str], float]:
        wave = {tag: run.result() for tag, run in runs.items()}
        expected: dict[tuple[str, str, str], float] = {}
        t_e = {"eval": _arc(wave["eval"], clock, FIRST, True, True, vdd)}
        precharge = _arc(wave["eval"], clock, fall_at, False, False, vdd)
        t_e["ones"] = _arc(wave["ones"], clock, FIRST, True, True, vdd) if "ones" in wave else t_e["eval"]
        assert t_e["ones"][0] <= t_e["eval"][0] * (1 + INDEPENDENT_TOLERANCE), \
            f"{cell.name} {corner}: the evaluation state is not the slowest ({t_e})"
        data = {}
        for pin in cell.data_pins:
            edge = FIRST + ramp + compare.DATA_AFTER_CLOCK
            data[pin] = _arc(wave[f"data_{pin}"], pin, edge, True, True, vdd)[0]
            expected[("arc", f"{cell.name} {compare.data_arc(cell, pin)}", f"{corner} p{index}")] = data[pin] * 1e12
        expected[("figure", f"evaluation t_E: {clock}->{out} rise (ps)", column)] = t_e["eval"][0] * 1e12
        expected[("arc", f"{cell.name} {compare.eval_arc(cell)} (t_E)", f"{corner} p{index}")] = t_e["eval"][0] * 1e12
        expected[("figure", "rise: slowest data pin (ours), timed input (kit) (ps)", column)] = max(data.values()) * 1e12
        rows_fall = f"precharge {clock}->{out} fall (ours), timed input fall (kit) (ps)"
        expected[("figure", rows_fall, column)] = precharge[0] * 1e12
        expected[("arc", f"{cell.name} {clock}->{out} fall (precharge)", f"{corner} p{index}")] = precharge[0] * 1e12
        expected[("figure", "output rise transition 20-80% (ps)", column)] = t_e["eval"][1] * 1e12
        expected[("figure", "output fall transition 20-80% (ps)", column)] = precharge[1] * 1e12
        for tag in ("toggle", "held"):
            _store_power(expected, column, tag, _power(wave[f"power_{tag}"], vdd))
        for ref in refs:
            ref_column = f"{ref.label} {corner}"
            rise = _arc(wave[f"ref_{ref.label}"], ref.timed, FIRST, True, True, vdd)
            fall = _arc(wave[f"ref_{ref.label}"], ref.timed, fall_at, False, False, vdd)
            expected[("figure", "rise: slowest data pin (ours), timed input (kit) (ps)", ref_column)] = rise[0] * 1e12
            expected[("figure", rows_fall, ref_column)] = fall[0] * 1e12
            expected[("figure", "output rise transition 20-80% (ps)", ref_column)] = rise[1] * 1e12
            expected[("figure", "output fall transition 20-80% (ps)", ref_column)] = fall[1] * 1e12
            expected[("arc", f"{ref.label} {ref.timed}->{ref.output} rise (timed)", f"{corner} p{index}")] = \
                rise[0] * 1e12
            if ref is cell.reference:
                expected[("arc, corner", f"{compare.eval_arc(cell)}, {corner}", f"p{index}")] = t_e["eval"][0] / rise[0]
                for pin in cell.data_pins:
                    expected[("arc, corner", f"{compare.data_arc(cell, pin)}, {corner}", f"p{index}")] = \
                        data[pin] / rise[0]
            for tag in ("toggle", "held"):
                _store_power(expected, ref_column, tag, _power(wave[f"ref_{ref.label}_power_{tag}"], vdd))
        return expected
    return figures


def _safe(label: str) -> str:
    return re.sub(r"\W+", "_", label)


def _store_power(expected: dict, column: str, tag: str, power: tuple[float, float, float]) -> None:
    supply, drive, swing = power
    if tag == "toggle":
        expected[("figure", "supply power, output toggling every cycle (uW)", column)] = supply * 1e6
        expected[("figure", "input drive power, same pattern (uW)", column)] = drive * 1e6
        expected[("figure", "output swing in the last cycle, same pattern (% VDD)", column)] = swing * 100
    else:
        expected[("figure", "supply power, output held at 0 (uW)", column)] = supply * 1e6
        expected[("figure", "input drive power, output held at 0 (uW)", column)] = drive * 1e6


def independent_problems(expected: dict, reported: dict, tolerance: float = INDEPENDENT_TOLERANCE) -> list[str]:
    """Reported figures that are missing or further than `tolerance` (of the larger) from
    the independent ones."""
    problems = []
    for key, value in sorted(expected.items()):
        if key not in reported:
            problems.append(f"{key}: not in the report (independent {value:.4g})")
            continue
        if not abs(reported[key] - value) <= tolerance * max(abs(value), abs(reported[key])):
            problems.append(f"{key}: report {reported[key]:.4g}, independent {value:.4g}")
    return problems


@pytest.mark.parametrize("name", CELLS)
def test_figures_agree_with_an_independent_simulation(name: str, measured, signoff, run_dir: Path) -> None:
    """At p<main>, both corners: the main table's delays, transitions, power and swing of
    ours and of every kit gate (their timed input); the delay table's p<main> columns for
    our arcs and each kit gate's timed rise; the speed ratios at p<main>. Not the Liberty
    rows, the kit gates' other inputs, nor the points p0 and p1."""
    fig, text = measured(name)
    netlist = signoff(name)[1].read_text()
    expected = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:     # its runs jobs() at a time
        figures = [_independent(description(name), netlist, corner, fig.main, run_dir, pool) for corner in fig.corners]
        for corner_figures in figures:
            expected |= corner_figures()
    problems = independent_problems(expected, compare.report_figures(text))
    assert not problems, "\n".join(problems)


def test_damage_independent_check_just_past_its_tolerance() -> None:
    key = ("figure", "evaluation t_E: CLK->Y rise (ps)", "cell typ")
    power = ("figure", "supply power, output held at 0 (uW)", "cell typ")
    tol = INDEPENDENT_TOLERANCE
    assert not independent_problems({key: 100.0}, {key: 100.0 / (1 - tol * 0.98)})
    assert independent_problems({key: 100.0}, {key: 100.0 / (1 - tol * 1.02)})
    assert not independent_problems({key: 100.0}, {key: 100.0 * (1 - tol * 0.98)})
    assert independent_problems({key: 100.0}, {key: 100.0 * (1 - tol * 1.02)})
    assert independent_problems({key: 100.0}, {key: 200.0})           # a factor of 2
    assert independent_problems({key: 100.0}, {})                     # a missing figure
    assert independent_problems({key: 100.0}, {key: float("nan")})    # not a number
    assert independent_problems({key: float("nan")}, {key: 100.0})
    # a power a few nW small is held to the same tolerance
    assert not independent_problems({power: 0.005}, {power: 0.005 / (1 - tol * 0.98)})
    assert independent_problems({power: 0.005}, {power: 0.005 / (1 - tol * 1.02)})


# ------------------------------------------------------------------ one bench

@pytest.mark.parametrize("name", CELLS)
def test_arc_equals_keeper_evaluation_time(name: str, signoff, run_dir: Path) -> None:
    """compare.arc at keeper's slew and load gives keeper.evaluation_time (one bench, two callers)."""
    cell = description(name)
    text = signoff(name)[1].read_text()
    cond = replace(compare.kit_conditions("typ"), slew_ns=keeper.INPUT_SLEW * 1e9, load_pf=keeper.LOAD * 1e12)
    edge = compare.CLOCK_PERIOD
    stimulus = {pin: (level, []) for pin, level in zip(cell.data_pins, cell.evaluation_state)}
    stimulus[cell.clock] = (0, [edge])
    ours = compare.arc(text, name, cell.output, stimulus, cond, (cell.clock, "rise", edge), "rise",
                       run_dir / "arc", "eval").delay
    theirs = keeper.evaluation_time(text, cell, "typ", run_dir / "keeper", "eval")
    assert theirs is not None and abs(ours - theirs) <= 0.005 * theirs, (ours, theirs)


def test_stopped_delay_run_gives_the_whole_runs_figures(signoff, run_dir: Path, monkeypatch) -> None:
    """bench.run_arcs stops a delay run once its output is past the last edge's far slew
    threshold (bench.stop_condition): the first cell's evaluation-then-precharge run and
    its last data pin's run at typ p0 give the same figures, to every printed digit, as
    the same runs to their end, and they did stop (ngspice met the condition)."""
    name = CELLS[0]
    cell = description(name)
    text = signoff(name)[1].read_text()
    cond = bench.point("typ", 0)
    runs = {run[0]: run for run in compare.domino_runs(cell, cond)}
    chosen = [runs["eval"], runs[f"data_{cell.data_pins[-1]}"]]
    stopped = {}
    for run_name, stimulus, edges, stop in chosen:
        stopped[run_name] = bench.run_arcs(text, name, cell.output, stimulus, edges, cond, stop,
                                           run_dir / "stopped", run_name)
        assert "condition met" in (run_dir / "stopped" / f"{run_name}.out").read_text()
    monkeypatch.setattr(bench, "stop_condition", lambda *args: "")
    for run_name, stimulus, edges, stop in chosen:
        whole = bench.run_arcs(text, name, cell.output, stimulus, edges, cond, stop, run_dir / "whole", run_name)
        assert "condition met" not in (run_dir / "whole" / f"{run_name}.out").read_text()
        assert whole == stopped[run_name], (run_name, whole, stopped[run_name])


def test_stop_condition_is_the_last_edges_far_threshold() -> None:
    """bench.stop_condition: after the edge that starts last, a rise stops past the upper
    slew threshold and a fall under the lower one, whichever order the edges come in; two
    edges starting last together leave the run to its end (no condition)."""
    cond = bench.point("typ", 0)
    first = bench.Edge("a", "CLK", "rise", 1e-9, "rise")
    last = bench.Edge("b", "CLK", "fall", 3e-9, "fall")
    for edges in ([first, last], [last, first]):
        assert bench.stop_condition(edges, "Y", cond) == \
            f"stop when time > {3e-9:.9g} when v(Y) < {cond.slew_lower * cond.vdd:.6g}"
    rising = replace(last, edge="rise", target="rise")
    assert bench.stop_condition([first, rising], "Y", cond) == \
        f"stop when time > {3e-9:.9g} when v(Y) > {cond.slew_upper * cond.vdd:.6g}"
    assert bench.stop_condition([first, last, replace(last, name="c")], "Y", cond) == ""


# ------------------------------------------------------------------ references (no simulation)

@pytest.mark.parametrize("label", sorted(REFERENCES))
def test_reference_netlist_wires_the_kit_gates(label: str) -> None:
    ref = REFERENCES[label]
    text, subckt = references.netlist(ref)
    pins = subckt_pins(text, subckt)
    assert pins == references.driven_inputs(ref) + [ref.output, "VDD", "VSS"]
    calls = [line for line in text.split(f".subckt {subckt}")[1].splitlines() if line.startswith("x")]
    assert sorted(line.split()[-1] for line in calls) == sorted(gate.cell for gate in ref.gates)
    assert references.transistors(ref) == sum(references.device_count(references.kit_netlist(g.cell)) for g in ref.gates)


def test_damage_reference_with_a_wrong_pin_or_timed_input_is_an_error() -> None:
    ref = next(iter(REFERENCES.values()))
    gate = ref.gates[0]
    wrong_pin = replace(ref, gates=(replace(gate, pins={**gate.pins, "Q": "A"}),) + ref.gates[1:])
    with pytest.raises(compare.CompareError, match=f"kit {gate.cell} has pins"):
        references.netlist(wrong_pin)
    with pytest.raises(compare.CompareError, match="timed input Z is not read"):
        references.netlist(replace(ref, timed="Z"))


def test_static_or8_area_is_the_issue_figure() -> None:
    """The issue's area target of an OR8: 1.4x the nor2 x4 + nand4 of kit cells (55.9 um2)."""
    for cell in [*map(description, CELLS)]:
        if len(cell.reference.gates) > 1 and cell.max_area is not None:
            assert abs(1.4 * references.area(cell.reference) - cell.max_area) < 0.05, cell.name


# ------------------------------------------------------------------ made-up measurements (no simulation)
# A compare.Figures holding every figure the report, the speed table and the Liberty check
# read, made up here (distinct per arc so a wrong pick shows): what they do with a missing,
# garbled or reordered figure is tested without running ngspice.

@functools.cache
def _point(corner: str, index: int) -> bench.Conditions:
    return bench.point(corner, index)


def synthetic(name: str) -> compare.Figures:
    """Made-up figures of a cell (s, W): the reference's timed rise `base` = 100 ps x (1 +
    index), x1.5 at slow; its other inputs 2% slower each in input order, its timed fall
    0.9 base; ours: evaluation 0.5 base, data pin k (from 0) 0.5 base x (1 + 0.01 (k + 1)),
    precharge 2 base; transitions 0.7 x the delay; every Liberty figure equal to its arc."""
    cell = description(name)
    refs = [(ref, compare.Subject(ref.label, "", references.subckt_name(ref), ref.output, 10.0 + number, 6))
            for number, ref in enumerate((cell.reference, *cell.beside))]
    ours = compare.Subject(name, "", name, cell.output, 20.0, 13)
    main = bench.middle_index("typ")
    fig = compare.Figures(cell, "made up (test)", compare.REPORT_CORNERS, compare.figure_points(cell), main, ours, refs)
    for corner in fig.corners:
        for index in sorted(set(fig.points) | {main}):
            fig.conditions[(corner, index)] = _point(corner, index)
            base = 100e-12 * (1 + index) * (1.5 if corner == "slow" else 1.0)
            delays = {"eval": 0.5 * base, "precharge": 2 * base}
            delays |= {f"data_{pin}": 0.5 * base * (1 + 0.01 * (k + 1)) for k, pin in enumerate(cell.data_pins)}
            fig.delays[(name, corner, index)] = {key: bench.Arc(d, 0.7 * d) for key, d in delays.items()}
            fig.liberty |= {(name, key, corner, index): d for key, d in delays.items()}
            for ref, subject in refs:
                delays = {f"rise_{net}": base * (1 + 0.02 * k) for k, net in enumerate(references.driven_inputs(ref))}
                delays[f"fall_{ref.timed}"] = 0.9 * base
                fig.delays[(subject.label, corner, index)] = {key: bench.Arc(d, 0.7 * d) for key, d in delays.items()}
                fig.liberty |= {(subject.label, key, corner, index): d for key, d in delays.items()}
        for subject in [ours] + [s for _, s in refs]:
            fig.power[(subject.label, corner)] = (bench.Power(50e-6, 5e-6, 0.99), bench.Power(1e-9, 4e-6, 0.0))
    return fig


def missing_entries(text: str) -> set[tuple[str, str, str]]:
    """(table's first header, row label, column) of every MISSING entry of a report."""
    return {(table, label, column) for table, label, column, word in compare.table_entries(text)
            if word == compare.MISSING}


def absent_by_definition(fig: compare.Figures) -> set[tuple[str, str, str]]:
    """The entries that do not exist: a kit gate's evaluation and Liberty CLK arc; our area
    (figure table and area table) with no layout."""
    cell = fig.cell
    out = {("figure", row, f"{subject.label} {corner}") for _, subject in fig.references for corner in fig.corners
           for row in (f"evaluation t_E: {cell.clock}->{cell.output} rise (ps)",
                       f"Liberty: {cell.clock}->{cell.output} rise (ps)")}
    if fig.ours.area is None:
        out |= {("figure", "area (um2)", f"{cell.name} {corner}") for corner in fig.corners}
        out |= {("area", cell.name, "ours (um2)")}
    return out


@pytest.mark.parametrize("name", CELLS)
def test_dash_only_where_a_figure_does_not_exist(name: str) -> None:
    """The committed report and one of made-up figures (with and without a layout) hold `-`
    at exactly the entries that do not exist, and say why."""
    fig = synthetic(name)
    committed = _report(name).read_text()
    assert missing_entries(committed) == absent_by_definition(fig)
    assert "the kit gates have no clock" in committed
    text = compare.report_text(fig)
    assert missing_entries(text) == absent_by_definition(fig) and "no layout" not in text
    fig.ours.area = None
    text = compare.report_text(fig)
    assert missing_entries(text) == absent_by_definition(fig)
    assert "ours has no area (and no area verdict) before it has a layout" in text and "| no layout |" in text


def _damages(fig: compare.Figures) -> list[tuple[str, Callable[[compare.Figures], None], str]]:
    """(what, damage in place, words of the error) for each kind of figure the report reads."""
    cell, ours = fig.cell, fig.ours.label
    last_ref, last_subject = fig.references[-1]
    ref, subject = fig.reference
    last_pin = cell.data_pins[-1]
    last_net = references.driven_inputs(last_ref)[-1]
    main = fig.main

    def delete(mapping: dict, *keys) -> Callable[[compare.Figures], None]:
        def apply(damaged: compare.Figures) -> None:
            target = getattr(damaged, mapping)
            for key in keys[:-1]:
                target = target[key]
            del target[keys[-1]]
        return apply

    def garble(key: tuple, arc: str, value: float) -> Callable[[compare.Figures], None]:
        def apply(damaged: compare.Figures) -> None:
            damaged.delays[key][arc] = replace(damaged.delays[key][arc], delay=value)
        return apply

    def garble_power(key: tuple, value: float) -> Callable[[compare.Figures], None]:
        def apply(damaged: compare.Figures) -> None:
            toggle, held = damaged.power[key]
            damaged.power[key] = (replace(toggle, supply=value), held)
        return apply

    return [
        ("our evaluation at slow p0", delete("delays", (ours, "slow", 0), "eval"),
         f"no measurement of {ours} eval at slow p0"),
        ("our last data pin at typ main", delete("delays", (ours, "typ", main), f"data_{last_pin}"),
         f"no measurement of {ours} data_{last_pin} at typ p{main}"),
        ("a kit gate's last input at typ p1", delete("delays", (last_subject.label, "typ", 1), f"rise_{last_net}"),
         f"no measurement of {last_subject.label} rise_{last_net} at typ p1"),
        ("a kit gate's whole point", delete("delays", (subject.label, "slow", 3)), f"no measurement of {subject.label}"),
        ("the reference's timed fall at slow main", delete("delays", (subject.label, "slow", main), f"fall_{ref.timed}"),
         f"no measurement of {subject.label} fall_{ref.timed} at slow p{main}"),
        ("our power at typ", delete("power", (ours, "typ")), f"no power measurement of {ours} at typ"),
        ("a kit gate's power at slow", delete("power", (last_subject.label, "slow")),
         f"no power measurement of {last_subject.label} at slow"),
        ("our Liberty evaluation at slow main", delete("liberty", (ours, "eval", "slow", main)),
         f"no Liberty figure of {ours} eval at slow p{main}"),
        ("a kit gate's Liberty at typ p0", delete("liberty", (subject.label, f"rise_{ref.timed}", "typ", 0)),
         f"no Liberty figure of {subject.label} rise_{ref.timed} at typ p0"),
        ("our precharge not a number", garble((ours, "typ", 3), "precharge", float("nan")), "not a number"),
        ("a kit delay infinite", garble((last_subject.label, "slow", 0), f"rise_{last_net}", float("inf")),
         "not a number"),
        ("a power not a number", garble_power((ours, "slow"), float("nan")), "not a number"),
    ]


@pytest.mark.parametrize("name", CELLS)
def test_damage_missing_or_garbled_figure_stops_the_report(name: str) -> None:
    """Each figure the report reads, removed or made not a number: the report is an error
    naming it, never a `-`."""
    fig = synthetic(name)
    compare.report_text(fig)
    for what, damage, words in _damages(fig):
        damaged = copy.deepcopy(fig)
        damage(damaged)
        with pytest.raises(compare.CompareError, match=re.escape(words)):
            compare.report_text(damaged)
        print(f"{what}: error")


@pytest.mark.parametrize("name", CELLS)
def test_damage_missing_figure_fails_the_speed_table_and_the_liberty_check(name: str) -> None:
    fig = synthetic(name)
    assert not compare.liberty_problems(fig)
    compare.speed_table(fig)
    ref, subject = fig.reference
    cell = fig.cell
    for where in ("delays", "liberty"):       # a whole point, or one figure, of a kit gate
        damaged = copy.deepcopy(fig)
        if where == "delays":
            del damaged.delays[(subject.label, "slow", 0)]
        else:
            del damaged.liberty[(subject.label, f"fall_{ref.timed}", "slow", 1)]
        with pytest.raises(compare.CompareError, match=f"no (measurement|Liberty figure) of {re.escape(subject.label)}"):
            compare.liberty_problems(damaged)
    damaged = copy.deepcopy(fig)
    damaged.delays[(subject.label, "typ", 1)][f"rise_{ref.timed}"] = bench.Arc(float("nan"), 1e-12)
    assert len(compare.liberty_problems(damaged)) == 1           # not a number: a problem, not a pass
    for key in ((fig.ours.label, "slow", 0), (subject.label, "typ", 3)):
        damaged = copy.deepcopy(fig)
        arc = f"data_{cell.data_pins[-1]}" if key[0] == fig.ours.label else f"rise_{ref.timed}"
        del damaged.delays[key][arc]
        with pytest.raises(compare.CompareError, match="no measurement"):
            compare.speed_table(damaged)


def _resealed(text: str) -> str:
    """The text with its seal line (if any) replaced by one that matches: only the seal
    check passes, whatever the text holds."""
    return liberty.sealed(text[:text.rindex("/* seal:")] if "/* seal:" in text else text)


def _each_damage_raises(path: Path, text: str, cases: list[tuple[str | None, str]], read: Callable[[], object]) -> None:
    """Each case (a damaged copy of `text`, None for no file; the words of its error) at
    `path`: read() raises a CompareError with those words."""
    for damaged, words in cases:
        if path.exists():
            path.unlink()
        if damaged is not None:
            assert damaged != text
            path.write_text(damaged)
        with pytest.raises(compare.CompareError, match=words):
            read()


@pytest.mark.parametrize("name", CELLS)
def test_damage_missing_or_garbled_liberty_stops_the_report(name: str, tmp_path: Path) -> None:
    """Our Liberty rows: read from the committed files; a file missing, edited after its
    seal, cut short (resealed), without the cell, or without a data pin's table, is an
    error naming its cause."""
    cell = description(name)
    cond = _point("slow", bench.middle_index("slow"))
    rows = compare.our_liberty(cell, cond)
    assert set(rows) == {"eval", "precharge"} | {f"data_{pin}" for pin in cell.data_pins}
    assert all(0 < value < 1e-8 for value in rows.values()), rows
    source = compare.LIBERTY_DIR / f"elkeep_{tech.CORNERS['slow']['lib']}.lib"
    text = source.read_text()
    copy_path = tmp_path / source.name
    number = re.search(r'values \( \\\s*"(\d+\.\d+)', text)          # a table's first value
    edited = number.group(1)[:-1] + str((int(number.group(1)[-1]) + 1) % 10)
    pin = cell.data_pins[-1]
    start = re.search(rf'^\s*cell \("?{name}"?\)', text, re.M).end()
    inside = text.index("\n", text.index("cell_rise (", start)) + 1    # a line inside the cell's first table (not its comment)
    cases = [
        (None, "no Liberty"),
        (text[:number.start(1)] + edited + text[number.end(1):], "the seal does not match"),
        (_resealed(text[:inside]), "ends inside a group"),                   # cut short in the cell
        (_resealed(text[:inside] + "@" + text[inside:]), r"expected .\(., got"),     # a stray token
        (_resealed(text.replace(f'related_pin : "{pin}";', 'related_pin : "NOPIN";')),
         f"no cell_rise table of {cell.output} from {pin}"),
    ]
    _each_damage_raises(copy_path, text, cases, lambda: compare.our_liberty(cell, cond, tmp_path))
    copy_path.write_text(text)
    assert compare.our_liberty(cell, cond, tmp_path) == rows
    with pytest.raises(compare.CompareError, match="no cell ek_absent_1"):
        compare.our_liberty(replace(cell, name="ek_absent_1"), cond, tmp_path)


def test_damage_committed_report_not_a_number_is_an_error() -> None:
    text = _report(CELLS[0]).read_text()
    row = next(line for line in text.splitlines() if line.startswith("| evaluation t_E"))
    number = re.findall(r"\| ([0-9.]+) ", row)[0]
    for word in ("nan", "inf"):
        with pytest.raises(compare.CompareError, match="not a number"):
            compare.regeneration_problems(text.replace(row, row.replace(f"| {number} ", f"| {word} ", 1)), text)


# ------------------------------------------------------------------ worst and least, both orders

@pytest.mark.parametrize("name", CELLS)
def test_slowest_data_pin_in_both_orders(name: str) -> None:
    """The slowest data pin first, then last, then the order reversed: the report's row
    and its Liberty row show that pin's delay, never the fastest's or a dropped end's."""
    cell = description(name)
    pins = cell.data_pins
    for order in (pins, pins[::-1]):
        fig = synthetic(name)
        main = fig.main
        for corner in fig.corners:
            for k, pin in enumerate(order):        # order[-1] the slowest, order[0] the fastest
                fig.delays[(name, corner, main)][f"data_{pin}"] = bench.Arc((200 + 10 * k) * 1e-12, 100e-12)
                fig.liberty[(name, f"data_{pin}", corner, main)] = (300 + 10 * k) * 1e-12
        figures = compare.report_figures(compare.report_text(fig))
        top = len(order) - 1
        for corner in fig.corners:
            assert compare.slowest_data_pin(fig, corner, main) == order[-1]
            column = f"{name} {corner}"
            assert figures[("figure", "rise: slowest data pin (ours), timed input (kit) (ps)", column)] == 200 + 10 * top
            assert figures[("figure", "Liberty: rise, slowest data pin (ours), timed input (kit) (ps)", column)] == \
                300 + 10 * top


@pytest.mark.parametrize("name", CELLS)
def test_unmet_worst_per_group_in_both_orders(name: str) -> None:
    """A group's UNMET.md value is its largest miss, whether it comes first or last, and the
    evaluation, the data pins and the area are groups apart."""
    fig = synthetic(name)
    cell = fig.cell
    pins = cell.data_pins
    evaluation = compare.Entry(compare.eval_arc(cell), "typ", 0, 0.95, 0.90)
    area = compare.Entry("area (um2)", "", -1, 30.0, 21.8)
    for values in ([0.91, 0.97, 0.93], [0.97, 0.93, 0.91], [0.93, 0.91, 0.97]):
        data = [compare.Entry(compare.data_arc(cell, pins[k % len(pins)]), "typ", 0, value, 0.90)
                for k, value in enumerate(values)]
        for misses in ([evaluation, *data, area], [area, *data[::-1], evaluation]):
            groups = compare.unmet_groups(fig, misses)
            data_key = next(key for key in groups if "(worst)" in key)
            assert groups[data_key] == 0.97, (values, groups)
            assert sorted(groups.values()) == [0.95, 0.97, 30.0], groups


@pytest.mark.parametrize("name", CELLS)
def test_summary_ranges_in_both_orders(name: str) -> None:
    """'ratios lo to hi' of the speed entries and each kit gate's 'lo to hi ps' of its input
    paths: the least and greatest whether they come first or last; the timed input named
    the slowest or ranked below the slowest."""
    fig0 = synthetic(name)
    ref, subject = fig0.reference
    first = ("typ", fig0.cell.targets.points[0], "eval")
    last = ("slow", fig0.cell.targets.points[-1], f"data_{fig0.cell.data_pins[-1]}")
    for low, high in ((first, last), (last, first)):
        fig = synthetic(name)
        for (corner, index, arc), ratio in ((low, 0.31), (high, 0.97)):
            base = fig.arc(subject.label, f"rise_{ref.timed}", corner, index).delay
            fig.delays[(name, corner, index)][arc] = bench.Arc(ratio * base, 1e-12)
        assert "(ratios 0.31 to 0.97)" in compare.report_text(fig)
    for r, s in fig0.references:
        nets = references.driven_inputs(r)
        if len(nets) < 2:
            continue
        others = [net for net in nets if net != r.timed]
        for slowest_first in (True, False):
            fig = synthetic(name)
            order = [r.timed] + others if slowest_first else others + [r.timed]
            for k, net in enumerate(order):              # order[0] the slowest
                fig.delays[(s.label, "typ", 0)][f"rise_{net}"] = bench.Arc((500 - 10 * k) * 1e-12, 1e-12)
            text = compare.report_text(fig)
            least = 500 - 10 * (len(order) - 1)
            if slowest_first:
                expected = f"at p0 {least:.1f} to 500.0 ps, the timed {r.timed} the slowest;"
            else:
                expected = (f"at p0 {least:.1f} to 500.0 ps, the timed {r.timed} number {len(nets)} of {len(nets)} "
                            f"from the slowest ({order[0]}, {500 / least:.2f}x its delay);")
            assert f"- {s.label}, rising delay of its input paths (typ): {expected}" in text, (expected, text)


def test_time_step_is_the_least_of_its_two_bounds() -> None:
    """tmax = min(slew / 50, 2 ps): slew / 50 at p0 (18.6 ps), 2 ps at p3 (329.4 ps)."""
    light, heavy = _point("typ", 0), _point("typ", 3)
    assert light.time_step == pytest.approx(light.slew_ns * 1e-9 / bench.STEPS_PER_SLEW) and light.time_step < 2e-12
    assert heavy.time_step == bench.TIME_STEP_MAX and heavy.slew_ns * 1e-9 / bench.STEPS_PER_SLEW > 2e-12


def test_inner_slew_held_inside_the_index_on_both_ends() -> None:
    """references._clamped: under the slew index its first value, over it its last, inside unchanged."""
    lib, group = references.kit_liberty_cell("typ", "sg13g2_nand4_1")
    table = references.liberty_table(lib, group, "Y", "A", ("combinational",), "cell_fall")
    template = lib.one("lu_table_template", table.args[0])
    index = liberty.numbers(template.complex["index_1"][0][0])
    assert index[0] < index[-1]
    assert references._clamped(lib, table, index[0] / 2) == index[0]
    assert references._clamped(lib, table, index[-1] * 2) == index[-1]
    middle = (index[0] + index[1]) / 2
    assert references._clamped(lib, table, middle) == middle


# ------------------------------------------------------------------ the kit's Liberty check, each side

@pytest.mark.parametrize("name", CELLS)
def test_damage_liberty_check_each_side_one_item(name: str) -> None:
    """One kit figure (an input's rise, or the timed fall) one least step past the
    tolerance (1e-6 of it) above or below the kit's Liberty fails alone, with every other
    figure at the Liberty value; one least step inside passes: 3% at the main point, 7% at
    a light point."""
    fig = synthetic(name)
    last_ref, last_subject = fig.references[-1]
    nets = references.driven_inputs(last_ref)
    for index, tolerance in ((fig.main, compare.LIBERTY_TOLERANCE_MAIN), (0, compare.LIBERTY_TOLERANCE)):
        for arc in (f"rise_{nets[-1]}", f"fall_{last_ref.timed}"):
            lib = fig.liberty[(last_subject.label, arc, "slow", index)]
            for sign in (1, -1):
                for margin, caught in ((1 + 1e-6, True), (1 - 1e-6, False)):
                    damaged = copy.deepcopy(fig)
                    damaged.delays[(last_subject.label, "slow", index)][arc] = \
                        bench.Arc(lib * (1 + sign * tolerance * margin), 1e-12)
                    problems = compare.liberty_problems(damaged)
                    where = f"{last_subject.label} {arc} slow p{index}:"
                    if caught:
                        assert len(problems) == 1 and problems[0].startswith(where), (arc, index, sign, problems)
                    else:
                        assert not problems, (arc, index, sign, problems)


# ------------------------------------------------------------------ the evaluation's state (`make states`)

def _delay(corner: str, index: int, state: str, ps: float, evaluation: bool) -> compare.StateDelay:
    return compare.StateDelay(corner, index, state, ps * 1e-12, evaluation)


def test_largest_excess_of_a_state_in_both_orders() -> None:
    """compare.largest_excess on made-up delays: the largest relative excess (typ p0, +2%)
    and the largest absolute one (slow p3, +6 ps) are at different points, a third point
    has the evaluation state the slower (-1 ps): each is found whichever comes first or
    last, and neither is the least."""
    found = [_delay("typ", 0, "10", 100.0, True), _delay("typ", 0, "01", 102.0, False),
             _delay("typ", 1, "10", 200.0, True), _delay("typ", 1, "01", 199.0, False),
             _delay("slow", 3, "10", 400.0, True), _delay("slow", 3, "01", 406.0, False)]
    for order in (found, found[::-1], found[2:] + found[:2], found[4:] + found[:4]):
        relative, absolute = compare.largest_excess(order)
        assert (relative.other.corner, relative.other.point) == ("typ", 0), order
        assert relative.relative == pytest.approx(0.02) and relative.absolute == pytest.approx(2e-12)
        assert (absolute.other.corner, absolute.other.point) == ("slow", 3), order
        assert absolute.absolute == pytest.approx(6e-12) and absolute.base.delay == pytest.approx(400e-12)
    # the evaluation state the slower everywhere: the largest excess is the least negative one
    slower = [_delay("typ", 0, "10", 100.0, True), _delay("typ", 0, "01", 99.0, False),
              _delay("slow", 3, "10", 400.0, True), _delay("slow", 3, "01", 399.5, False)]
    for order in (slower, slower[::-1]):
        relative, absolute = compare.largest_excess(order)
        assert relative.other.corner == "slow" and relative.relative == pytest.approx(-0.5 / 400)
        assert absolute.other.corner == "slow" and absolute.absolute == pytest.approx(-0.5e-12)
    assert compare.largest_excess([_delay("typ", 0, "11", 100.0, True)]) == (None, None)
    alone = [_delay("typ", 0, "11", 100.0, True)]
    assert "No other state" in compare.states_text(description(CELLS[0]), "made up", alone)
    text = compare.states_text(description(CELLS[0]), "made up", found)
    assert "relative excess of another state over the evaluation_state: +2.00000% (+2.0000 ps: 01 " \
        "102.0000 against 10 100.0000 ps, typ p0)" in text, text
    assert "absolute excess of another state over the evaluation_state: +1.50000% (+6.0000 ps: 01 " \
        "406.0000 against 10 400.0000 ps, slow p3)" in text, text
    assert "NOT the same in the report's 4 digits at typ p0, typ p1, slow p3." in text, text
    close = [_delay("typ", 0, "10", 100.004, True), _delay("typ", 0, "01", 100.0049, False),
             _delay("slow", 3, "10", 400.01, True), _delay("slow", 3, "01", 400.04, False)]
    assert "the same in the report's 4 digits at every point." in compare.states_text(description(CELLS[0]), "", close)
    close[-1] = _delay("slow", 3, "01", 400.06, False)                  # 400.0 against 400.1 ps
    assert "NOT the same in the report's 4 digits at slow p3." in compare.states_text(description(CELLS[0]), "", close)
    for broken in ([_delay("typ", 0, "01", 102.0, False)],
                   found + [_delay("typ", 0, "10", 100.0, True)],
                   [_delay("typ", 0, "10", 0.0, True), _delay("typ", 0, "01", 102.0, False)]):
        with pytest.raises(compare.CompareError, match="typ p0"):
            compare.largest_excess(broken)


def _clock_rise_note(text: str, name: str) -> tuple[int, int]:
    """(start, end) of the comment of a cell's CLK rising_edge timing group in a Liberty text."""
    start = re.search(rf"^\s*cell \({name}\) {{", text, re.M).end()
    group = re.compile(r"/\*((?:(?!\*/).)*)\*/\s*related_pin : \"CLK\";\s*timing_type : rising_edge;", re.S)
    found = group.search(text, start)
    return found.start(1), found.end(1)


@pytest.mark.parametrize("name", CELLS)
def test_states_named_by_the_committed_liberty(name: str) -> None:
    """compare.largest_states: at each report corner and point, the CLK->Y cell_rise state
    the committed Liberty's comment names the largest at that point of the table (slew
    index = load index = the point), an f = 1 state held; the description's
    evaluation_state is one of the f = 1 states."""
    from elkeep.characterization import liberty_char, liberty_tables
    cell = description(name)
    evaluation = "".join(map(str, cell.evaluation_state))
    assert cell.logic(dict(zip(cell.data_pins, cell.evaluation_state)))
    for corner in compare.REPORT_CORNERS:
        named = compare.largest_states(cell, corner, compare.figure_points(cell))
        text = (compare.LIBERTY_DIR / f"elkeep_{tech.CORNERS[corner]['lib']}.lib").read_text()
        grid = liberty_tables.recorded_states(text, name)[("Y", "CLK", "rising_edge", "cell_rise")]["largest"]
        assert named == {i: liberty_tables.state_at(grid, i, i) for i in compare.figure_points(cell)}, named
        for label in named.values():
            assert len(label) == len(cell.data_pins) and cell.logic(dict(zip(cell.data_pins, map(int, label))))
        if len(cell.data_pins) == 2:
            assert set(named.values()) == {evaluation}


@pytest.mark.parametrize("name", CELLS)
def test_damage_states_liberty_missing_or_garbled_is_an_error(name: str, tmp_path: Path) -> None:
    """compare.largest_states on a copy of the committed Liberty: the file missing, edited
    after its seal, the CLK->Y rising_edge state comment removed or garbled, naming a state
    the evaluation bench cannot run (a 1 falling with CLK, the arc pin, a state too short,
    an f = 0 state), or a table whose index no longer holds a report point: each an error
    naming its cause; the copy itself reads as the committed file."""
    cell = description(name)
    points = compare.figure_points(cell)
    source = compare.LIBERTY_DIR / f"elkeep_{tech.CORNERS['slow']['lib']}.lib"
    text = source.read_text()
    body = text[:text.rindex("/* seal:")]
    start, end = _clock_rise_note(body, name)
    note = body[start:end]
    largest = re.search(r"^(\s*cell_rise over \d+ states?, largest at: )(.*)$", note, re.M)
    width = len(cell.data_pins)

    def every_point(label: str) -> str:
        return liberty.sealed(body[:start] + note[:largest.start(2)] + f"{label} (every point)"
                              + note[largest.end(2):] + body[end:])

    first_index = re.search(r'cell_rise \(\w+\) {\s*index_1 \("(\d+\.\d+)', body[end:])
    at = end + first_index.start(1)
    cases = [
        (None, "no Liberty"),
        (body.replace("related_pin", "related_pin ", 1) + text[len(body):], "the seal does not match"),
        (liberty.sealed(body[:start] + body[end:]), "no state comment of the cell_rise table"),
        (liberty.sealed(body[:start] + note.replace("largest at:", "largst at:", 1) + body[end:]),
         "unparsed state note"),
        (every_point("f" + "1" * (width - 1)), "the evaluation bench cannot run"),
        (every_point("x" + "1" * (width - 1)), "the evaluation bench cannot run"),
        (every_point("1" * (width - 1)), "the evaluation bench cannot run"),
        (every_point("0" * width), r"does not evaluate \(f = 0\)"),
        (liberty.sealed(body[:at] + "0.0187" + body[at + len(first_index.group(1)):]), "holds no point"),
    ]
    copy_path = tmp_path / source.name
    _each_damage_raises(copy_path, text, cases, lambda: compare.largest_states(cell, "slow", points, tmp_path))
    copy_path.write_text(text)
    assert compare.largest_states(cell, "slow", points, tmp_path) == compare.largest_states(cell, "slow", points)
    copy_path.write_text(every_point("1" * width))
    assert compare.largest_states(cell, "slow", points, tmp_path) == dict.fromkeys(points, "1" * width)


def test_states_command_exits_2_naming_the_cause(tmp_path: Path, capsys) -> None:
    """`compare states` with no extracted netlist in --build, or no Liberty in --lib-dir:
    exit 2 and the cause on stderr, nothing measured."""
    name = CELLS[-1]
    assert compare.main(["states", "--cell", name, "--build", str(tmp_path), "--run-dir", str(tmp_path / "runs")]) == 2
    assert "no extracted netlist" in capsys.readouterr().err
    (tmp_path / "pex").mkdir()
    (tmp_path / "pex" / f"{name}.pex.spice").write_text("* not run\n")
    assert compare.main(["states", "--cell", name, "--build", str(tmp_path), "--run-dir", str(tmp_path / "runs"),
                         "--lib-dir", str(tmp_path)]) == 2
    assert "no Liberty" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
