"""Liberty characterization of the footed domino AND2 (ek_dand2_r4) with ngspice.

Inputs: a netlist of the cell (the extracted `<cell>.pex.spice`, or a CDL schematic which
is turned into ngspice `X` devices), a corner of `tech.CORNERS`. Table indices, the
thresholds and the templates are read from the kit's Liberty of the same corner.

Measurement recipes (all with linear input ramps of full-swing time slew / (upper - lower
slew threshold), delays at the kit's input/output thresholds, transitions between the
kit's slew thresholds, time step tmax = min(slew / 50, 2 ps) as in KIT-NOTES):

- CLK->Y `rising_edge` (evaluate) and `falling_edge` (precharge): A = B = 1, CLK rises
  (Y rises) and after Y has settled CLK falls (Y falls); one transient gives both arcs.
- A->Y, B->Y `combinational_rise` (positive_unate): CLK has risen (fast edge, DYN held by
  the keeper), the other input is 1, the input rises, Y rises.
- Internal energy per arc point: supply energy over the event window, minus C_load*VDD^2
  when Y rises (that part charges the load: the 1/2 C V^2 per toggle that STA counts as
  switching power, twice per cycle); a falling Y draws no load charge from VDD.
- CLK pin internal energy while Y stays 0 (states !A&!B, A&!B, !A&B).
- Pin capacitance: charge delivered by the input source over a full rising (falling)
  edge divided by VDD, in each state where Y does not switch; capacitance = mean of rise
  and fall, ranges over the states.
- Leakage: DC operating point per input state (8 states), VDD * I(VDD). The dynamic node is
  bistable when CLK = 1 and the stack is off; `.nodeset v(y)=0` selects the precharged
  branch (the state a real cycle reaches), checked from Y.
- Domino timing checks on A and B relative to CLK (a 0 on a data input must be valid
  through the whole evaluate phase; a rising input during evaluate is the timed A->Y arc):
  * `non_seq_setup_rising` (fall_constraint): the input falls 1->0 before CLK rises.
    setup = t50(CLK rise) - t50(input fall) at the pass/fail boundary.
  * `non_seq_hold_falling` (rise_constraint): in an evaluate with the input 0 (the run
    starts from the DC point with CLK = 1 on the precharged branch), the input rises 0->1
    after CLK falls. hold = t50(input rise) - t50(CLK fall) at the boundary.
  Fail criterion, fixed: the peak of Y over the window exceeds 10% VDD (the noise-rule
  threshold of issue 2). Bisection over [-W, W], W = (ramp_c + ramp_r)/2 + 0.5 ns, with a
  fixed 12 iterations; the reported value is the passing end. Output load: the smallest
  load index (the most sensitive Y). Each point checks it saw both a pass and a fail.

Inputs are ideal PWL sources behind 1 ohm (see DRIVER_OHMS); the measured pin voltage is
the cell side of that resistor.

One ngspice process per (arc, input slew row): the process loops the points of its row
with alterparam/reset/tran. Processes run in parallel up to `jobs`, each in its own run
folder build/char/<corner>/<job>/ (concurrent.futures over subprocesses).
"""
from __future__ import annotations

import argparse
import concurrent.futures
import random
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from elkeep import tech
from elkeep.characterization import ngspice
from elkeep.views import liberty
from elkeep.signoff import pex
from elkeep.views.lef import outline_area

REPO = Path(__file__).resolve().parents[3]

# Kit template names (identifiers, not values: the indices are read from the kit file).
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PASSIVE_POWER_TEMPLATE = "passive_POWER_7x1ds1"

CELL_PINS = ("A", "B", "CLK", "Y", "VDD", "VSS")
DATA_PINS = ("A", "B")
MAX_STEP = 2e-12            # tmax cap (KIT-NOTES)
STEPS_PER_SLEW = 50         # tmax = slew / 50
BISECTION_STEPS = 12        # fixed count, not a tolerance
GLITCH_FRACTION = 0.10      # Y above 10% VDD = fail (noise rule of issue 2)
START = 50e-12              # first edge; t = 0 is the DC operating point
CLOCK_SETTLE = 200e-12      # after the fast CLK edge, before a data edge
CHECK_SETTLE = 0.5e-9       # after the last edge of a timing-check run (Y peaks within ~0.1 ns)
# Y must have settled before the next edge: 1 ns plus so much per pF of load (the
# high-skew inverter falls slower than it rises). Each point checks Y reached its rail
# (within SETTLED_FRACTION before a next edge, END_FRACTION at the end of a run), so a
# too-short window is an error, not a wrong figure.
SETTLE_BASE = 1e-9
SETTLE_RISE_PER_FARAD = 15e-9 / 1e-12
SETTLE_FALL_PER_FARAD = 25e-9 / 1e-12
CHECK_MARGIN = 0.5e-9       # bisection window beyond the two half ramps
SETTLED_FRACTION = 0.02     # Y within 2% of its rail before the next edge
END_FRACTION = 0.10         # and past the lower slew threshold at the end of a run


class CharacterizationError(RuntimeError):
    """A measurement failed or its result is not physical."""


# ------------------------------------------------------------------------ setup

@dataclass
class Setup:
    """Everything a characterization run needs, read once from the kit and the netlist."""
    cell: str
    corner: str
    vdd: float
    netlist_text: str          # ngspice-ready subckt text
    pin_order: list[str]
    kit: liberty.KitHeader
    netlist_label: str

    @property
    def slews(self) -> list[float]:            # ns
        return self.kit.template(DELAY_TEMPLATE).indices[0]

    @property
    def loads(self) -> list[float]:            # pF
        return self.kit.template(DELAY_TEMPLATE).indices[1]

    @property
    def check_slews(self) -> list[float]:      # ns, constrained and related
        return self.kit.template(CONSTRAINT_TEMPLATE).indices[0]

    def ramp(self, slew_ns: float) -> float:
        """Full-swing time (s) of a linear ramp with this 20-80 (kit thresholds) slew (ns).
        One ramp for both edges: load_setup checks the kit's rise and fall thresholds agree."""
        lower = self.kit.pct("slew_lower_threshold_pct_rise")
        upper = self.kit.pct("slew_upper_threshold_pct_rise")
        return slew_ns * 1e-9 / ((upper - lower) / 100.0)

    def level(self, name: str) -> float:
        return self.kit.pct(name) / 100.0 * self.vdd


def load_setup(netlist: Path, cell: str, corner: str) -> Setup:
    if corner not in tech.CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {sorted(tech.CORNERS)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} does not exist")
    raw = netlist.read_text()
    text = ngspice.subckt_from_cdl(raw) if netlist.suffix.lower() == ".cdl" else raw
    try:
        pins = pex.subckt_pins(text, cell)
    except KeyError:
        raise CharacterizationError(f"netlist {netlist} has no .subckt {cell}") from None
    if sorted(pins) != sorted(CELL_PINS):
        raise CharacterizationError(f".subckt {cell} in {netlist} has pins {pins}, expected {list(CELL_PINS)}")
    kit = liberty.kit_header(tech.kit_liberty(corner))
    spec = tech.CORNERS[corner]
    for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if kit.pct(f"{name}_rise") != kit.pct(f"{name}_fall"):
            raise CharacterizationError(f"kit {name}_rise != _fall: input ramps would need two slopes")
    if abs(kit.operating_conditions[2] - spec["vdd"]) > 1e-9 or abs(kit.operating_conditions[3] - spec["temp"]) > 1e-9:
        raise CharacterizationError(f"kit Liberty {kit.operating_conditions} does not match corner {corner} {spec}")
    # The file name says which netlist (extracted or hand schematic); no hash: Magic writes
    # the same netlist with its elements in a different order from run to run.
    return Setup(cell, corner, spec["vdd"], text, pins, kit, netlist.name)


# ------------------------------------------------------------------------ decks

@dataclass
class Point:
    """One transient of a job: parameter values, run length, step and the measurements."""
    key: str                       # suffix of the measurement names, e.g. '3_4'
    params: dict[str, float]
    stop: float
    step: float
    measures: list[str]            # ngspice control lines run after the tran
    bisection: "Bisection | None" = None


@dataclass
class Bisection:
    """Search of the offset `off` between the pass/fail ends, BISECTION_STEPS iterations.

    `timing` holds control lines that, from `mid` (the offset tried), set the vectors
    `tclk` (the CLK edge time, so the run starts just before the earlier edge), `from`
    and `stop` (the window in which the peak of Y is taken).
    """
    low: float                     # fails here (offset too small)
    high: float                    # passes here
    timing: list[str]
    threshold: float


@dataclass
class Job:
    name: str
    sources: str                   # source and load lines using the params
    points: list[Point]
    analysis: str = "tran"         # or "op"
    params: dict[str, float] = field(default_factory=dict)   # defaults for .param


def time_step(slew_ns: float) -> float:
    return min(slew_ns * 1e-9 / STEPS_PER_SLEW, MAX_STEP)


def _value(x: float) -> str:
    return f"{x:.9g}"


def deck_text(setup: Setup, job: Job, looped: bool = True) -> str:
    """A batch deck for a job. looped: alterparam/reset per point; else one point, .param only."""
    defaults = dict(job.params)
    defaults.update(job.points[0].params)
    if not looped and len(job.points) != 1:
        raise ValueError("an unlooped deck holds exactly one point")
    connection = " ".join(pin.lower() for pin in setup.pin_order)
    lines = [
        f"* {setup.cell} {setup.corner} {job.name}",
        ngspice.corner_header(setup.corner).rstrip(),
        setup.netlist_text.rstrip(),
        ".param " + " ".join(f"{name}={_value(value)}" for name, value in defaults.items()),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"X1 {connection} {setup.cell}",
        _with_driver_resistance(job.sources.rstrip()),
        ".nodeset v(y)=0",
        ".control",
    ]
    for point in job.points:
        if looped:
            for name, value in point.params.items():
                lines.append(f"alterparam {name}={_value(value)}")
            lines.append("reset")
        if point.bisection is None:
            if job.analysis == "op":
                lines.append("op")
            else:
                # a few steps past `stop`, so `find ... at=stop` has both neighbours
                lines.append(f"tran {_value(point.step)} {_value(point.stop + 10 * point.step)} 0 {_value(point.step)}")
            lines += point.measures
            continue
        b = point.bisection
        lines += [
            f"let low = {_value(b.low)}",
            f"let high = {_value(b.high)}",
            "let sawpass = 0",
            "let sawfail = 0",
            f"repeat {BISECTION_STEPS}",
            "  let mid = (low + high) / 2",
        ] + [f"  {line}" for line in b.timing] + [
            "  alterparam off = $&mid",
            "  alterparam t_clk = $&tclk",
            "  reset",
            f"  tran {_value(point.step)} $&stop 0 {_value(point.step)}",
            "  meas tran peak max v(y) from=$&from to=$&stop",
            f"  if peak > {_value(b.threshold)}",
            "    let low = mid",
            "    let sawfail = 1",
            "  else",
            "    let high = mid",
            "    let sawpass = 1",
            "  end",
            "end",
            f'echo "bound_{point.key} = $&high"',
            f'echo "sawpass_{point.key} = $&sawpass"',
            f'echo "sawfail_{point.key} = $&sawfail"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Each input source drives its pin through 1 ohm: the extracted netlist couples the pins
# to each other, and a loop of ideal sources and capacitors stalled ngspice at a PWL corner
# ("timestep too small"). 1 ohm times a few fF is femtoseconds: no measurable delay.
DRIVER_OHMS = 1.0
INPUT_NODES = ("a", "b", "clk")


def _with_driver_resistance(sources: str) -> str:
    out = []
    for line in sources.splitlines():
        words = line.split()
        if len(words) > 3 and words[0].lower() == f"v{words[1]}" and words[1] in INPUT_NODES:
            node = words[1]
            out.append(" ".join([words[0], f"{node}_drv"] + words[2:]))
            out.append(f"R{node}_drv {node}_drv {node} {DRIVER_OHMS:g}")
        else:
            out.append(line)
    return "\n".join(out)


def _ramp_source(name: str, node: str, start: str, ramp: str, rising: bool) -> str:
    """A linear edge: the PWL corners are param expressions, so alterparam moves them."""
    v0, v1 = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"{name} {node} 0 pwl(0 {v0} {{{start}}} {v0} {{{start}+{ramp}}} {v1})"


def _pulse_source(name: str, node: str, rise: str, fall: str, ramp: str) -> str:
    """0 -> VDD at `rise`, VDD -> 0 at `fall` (ramp starts)."""
    return (f"{name} {node} 0 pwl(0 0 {{{rise}}} 0 {{{rise}+{ramp}}} {{vdd}} "
            f"{{{fall}}} {{vdd}} {{{fall}+{ramp}}} 0)")


def _dc(name: str, node: str, level: str) -> str:
    return f"{name} {node} 0 {level}"


def settle_time(load_pf: float, rising: bool) -> float:
    per_farad = SETTLE_RISE_PER_FARAD if rising else SETTLE_FALL_PER_FARAD
    return SETTLE_BASE + per_farad * load_pf * 1e-12


# --- CLK->Y: evaluate (rise) and precharge (fall) in one transient per point.
def clock_arc_job(setup: Setup, row: int) -> Job:
    slew = setup.slews[row]
    ramp = setup.ramp(slew)
    vin, vout = setup.level("input_threshold_pct_rise"), setup.level("output_threshold_pct_rise")
    low, high = setup.level("slew_lower_threshold_pct_rise"), setup.level("slew_upper_threshold_pct_rise")
    vin_f, vout_f = setup.level("input_threshold_pct_fall"), setup.level("output_threshold_pct_fall")
    low_f, high_f = setup.level("slew_lower_threshold_pct_fall"), setup.level("slew_upper_threshold_pct_fall")
    points = []
    for column, load in enumerate(setup.loads):
        key = f"{row}_{column}"
        rise_at = START
        fall_at = rise_at + ramp + settle_time(load, rising=True)
        stop = fall_at + ramp + settle_time(load, rising=False)
        points.append(Point(key, {"ramp": ramp, "cload": load * 1e-12, "t_rise": rise_at, "t_fall": fall_at},
                            stop, time_step(slew), [
            f"meas tran cr_{key} trig v(clk) val={_value(vin)} rise=1 targ v(y) val={_value(vout)} rise=1",
            f"meas tran tr_{key} trig v(y) val={_value(low)} rise=1 targ v(y) val={_value(high)} rise=1",
            f"meas tran cf_{key} trig v(clk) val={_value(vin_f)} fall=1 targ v(y) val={_value(vout_f)} fall=1",
            f"meas tran tf_{key} trig v(y) val={_value(high_f)} fall=1 targ v(y) val={_value(low_f)} fall=1",
            f"meas tran qr_{key} integ i(vdd) from={_value(rise_at)} to={_value(fall_at)}",
            f"meas tran qf_{key} integ i(vdd) from={_value(fall_at)} to={_value(stop)}",
            f"meas tran yhigh_{key} find v(y) at={_value(fall_at)}",
            f"meas tran ylow_{key} find v(y) at={_value(stop)}",
        ]))
    sources = "\n".join([
        _dc("Va", "a", "{vdd}"), _dc("Vb", "b", "{vdd}"),
        _pulse_source("Vclk", "clk", "t_rise", "t_fall", "ramp"),
        "Cload y 0 {cload}",
    ])
    return Job(f"clk_y_row{row}", sources, points)


# --- A->Y / B->Y combinational_rise.
def data_arc_job(setup: Setup, pin: str, row: int) -> Job:
    slew = setup.slews[row]
    ramp = setup.ramp(slew)
    clock_ramp = setup.ramp(setup.slews[0])
    vin, vout = setup.level("input_threshold_pct_rise"), setup.level("output_threshold_pct_rise")
    low, high = setup.level("slew_lower_threshold_pct_rise"), setup.level("slew_upper_threshold_pct_rise")
    node = pin.lower()
    other = "b" if pin == "A" else "a"
    points = []
    for column, load in enumerate(setup.loads):
        key = f"{row}_{column}"
        data_at = START + clock_ramp + CLOCK_SETTLE
        stop = data_at + ramp + settle_time(load, rising=True)
        points.append(Point(key, {"ramp": ramp, "cload": load * 1e-12, "t_data": data_at},
                            stop, time_step(slew), [
            f"meas tran cr_{key} trig v({node}) val={_value(vin)} rise=1 targ v(y) val={_value(vout)} rise=1",
            f"meas tran tr_{key} trig v(y) val={_value(low)} rise=1 targ v(y) val={_value(high)} rise=1",
            f"meas tran qr_{key} integ i(vdd) from={_value(data_at)} to={_value(stop)}",
            f"meas tran ybefore_{key} find v(y) at={_value(data_at)}",
            f"meas tran yhigh_{key} find v(y) at={_value(stop)}",
        ]))
    sources = "\n".join([
        _dc(f"V{other}", other, "{vdd}"),
        _ramp_source(f"V{node}", node, "t_data", "ramp", rising=True),
        f"Vclk clk 0 pwl(0 0 {_value(START)} 0 {_value(START + clock_ramp)} {{vdd}})",
        "Cload y 0 {cload}",
    ])
    return Job(f"{pin.lower()}_y_row{row}", sources, points)


# States in which an input toggles and Y stays 0: (pin, {other pin: level}).
def quiet_states(pin: str) -> list[dict[str, int]]:
    others = [p for p in ("A", "B", "CLK") if p != pin]
    return [{others[0]: 0, others[1]: 0}, {others[0]: 1, others[1]: 0}, {others[0]: 0, others[1]: 1}]


def when_text(state: dict[str, int]) -> str:
    return "&".join(name if level else f"!{name}" for name, level in state.items())


# --- pin capacitance (and CLK pin energy while Y stays 0): one pulse per state.
def pulse_job(setup: Setup, pin: str, slews: list[float], name: str) -> Job:
    node = pin.lower()
    points = []
    for state_number, state in enumerate(quiet_states(pin)):
        for slew_number, slew in enumerate(slews):
            key = f"{state_number}_{slew_number}"
            ramp = setup.ramp(slew)
            rise_at = START
            fall_at = rise_at + ramp + SETTLE_BASE
            stop = fall_at + ramp + SETTLE_BASE
            params = {"ramp": ramp, "t_rise": rise_at, "t_fall": fall_at}
            params.update({f"lvl_{other.lower()}": level * setup.vdd for other, level in state.items()})
            points.append(Point(key, params, stop, time_step(slew), [
                f"meas tran qin_r_{key} integ i(v{node}) from={_value(rise_at)} to={_value(fall_at)}",
                f"meas tran qin_f_{key} integ i(v{node}) from={_value(fall_at)} to={_value(stop)}",
                f"meas tran qr_{key} integ i(vdd) from={_value(rise_at)} to={_value(fall_at)}",
                f"meas tran qf_{key} integ i(vdd) from={_value(fall_at)} to={_value(stop)}",
                f"meas tran ypeak_{key} max v(y) from=0 to={_value(stop)}",
            ]))
    others = [p for p in ("A", "B", "CLK") if p != pin]
    sources = "\n".join(
        [_dc(f"V{other.lower()}", other.lower(), f"{{lvl_{other.lower()}}}") for other in others]
        + [_pulse_source(f"V{node}", node, "t_rise", "t_fall", "ramp"), "Cload y 0 1e-15"])
    job = Job(name, sources, points)
    job.params = {f"lvl_{other.lower()}": 0.0 for other in others}
    return job


LEAKAGE_STATES = [{"A": a, "B": b, "CLK": clk} for clk in (0, 1) for b in (0, 1) for a in (0, 1)]


def leakage_job(setup: Setup) -> Job:
    points = []
    for number, state in enumerate(LEAKAGE_STATES):
        key = str(number)
        params = {f"lvl_{pin.lower()}": level * setup.vdd for pin, level in state.items()}
        points.append(Point(key, params, 0.0, 0.0, [
            f"let ivdd_{key} = i(vdd)",
            f'echo "ivdd_{key} = $&ivdd_{key}"',
            f"let y_{key} = v(y)",
            f'echo "yop_{key} = $&y_{key}"',
        ]))
    sources = "\n".join(_dc(f"V{pin.lower()}", pin.lower(), f"{{lvl_{pin.lower()}}}") for pin in ("A", "B", "CLK"))
    return Job("leakage", sources + "\nCload y 0 1e-15", points, analysis="op")


# --- timing checks on a data pin relative to CLK.
def _later(name: str, first: str, second: str) -> list[str]:
    """Control lines: let name = the larger of two expressions."""
    return [f"let {name} = {first}", f"if {second} > {name}", f"  let {name} = {second}", "end"]


def check_job(setup: Setup, pin: str, kind: str, row: int) -> Job:
    """kind 'setup' (input falls before CLK rises) or 'hold' (input rises after CLK falls).

    Each run starts just before its earlier edge, so a run lasts |offset| + the ramps +
    CHECK_SETTLE instead of the whole window.
    """
    node = pin.lower()
    other = "b" if pin == "A" else "a"
    constrained_slew = setup.check_slews[row]
    ramp_c = setup.ramp(constrained_slew)
    load = setup.loads[0] * 1e-12
    points = []
    for column, related_slew in enumerate(setup.check_slews):
        key = f"{row}_{column}"
        ramp_r = setup.ramp(related_slew)
        window = (ramp_c + ramp_r) / 2 + CHECK_MARGIN
        step = time_step(min(constrained_slew, related_slew))
        half_c, half_r = _value(ramp_c / 2), _value(ramp_r / 2)
        settle = _value(CHECK_SETTLE)
        if kind == "setup":
            # CLK 50% at tclk; the input's 50% at tclk - off; earlier edge starts at START.
            first = _value(START)
            timing = (_later("tclk", f"{first} + {half_r}", f"{first} + mid + {half_c}")
                      + _later("last", f"tclk + {half_r}", f"tclk - mid + {half_c}")
                      + [f"let stop = last + {settle}", "let from = 0"])
        else:
            # Evaluate with the input 0: CLK = 1 from t = 0, DYN on its precharged branch
            # (.nodeset v(y)=0; a wrong branch would fail every offset and be reported).
            # CLK falls with 50% at tclk, the input rises with 50% at tclk + off.
            first = _value(START)
            timing = (_later("tclk", f"{first} + {half_r}", f"{first} + {half_c} - mid")
                      + _later("last", f"tclk + {half_r}", f"tclk + mid + {half_c}")
                      + [f"let stop = last + {settle}", "let from = 0"])
        params = {"ramp_c": ramp_c, "ramp_r": ramp_r, "t_clk": START + window, "off": 0.0}
        points.append(Point(key, params, 0.0, step, [],
                            Bisection(-window, window, timing, GLITCH_FRACTION * setup.vdd)))
    if kind == "setup":
        sources = [
            f"V{node} {node} 0 pwl(0 {{vdd}} {{t_clk-off-ramp_c/2}} {{vdd}} {{t_clk-off+ramp_c/2}} 0)",
            "Vclk clk 0 pwl(0 0 {t_clk-ramp_r/2} 0 {t_clk+ramp_r/2} {vdd})",
        ]
    elif kind == "hold":
        sources = [
            f"V{node} {node} 0 pwl(0 0 {{t_clk+off-ramp_c/2}} 0 {{t_clk+off+ramp_c/2}} {{vdd}})",
            "Vclk clk 0 pwl(0 {vdd} {t_clk-ramp_r/2} {vdd} {t_clk+ramp_r/2} 0)",
        ]
    else:
        raise ValueError(f"unknown check kind {kind!r}")
    sources += [_dc(f"V{other}", other, "{vdd}"), f"Cload y 0 {_value(load)}"]
    return Job(f"{kind}_{node}_row{row}", "\n".join(sources), points)


# ------------------------------------------------------------------------ running

def run_job(setup: Setup, job: Job, run_root: Path, looped: bool = True) -> dict[str, float]:
    results = ngspice.run(deck_text(setup, job, looped), Path(run_root) / job.name, job.name)
    return results


def all_jobs(setup: Setup) -> list[Job]:
    """Every job of a cell, the longest first (the timing checks), so the pool stays busy."""
    jobs: list[Job] = []
    for kind in ("setup", "hold"):
        for pin in DATA_PINS:
            for row in range(len(setup.check_slews)):
                jobs.append(check_job(setup, pin, kind, row))
    for row in range(len(setup.slews)):
        jobs.append(clock_arc_job(setup, row))
        for pin in DATA_PINS:
            jobs.append(data_arc_job(setup, pin, row))
    for pin in ("A", "B", "CLK"):
        jobs.append(pulse_job(setup, pin, [setup.slews[0]], f"cap_{pin.lower()}"))
    jobs.append(pulse_job(setup, "CLK", setup.slews, "clk_power"))
    jobs.append(leakage_job(setup))
    return jobs


def run_all(runs: list[tuple[Setup, Path]], jobs: int) -> list[dict[str, dict[str, float]]]:
    """Run every job of every (setup, run folder) in one pool of at most `jobs` ngspice
    processes (one pool for all corners, so no core idles at the end of a corner).
    Returns, per run, the results by job name."""
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, got {jobs}")
    work = [(number, setup, run_root, job) for number, (setup, run_root) in enumerate(runs)
            for job in all_jobs(setup)]
    # the timing checks of every corner first: they are the longest jobs
    work.sort(key=lambda item: not item[3].name.startswith(("setup", "hold")))
    results: list[dict[str, dict[str, float]]] = [{} for _ in runs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_job, setup, job, run_root): (number, job)
                   for number, setup, run_root, job in work}
        for future in concurrent.futures.as_completed(futures):
            number, job = futures[future]
            results[number][job.name] = future.result()
    return results


def _get(results: dict[str, float], name: str, job: str, run_root: Path) -> float:
    if name not in results:
        raise CharacterizationError(
            f"measurement {name} failed in job {job}: see {Path(run_root) / job / (job + '.out')}")
    return results[name]


# ------------------------------------------------------------------------ assembling

def _settled(setup: Setup, value: float, high: bool, what: str,
             fraction: float = SETTLED_FRACTION) -> None:
    limit = fraction * setup.vdd
    if (high and value < setup.vdd - limit) or (not high and value > limit):
        raise CharacterizationError(f"{what}: Y = {value:.4g} V has not settled to its rail")


def arc_tables(setup: Setup, results: dict, run_root: Path) -> dict[str, list[list[float]]]:
    """Delay, transition and energy tables (ns, pJ) keyed 'clk.cell_rise', 'a.rise_power' ..."""
    rows, columns = len(setup.slews), len(setup.loads)
    tables: dict[str, list[list[float]]] = {}

    def table(name: str) -> list[list[float]]:
        return tables.setdefault(name, [[0.0] * columns for _ in range(rows)])

    v2 = setup.vdd ** 2
    for row in range(rows):
        job = f"clk_y_row{row}"
        res = results[job]
        for column, load in enumerate(setup.loads):
            key = f"{row}_{column}"
            g = lambda name: _get(res, f"{name}_{key}", job, run_root)
            _settled(setup, g("yhigh"), True, f"{job} point {key} after CLK rise")
            _settled(setup, g("ylow"), False, f"{job} point {key} after CLK fall", END_FRACTION)
            table("clk.cell_rise")[row][column] = g("cr") * 1e9
            table("clk.rise_transition")[row][column] = g("tr") * 1e9
            table("clk.cell_fall")[row][column] = g("cf") * 1e9
            table("clk.fall_transition")[row][column] = g("tf") * 1e9
            # -integral of i(vdd) is the charge the supply delivers; energy in pJ.
            table("clk.rise_power")[row][column] = (-g("qr") * setup.vdd - load * 1e-12 * v2) * 1e12
            table("clk.fall_power")[row][column] = (-g("qf") * setup.vdd) * 1e12
        for pin in DATA_PINS:
            job = f"{pin.lower()}_y_row{row}"
            res = results[job]
            for column, load in enumerate(setup.loads):
                key = f"{row}_{column}"
                g = lambda name: _get(res, f"{name}_{key}", job, run_root)
                _settled(setup, g("ybefore"), False, f"{job} point {key} before the input edge")
                _settled(setup, g("yhigh"), True, f"{job} point {key} after the input edge", END_FRACTION)
                table(f"{pin.lower()}.cell_rise")[row][column] = g("cr") * 1e9
                table(f"{pin.lower()}.rise_transition")[row][column] = g("tr") * 1e9
                table(f"{pin.lower()}.rise_power")[row][column] = (-g("qr") * setup.vdd - load * 1e-12 * v2) * 1e12
    for name, values in tables.items():
        if name.endswith(("cell_rise", "cell_fall", "transition")):
            if min(min(row) for row in values) <= 0:
                raise CharacterizationError(f"{name}: a delay or transition is not positive: {values}")
    return tables


def check_tables(setup: Setup, results: dict, run_root: Path) -> dict[str, list[list[float]]]:
    """Setup/hold tables (ns), rows by constrained slew, columns by related slew."""
    tables = {}
    size = len(setup.check_slews)
    for kind in ("setup", "hold"):
        for pin in DATA_PINS:
            values = [[0.0] * size for _ in range(size)]
            for row in range(size):
                job = f"{kind}_{pin.lower()}_row{row}"
                res = results[job]
                for column in range(size):
                    key = f"{row}_{column}"
                    if _get(res, f"sawpass_{key}", job, run_root) != 1 or _get(res, f"sawfail_{key}", job, run_root) != 1:
                        raise CharacterizationError(
                            f"{job} point {key}: the bisection window did not bracket pass and fail")
                    values[row][column] = _get(res, f"bound_{key}", job, run_root) * 1e9
            tables[f"{kind}.{pin.lower()}"] = values
    return tables


def pin_capacitances(setup: Setup, results: dict, run_root: Path) -> dict[str, dict[str, float]]:
    """Per input pin: rise/fall capacitance (pF) per quiet state."""
    out = {}
    for pin in ("A", "B", "CLK"):
        job = f"cap_{pin.lower()}"
        res = results[job]
        rises, falls = [], []
        for state_number, _ in enumerate(quiet_states(pin)):
            key = f"{state_number}_0"
            if _get(res, f"ypeak_{key}", job, run_root) > GLITCH_FRACTION * setup.vdd:
                raise CharacterizationError(f"{job} state {key}: Y switched in a quiet state")
            rises.append(-_get(res, f"qin_r_{key}", job, run_root) / setup.vdd * 1e12)
            falls.append(_get(res, f"qin_f_{key}", job, run_root) / setup.vdd * 1e12)
        if min(rises + falls) <= 0:
            raise CharacterizationError(f"pin {pin}: a capacitance is not positive: {rises} {falls}")
        out[pin] = {"rise": rises, "fall": falls}
    return out


def clock_pin_power(setup: Setup, results: dict, run_root: Path) -> list[tuple[str, list[float], list[float]]]:
    """(when, rise energies, fall energies) of CLK toggling while Y stays 0, pJ per slew."""
    job = "clk_power"
    res = results[job]
    out = []
    for state_number, state in enumerate(quiet_states("CLK")):
        rises, falls = [], []
        for slew_number in range(len(setup.slews)):
            key = f"{state_number}_{slew_number}"
            if _get(res, f"ypeak_{key}", job, run_root) > GLITCH_FRACTION * setup.vdd:
                raise CharacterizationError(f"{job} {key}: Y switched in a quiet state")
            rises.append(-_get(res, f"qr_{key}", job, run_root) * setup.vdd * 1e12)
            falls.append(-_get(res, f"qf_{key}", job, run_root) * setup.vdd * 1e12)
        out.append((when_text(state), rises, falls))
    return out


def leakage(setup: Setup, results: dict, run_root: Path) -> list[tuple[str, float]]:
    """(when, pW) per input state."""
    res = results["leakage"]
    out = []
    for number, state in enumerate(LEAKAGE_STATES):
        y = _get(res, f"yop_{number}", "leakage", run_root)
        expect_high = bool(state["A"] and state["B"] and state["CLK"])
        _settled(setup, y, expect_high, f"leakage state {when_text(state)}")
        current = _get(res, f"ivdd_{number}", "leakage", run_root)
        out.append((when_text(state), -current * setup.vdd * 1e12))
    return out


# Y as a function: CLK&A&B is what the cell computes; OpenSTA must not treat Y as a clock
# (tests/test_40_liberty.py checks `sta::is_clock` on Y and that paths through A are timed).
Y_FUNCTION = "(CLK&A&B)"


def build_cell(setup: Setup, results: dict, run_root: Path, area: float | None) -> liberty.Cell:
    kit = setup.kit
    delay, power = kit.template(DELAY_TEMPLATE), kit.template(POWER_TEMPLATE)
    constraint, passive = kit.template(CONSTRAINT_TEMPLATE), kit.template(PASSIVE_POWER_TEMPLATE)
    if power.indices != delay.indices or passive.indices[0] != delay.indices[0]:
        raise CharacterizationError("the kit's power templates do not share the delay template's indices")
    if constraint.variables != ["constrained_pin_transition", "related_pin_transition"]:
        raise CharacterizationError(f"unexpected variables of {CONSTRAINT_TEMPLATE}: {constraint.variables}")
    arcs = arc_tables(setup, results, run_root)
    checks = check_tables(setup, results, run_root)
    caps = pin_capacitances(setup, results, run_root)

    def t(name: str) -> liberty.Table:
        return liberty.Table(DELAY_TEMPLATE, delay.indices, arcs[name])

    def p(name: str) -> liberty.Table:
        return liberty.Table(POWER_TEMPLATE, power.indices, arcs[name])

    max_slew, loads = max(setup.slews), setup.loads
    y = liberty.Pin("Y", "output", function=Y_FUNCTION, min_capacitance=loads[0], max_capacitance=max(loads))
    y.timings.append(liberty.Timing("CLK", "rising_edge", None, {
        "cell_rise": t("clk.cell_rise"), "rise_transition": t("clk.rise_transition")}))
    y.timings.append(liberty.Timing("CLK", "falling_edge", None, {
        "cell_fall": t("clk.cell_fall"), "fall_transition": t("clk.fall_transition")}))
    for pin in DATA_PINS:
        y.timings.append(liberty.Timing(pin, "combinational_rise", "positive_unate", {
            "cell_rise": t(f"{pin.lower()}.cell_rise"),
            "rise_transition": t(f"{pin.lower()}.rise_transition")}))
    y.powers.append(liberty.InternalPower("CLK", None, {
        "rise_power": p("clk.rise_power"), "fall_power": p("clk.fall_power")}))
    for pin in DATA_PINS:
        y.powers.append(liberty.InternalPower(pin, None, {"rise_power": p(f"{pin.lower()}.rise_power")}))

    def input_pin(name: str) -> liberty.Pin:
        rises, falls = caps[name]["rise"], caps[name]["fall"]
        rise, fall = sum(rises) / len(rises), sum(falls) / len(falls)
        return liberty.Pin(name, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                           fall_capacitance=fall, rise_capacitance_range=(min(rises), max(rises)),
                           fall_capacitance_range=(min(falls), max(falls)), max_transition=max_slew)

    pins = []
    for name in DATA_PINS:
        pin = input_pin(name)
        pin.timings.append(liberty.Timing("CLK", "non_seq_setup_rising", None, {
            "fall_constraint": liberty.Table(CONSTRAINT_TEMPLATE, constraint.indices, checks[f"setup.{name.lower()}"])}))
        pin.timings.append(liberty.Timing("CLK", "non_seq_hold_falling", None, {
            "rise_constraint": liberty.Table(CONSTRAINT_TEMPLATE, constraint.indices, checks[f"hold.{name.lower()}"])}))
        pins.append(pin)
    clock = input_pin("CLK")
    clock.clock = True
    for when, rises, falls in clock_pin_power(setup, results, run_root):
        clock.powers.append(liberty.InternalPower(None, when, {
            "rise_power": liberty.Table(PASSIVE_POWER_TEMPLATE, passive.indices, [rises]),
            "fall_power": liberty.Table(PASSIVE_POWER_TEMPLATE, passive.indices, [falls])}))
    pins.append(clock)
    pins.append(y)
    comment = f"characterized by elkeep.characterization.liberty_char from {setup.netlist_label}"
    return liberty.Cell(setup.cell, area, leakage(setup, results, run_root), pins, comment)


def library_name(corner: str) -> str:
    return f"elkeep_{tech.CORNERS[corner]['lib']}"


def build_library(setup: Setup, cells: list[liberty.Cell]) -> liberty.Library:
    kit = setup.kit
    name = library_name(setup.corner)
    attributes = [(key, value) for key, value in kit.attributes.items()]
    # nominal conditions are ours (equal to the kit's corner, checked in load_setup)
    process, voltage, temperature = kit.operating_conditions[1:]
    templates = [kit.template(n) for n in (DELAY_TEMPLATE, POWER_TEMPLATE, CONSTRAINT_TEMPLATE, PASSIVE_POWER_TEMPLATE)]
    comment = (f"Elkeep domino cells, corner {setup.corner}: {tech.CORNERS[setup.corner]['model']} "
               f"{voltage:g} V {temperature:g} C.\n"
               "Generated by `python -m elkeep.characterization.liberty_char`; do not edit.\n"
               "Units, thresholds and table indices are the kit's (sg13g2_stdcell "
               f"{tech.CORNERS[setup.corner]['lib']}).")
    return liberty.Library(name, attributes, list(kit.complex_attributes.items()),
                           (name, process, voltage, temperature), templates, cells, comment)


def characterize_corners(netlist: Path, cell: str, outs: dict[str, Path], jobs: int,
                         run_root: Path | None = None, gds: Path | None = None) -> dict[str, Path]:
    """Characterize `cell` from `netlist` at each corner of `outs` ({corner: Liberty path}),
    all corners' runs in one pool; run folders under run_root/<corner> (default build/char)."""
    if cell != "ek_dand2_r4":
        raise ValueError(f"liberty_char knows the arcs of ek_dand2_r4 only, not {cell!r}")
    base = Path(run_root) if run_root else REPO / "build" / "char"
    setups = [(load_setup(netlist, cell, corner), base / corner) for corner in outs]
    area = outline_area(gds, cell) if gds else None
    written = {}
    for (setup, folder), results in zip(setups, run_all(setups, jobs)):
        cell_group = build_cell(setup, results, folder, area)
        written[setup.corner] = liberty.write(build_library(setup, [cell_group]), outs[setup.corner])
    return written


def characterize(netlist: Path, cell: str, corner: str, out: Path, jobs: int,
                 run_root: Path | None = None, gds: Path | None = None) -> Path:
    """Characterize `cell` from `netlist` at one corner; write Liberty to `out`; return it."""
    return characterize_corners(netlist, cell, {corner: out}, jobs, run_root, gds)[corner]


# ------------------------------------------------------------------------ regeneration check

ARC_TABLES = [("Y", "CLK", "rising_edge", "cell_rise"), ("Y", "CLK", "rising_edge", "rise_transition"),
              ("Y", "CLK", "falling_edge", "cell_fall"), ("Y", "CLK", "falling_edge", "fall_transition"),
              ("Y", "A", "combinational_rise", "cell_rise"), ("Y", "A", "combinational_rise", "rise_transition"),
              ("Y", "B", "combinational_rise", "cell_rise"), ("Y", "B", "combinational_rise", "rise_transition")]


def table_value(lib: liberty.Group, cell: str, pin: str, related: str, timing_type: str,
                table: str, row: int, column: int) -> float:
    cell_group = lib.one("cell", cell)
    pin_group = cell_group.one("pin", pin)
    for timing in pin_group.find("timing"):
        if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == timing_type:
            rows = timing.one(table, DELAY_TEMPLATE).complex["values"][0]
            return liberty.numbers(rows[row])[column]
    raise CharacterizationError(f"{cell}/{pin}: no timing {related} {timing_type}")


def resimulate_point(netlist: Path, cell: str, corner: str, arc: tuple[str, str, str, str],
                     row: int, column: int, run_root: Path) -> float:
    """One table point simulated alone (its own deck, .param values, no alterparam): ns."""
    setup = load_setup(netlist, cell, corner)
    _, related, timing_type, table = arc
    if related == "CLK":
        job = clock_arc_job(setup, row)
        names = {"cell_rise": "cr", "rise_transition": "tr", "cell_fall": "cf", "fall_transition": "tf"}
    else:
        job = data_arc_job(setup, related, row)
        names = {"cell_rise": "cr", "rise_transition": "tr"}
    job.points = [job.points[column]]
    job.name = f"recheck_{job.name}_{column}"
    results = run_job(setup, job, run_root, looped=False)
    return _get(results, f"{names[table]}_{row}_{column}", job.name, run_root) * 1e9


def pick_point(seed: int, rows: int, columns: int) -> tuple[tuple[str, str, str, str], int, int]:
    chooser = random.Random(seed)
    arc = chooser.choice(ARC_TABLES)
    return arc, chooser.randrange(rows), chooser.randrange(columns)


TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")


def compare(reference: Path, candidate: Path, relative: float = 0.01, time_floor_ns: float = 0.0005,
            other_floor: float = 1e-9) -> list[str]:
    """Figures of `candidate` that differ from `reference` beyond tolerance (empty: equal).

    Times (delays, transitions, constraints, in ns) within `relative` or `time_floor_ns`,
    whichever is larger; every other figure within `relative` (or `other_floor`, for zeros).
    """
    ref = liberty.figures(liberty.read(reference))
    new = liberty.figures(liberty.read(candidate))
    problems = [f"missing in {candidate}: {key}" for key in ref if key not in new]
    problems += [f"not in {reference}: {key}" for key in new if key not in ref]
    for key in ref.keys() & new.keys():
        a, b = ref[key], new[key]
        is_time = "/timing(" in key and any(f"/{t}(" in key for t in TIME_TABLES) and "/values[" in key
        floor = time_floor_ns if is_time else other_floor
        if abs(a - b) > max(relative * abs(a), floor):
            problems.append(f"{key}: committed {a:g}, regenerated {b:g}")
    return sorted(problems)


# ------------------------------------------------------------------------ CLI

def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.liberty_char",
                                     description="Characterize a domino cell into a Liberty file.")
    parser.add_argument("--netlist", type=Path, help="extracted .pex.spice or a .cdl schematic "
                        "(default: the sign-off netlist, the layout built and extracted)")
    parser.add_argument("--cell", default="ek_dand2_r4")
    parser.add_argument("--corner", required=True, action="append", choices=sorted(tech.CORNERS),
                        help="repeat for several corners (one pool of processes for all)")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice processes")
    parser.add_argument("--out", type=Path, required=True,
                        help="Liberty file; with several corners a folder for elkeep_<corner>.lib")
    parser.add_argument("--gds", type=Path, help="GDS for the cell area (prBoundary)")
    parser.add_argument("--run-dir", type=Path, help="run folders (default build/char, one per corner)")
    args = parser.parse_args(argv)
    corners = list(dict.fromkeys(args.corner))
    if len(corners) == 1 and args.out.suffix == ".lib":
        outs = {corners[0]: args.out}
    elif args.out.suffix == ".lib":
        parser.error("--out must be a folder when several corners are given")
    else:
        outs = {corner: args.out / f"{library_name(corner)}.lib" for corner in corners}
    gds = args.gds
    netlist = args.netlist
    if netlist is None:
        found_gds, netlist = pex.build_and_extract(args.cell, REPO / "build" / "gds", REPO / "build" / "pex")
        gds = gds or found_gds
        print(f"netlist: {netlist} (extracted)")
    start = time.monotonic()
    written = characterize_corners(netlist, args.cell, outs, args.jobs, args.run_dir, gds)
    print(f"wrote {', '.join(map(str, written.values()))} in {time.monotonic() - start:.1f} s "
          f"with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
