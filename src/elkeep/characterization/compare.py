"""Cell report: our footed domino AND2 next to the kit's static AND2 at the same slew and load.

    python -m elkeep.characterization.compare report --out reports/ek_dand2_r4.md

Ours is the netlist Magic extracts from the GDS (parasitic C, elkeep.signoff.pex); the
kit's cell is the kit's own SPICE netlist, which is pre-layout (the kit ships no
extracted netlist). Both run on the kit's models, one ngspice thread per run, one run
after the other.

Conditions, read from the kit's Liberty of each corner (nothing retyped): the input slew
and the output load are the middle entries of the kit's 7x7 delay template indices;
delays at the kit's input/output thresholds (50%), transitions between its slew
thresholds (20-80%), input ramps of full swing slew / (80% - 20%).

The measurement functions (`arc`, `average_power`) take any cell, any stimulus and any
slew and load: they are the shared bench, also of keeper.evaluation_time/average_power.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from elkeep.files import write_text_atomic
from elkeep import tech
from elkeep.characterization import ngspice
from elkeep.signoff.pex import subckt_pins
from elkeep.views import liberty
from elkeep.views.lef import outline_area

REPO = Path(__file__).resolve().parents[3]
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"      # the kit template whose indices set slew and load

OUR_CELL = "ek_dand2_r4"
KIT_CELL = "sg13g2_and2_1"
CLOCK_PERIOD = 2e-9                          # 500 MHz
TIME_STEP_MAX = 2e-12                        # KIT-NOTES: tmax = min(slew/50, 2 ps)
STEPS_PER_SLEW = 50
FIRST_EDGE = 0.1e-9                          # t = 0 is the DC operating point
SETTLE = 1.5e-9                              # after an edge's ramp, before the next edge
DATA_AFTER_CLOCK = 0.3e-9                    # CLK ramp done -> data edge starts (ours, A->Y)
WARMUP_CYCLES = 1                            # power: cycles skipped, then averaged over
POWER_CYCLES = 4
REGENERATION_TOLERANCE = 0.01                # committed report vs regenerated: 1%


class CompareError(RuntimeError):
    """A measurement failed (no crossing) or an input is not what the report needs."""


# ------------------------------------------------------------------ conditions

@dataclass(frozen=True)
class Conditions:
    """Slew (ns), load (pF) and thresholds (fractions of VDD) of one corner's kit Liberty."""
    corner: str
    slew_ns: float
    load_pf: float
    delay_threshold: float       # input and output, rise and fall (the kit's are all 50%)
    slew_lower: float
    slew_upper: float
    slew_index: int
    load_index: int

    @property
    def vdd(self) -> float:
        return tech.CORNERS[self.corner]["vdd"]

    @property
    def ramp(self) -> float:
        """Full-swing time (s) of the linear input ramp with this 20-80% slew."""
        return self.slew_ns * 1e-9 / (self.slew_upper - self.slew_lower)

    @property
    def load(self) -> float:
        return self.load_pf * 1e-12

    @property
    def time_step(self) -> float:
        return min(self.slew_ns * 1e-9 / STEPS_PER_SLEW, TIME_STEP_MAX)


def kit_conditions(corner: str, slew_index: int | None = None,
                   load_index: int | None = None) -> Conditions:
    """The kit Liberty's thresholds and a point of its delay index (middle by default)."""
    header = liberty.kit_header(tech.kit_liberty(corner))
    slews, loads = header.template(DELAY_TEMPLATE).indices[:2]
    slew_index = len(slews) // 2 if slew_index is None else slew_index
    load_index = len(loads) // 2 if load_index is None else load_index
    thresholds = {header.pct(f"{kind}_threshold_pct_{edge}")
                  for kind in ("input", "output") for edge in ("rise", "fall")}
    if len(thresholds) != 1:
        raise CompareError(f"kit Liberty thresholds differ by pin and edge: {sorted(thresholds)}")
    lower = {header.pct(f"slew_lower_threshold_pct_{edge}") for edge in ("rise", "fall")}
    upper = {header.pct(f"slew_upper_threshold_pct_{edge}") for edge in ("rise", "fall")}
    if len(lower) != 1 or len(upper) != 1:
        raise CompareError("kit Liberty slew thresholds differ between rise and fall")
    return Conditions(corner, slews[slew_index], loads[load_index], thresholds.pop() / 100,
                      lower.pop() / 100, upper.pop() / 100, slew_index, load_index)


# ------------------------------------------------------------------ netlists

def subckt_text(text: str, cell: str) -> str:
    """The `.subckt cell ... .ends` block of a SPICE text (continuations kept)."""
    out: list[str] = []
    for line in text.splitlines():
        words = line.split()
        if not out and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            out.append(line)
        elif out:
            out.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(out) + "\n"
    raise CompareError(f"no complete .subckt {cell} in the netlist")


def kit_netlist(cell: str = KIT_CELL) -> str:
    """The kit's (pre-layout) SPICE netlist of one standard cell."""
    return subckt_text(tech.kit_path(KIT_SPICE).read_text(), cell)


def extracted_netlist(cell: str, run_dir: Path) -> Path:
    """Build the cell's GDS into build/gds and extract it (Magic, C) into run_dir/pex."""
    from elkeep.signoff import pex
    return pex.build_and_extract(cell, REPO / "build" / "gds", Path(run_dir) / "pex")[1]


# ------------------------------------------------------------------ area

def kit_lef_area(cell: str = KIT_CELL) -> float:
    """um2 from SIZE of the kit LEF macro."""
    from elkeep.views.lef import read_lef_macros
    macro = read_lef_macros(tech.kit_path(tech.KIT_LEF).read_text()).get(cell)
    if macro is None or macro.size is None:
        raise CompareError(f"the kit LEF has no SIZE for {cell}")
    return macro.size[0] * macro.size[1]


# ------------------------------------------------------------------ bench

# An input: its level at t = 0 (0 or 1) and the start times of its edges, each
# toggling the level; every edge is a linear ramp of the corner's input ramp time.
Stimulus = dict[str, tuple[int, list[float]]]


def _pwl(initial: int, edges: list[float], vdd: float, ramp: float) -> str:
    if not edges:
        return f"{initial * vdd}"
    level = initial
    points = [(0.0, level)]
    for start in sorted(edges):
        points += [(start, level), (start + ramp, 1 - level)]
        level = 1 - level
    return "pwl(" + " ".join(f"{t:.6g} {lvl * vdd:.6g}" for t, lvl in points) + ")"


def _deck(text: str, cell: str, output: str, stimulus: Stimulus, cond: Conditions,
          stop: float, control: list[str], netlist_name: str) -> str:
    pins = subckt_pins(text, cell)
    inputs = [pin for pin in pins if pin not in (output, "VDD", "VSS")]
    missing = sorted(set(inputs) ^ set(stimulus))
    if "VDD" not in pins or "VSS" not in pins or output not in pins or missing:
        raise CompareError(f".subckt {cell} pins {pins}: output {output}, stimulus for "
                           f"{sorted(stimulus)} (unmatched: {missing})")
    nets = ["0" if pin == "VSS" else pin for pin in pins]
    deck = (f"* {cell} at {cond.corner}\n" + ngspice.corner_header(cond.corner) +
            f".include {netlist_name}\nx1 {' '.join(nets)} {cell}\n"
            f"vdd VDD 0 {cond.vdd}\ncload {output} 0 {cond.load:.6g}\n")
    for pin in inputs:
        initial, edges = stimulus[pin]
        deck += f"v{pin} {pin} 0 {_pwl(initial, edges, cond.vdd, cond.ramp)}\n"
    return deck + (f".control\ntran 1p {stop:.6g} 0 {cond.time_step:.6g}\n" +
                   "\n".join(control) + "\n.endc\n.end\n")


def _run(text: str, run_dir: Path, name: str, deck: str) -> dict[str, float]:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}.spice").write_text(text)
    return ngspice.run(deck, run_dir, name)


@dataclass(frozen=True)
class Arc:
    delay: float          # s, input threshold -> output threshold
    transition: float     # s, output between the slew thresholds


def arc(text: str, cell: str, output: str, stimulus: Stimulus, cond: Conditions,
        trigger: tuple[str, str, float], target: str, run_dir: Path, name: str) -> Arc:
    """Delay and output transition of one edge: trigger = (pin, 'rise'|'fall', edge start
    time); target = 'rise'|'fall' of the output, its first such edge after the trigger."""
    pin, edge, start = trigger
    if edge not in ("rise", "fall") or target not in ("rise", "fall"):
        raise ValueError(f"edges are 'rise' or 'fall', got {edge!r}, {target!r}")
    vdd = cond.vdd
    first, second = (cond.slew_lower, cond.slew_upper) if target == "rise" else (cond.slew_upper, cond.slew_lower)
    td = f"td={start:.6g}"
    control = [
        f"meas tran delay trig v({pin}) val={cond.delay_threshold * vdd:.6g} {td} {edge}=1 "
        f"targ v({output}) val={cond.delay_threshold * vdd:.6g} {td} {target}=1",
        f"meas tran transition trig v({output}) val={first * vdd:.6g} {td} {target}=1 "
        f"targ v({output}) val={second * vdd:.6g} {td} {target}=1",
    ]
    stop = start + cond.ramp + SETTLE
    netlist = f"{name}.spice"
    results = _run(text, run_dir, name, _deck(text, cell, output, stimulus, cond, stop, control, netlist))
    if "delay" not in results or "transition" not in results:
        raise CompareError(f"{cell} {pin} {edge} -> {output} {target}: no crossing; see {Path(run_dir) / name}.out")
    return Arc(results["delay"], results["transition"])


@dataclass(frozen=True)
class Power:
    supply: float         # W, average VDD * I(VDD) of the cell
    inputs: float         # W, VDD * average charge the input drivers push into the pins
    swing: float          # output max - min over the last cycle, fraction of VDD


def average_power(text: str, cell: str, output: str, stimulus: Stimulus, cond: Conditions,
                  run_dir: Path, name: str) -> Power:
    """Average power over POWER_CYCLES clock periods after WARMUP_CYCLES.

    Input drive: a driver's pull-up takes from its supply the charge it pushes into a pin,
    so per input VDD * avg(max(current into the pin, 0)); charge flowing back is not
    credited (an ideal ramp source alone would show the pin capacitance as lossless).
    """
    start = WARMUP_CYCLES * CLOCK_PERIOD
    stop = (WARMUP_CYCLES + POWER_CYCLES) * CLOCK_PERIOD
    inputs = [pin for pin in subckt_pins(text, cell) if pin not in (output, "VDD", "VSS")]
    control = [f"meas tran i_supply avg i(vdd) from={start:.6g} to={stop:.6g}",
               f"meas tran out_min min v({output}) from={stop - CLOCK_PERIOD:.6g} to={stop:.6g}",
               f"meas tran out_max max v({output}) from={stop - CLOCK_PERIOD:.6g} to={stop:.6g}"]
    for pin in inputs:
        current = f"i(v{pin})"
        control += [f"let push_{pin.lower()} = (abs({current}) - {current}) / 2",
                    f"meas tran push_{pin.lower()} avg push_{pin.lower()} from={start:.6g} to={stop:.6g}"]
    netlist = f"{name}.spice"
    results = _run(text, run_dir, name, _deck(text, cell, output, stimulus, cond, stop, control, netlist))
    keys = ["i_supply", "out_min", "out_max"] + [f"push_{pin.lower()}" for pin in inputs]
    if any(key not in results for key in keys):
        raise CompareError(f"{cell} power {name}: missing {[k for k in keys if k not in results]}; "
                           f"see {Path(run_dir) / name}.out")
    vdd = cond.vdd
    return Power(-results["i_supply"] * vdd, vdd * sum(results[f"push_{pin.lower()}"] for pin in inputs),
                 (results["out_max"] - results["out_min"]) / vdd)


def clocked(first_level: int, cycles: int, period: float = CLOCK_PERIOD) -> tuple[int, list[float]]:
    """A 50% duty square wave of `period`, starting at first_level, edges every half period."""
    return first_level, [half * period / 2 for half in range(1, 2 * cycles)]


# ------------------------------------------------------------------ the two cells

def domino_figures(text: str, cond: Conditions, run_dir: Path, cell: str = OUR_CELL,
                   with_power: bool = True) -> dict[str, float]:
    """Ours: evaluation CLK->Y rise (A=B=1) and precharge CLK->Y fall in one run; data A->Y
    rise (B=1, CLK risen with A=0, then A rises); power, Y toggling every cycle (A=B=1,
    CLK 50% duty, low = precharge first) and Y held at 0 (A=0, B=1, CLK running)."""
    tag = f"{cell}_{cond.corner}_{cond.slew_index}_{cond.load_index}"
    clk_fall = FIRST_EDGE + cond.ramp + SETTLE
    both = {"A": (1, []), "B": (1, []), "CLK": (0, [FIRST_EDGE, clk_fall])}
    evaluate = arc(text, cell, "Y", both, cond, ("CLK", "rise", FIRST_EDGE), "rise", run_dir, f"{tag}_eval")
    precharge = arc(text, cell, "Y", both, cond, ("CLK", "fall", clk_fall), "fall", run_dir, f"{tag}_pre")
    a_edge = FIRST_EDGE + cond.ramp + DATA_AFTER_CLOCK
    data = {"A": (0, [a_edge]), "B": (1, []), "CLK": (0, [FIRST_EDGE])}
    data_arc = arc(text, cell, "Y", data, cond, ("A", "rise", a_edge), "rise", run_dir, f"{tag}_data")
    delays = {"eval_rise": evaluate.delay, "data_rise": data_arc.delay, "fall": precharge.delay,
              "rise_transition": evaluate.transition, "fall_transition": precharge.transition}
    if not with_power:
        return delays
    cycles = WARMUP_CYCLES + POWER_CYCLES
    clock = clocked(0, cycles)
    toggling = average_power(text, cell, "Y", {"A": (1, []), "B": (1, []), "CLK": clock},
                             cond, run_dir, f"{tag}_power_toggle")
    held = average_power(text, cell, "Y", {"A": (0, []), "B": (1, []), "CLK": clock},
                         cond, run_dir, f"{tag}_power_held")
    return {**delays, "power_toggle": toggling.supply, "input_power_toggle": toggling.inputs,
            "swing_toggle": toggling.swing,
            "power_held": held.supply, "input_power_held": held.inputs}


def static_figures(text: str, cond: Conditions, run_dir: Path, cell: str = KIT_CELL,
                   with_power: bool = True) -> dict[str, float]:
    """The kit AND2: A->X rise and fall (B=1) in one run; power, X toggling every cycle
    (B=1, A a 500 MHz 50% square wave) and X held at 0 (A=0, B=1, nothing switching)."""
    tag = f"{cell}_{cond.corner}_{cond.slew_index}_{cond.load_index}"
    a_fall = FIRST_EDGE + cond.ramp + SETTLE
    stimulus = {"A": (0, [FIRST_EDGE, a_fall]), "B": (1, [])}
    rise = arc(text, cell, "X", stimulus, cond, ("A", "rise", FIRST_EDGE), "rise", run_dir, f"{tag}_rise")
    fall = arc(text, cell, "X", stimulus, cond, ("A", "fall", a_fall), "fall", run_dir, f"{tag}_fall")
    delays = {"data_rise": rise.delay, "fall": fall.delay,
              "rise_transition": rise.transition, "fall_transition": fall.transition}
    if not with_power:
        return delays
    cycles = WARMUP_CYCLES + POWER_CYCLES
    toggling = average_power(text, cell, "X", {"A": clocked(0, cycles), "B": (1, [])},
                             cond, run_dir, f"{tag}_power_toggle")
    held = average_power(text, cell, "X", {"A": (0, []), "B": (1, [])}, cond, run_dir, f"{tag}_power_held")
    return {**delays, "power_toggle": toggling.supply, "input_power_toggle": toggling.inputs,
            "swing_toggle": toggling.swing,
            "power_held": held.supply, "input_power_held": held.inputs}


def _liberty_delay(lib: liberty.Group, cell: str, output: str, related: str,
                   timing_types: tuple[str, ...], kind: str, cond: Conditions) -> float | None:
    from elkeep.views.verilog import table_value
    for cell_group in lib.find("cell", cell):
        for pin in cell_group.find("pin", output):
            for timing in pin.find("timing"):
                if (str(timing.attributes.get("related_pin")) == related and
                        str(timing.attributes.get("timing_type", "combinational")) in timing_types):
                    tables = timing.find(kind)
                    if tables:
                        return table_value(lib, tables[0], cond.slew_ns, cond.load_pf) * 1e-9
    return None


def liberty_figures(cond: Conditions) -> tuple[dict[str, float], dict[str, float]]:
    """(ours, kit's) delays read from the Liberty tables at the report's slew and load.
    Ours only if lib/elkeep_<corner>.lib exists (another step writes it)."""
    kit_lib = liberty.parse(liberty.excerpt(tech.kit_liberty(cond.corner).read_text(), KIT_CELL))
    kit = {}
    for key, kind in (("lib_data_rise", "cell_rise"), ("lib_fall", "cell_fall")):
        value = _liberty_delay(kit_lib, KIT_CELL, "X", "A", ("combinational",), kind, cond)
        if value is None:
            raise CompareError(f"kit Liberty has no A->X {kind} for {KIT_CELL}")
        kit[key] = value
    ours: dict[str, float] = {}
    ours_path = REPO / "lib" / f"elkeep_{tech.CORNERS[cond.corner]['lib']}.lib"
    if ours_path.is_file():
        lib = liberty.read(ours_path)
        for key, related, types, kind in (
                ("lib_eval_rise", "CLK", ("rising_edge",), "cell_rise"),
                ("lib_data_rise", "A", ("combinational_rise", "combinational"), "cell_rise"),
                ("lib_fall", "CLK", ("falling_edge",), "cell_fall")):
            value = _liberty_delay(lib, OUR_CELL, "Y", related, types, kind, cond)
            if value is not None:
                ours[key] = value
    return ours, kit


# ------------------------------------------------------------------ report

@dataclass(frozen=True)
class Row:
    key: str
    label: str
    unit: str
    scale: float


ROWS = (
    Row("area", "area (um2)", "um2", 1.0),
    Row("devices", "transistors", "", 1.0),
    Row("eval_rise", "evaluation CLK->Y rise (ps)", "ps", 1e12),
    Row("data_rise", "data rise: A->Y (ours), A->X (kit) (ps)", "ps", 1e12),
    Row("fall", "fall: CLK->Y precharge (ours), A->X (kit) (ps)", "ps", 1e12),
    Row("rise_transition", "output rise transition 20-80% (ps)", "ps", 1e12),
    Row("fall_transition", "output fall transition 20-80% (ps)", "ps", 1e12),
    Row("power_toggle", "supply power, output toggling every cycle (uW)", "uW", 1e6),
    Row("input_power_toggle", "input drive power, same pattern (uW)", "uW", 1e6),
    Row("swing_toggle", "output swing in the last cycle, same pattern (% VDD)", "%", 100.0),
    Row("power_held", "supply power, output held at 0 (uW)", "uW", 1e6),
    Row("input_power_held", "input drive power, output held at 0 (uW)", "uW", 1e6),
    Row("lib_eval_rise", "Liberty: CLK->Y rise (ps)", "ps", 1e12),
    Row("lib_data_rise", "Liberty: A->Y / A->X rise (ps)", "ps", 1e12),
    Row("lib_fall", "Liberty: CLK->Y / A->X fall (ps)", "ps", 1e12),
)
MISSING = "-"
# Extra delay points at typ along the kit index diagonal, up to the middle (beyond it
# the fall at 0.1-0.3 pF outlasts SETTLE, and the middle already is the main table).
DIAGONAL = (0, 1, 2)


@dataclass
class Figures:
    values: dict[tuple[str, str, str], float]      # (row key, cell, corner): SI value
    conditions: dict[str, Conditions]
    diagonal: list[tuple[Conditions, dict[str, float], dict[str, float]]]

    def get(self, key: str, cell: str, corner: str) -> float:
        return self.values[(key, cell, corner)]


def device_count(text: str) -> int:
    from elkeep.signoff.pex import joined_lines
    return sum(1 for line in joined_lines(text)
               if line[0] in "Xx" and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line))


def figures(corners: tuple[str, ...], run_dir: Path, diagonal: tuple[int, ...] = DIAGONAL) -> Figures:
    """Everything the report prints, simulated now (one ngspice run at a time)."""
    run_dir = Path(run_dir)
    ours_netlist = extracted_netlist(OUR_CELL, run_dir)
    ours_text = ours_netlist.read_text()
    kit_text = kit_netlist(KIT_CELL)
    fixed = {OUR_CELL: {"area": outline_area(REPO / "build" / "gds" / f"{OUR_CELL}.gds", OUR_CELL),
                        "devices": device_count(ours_text)},
             KIT_CELL: {"area": kit_lef_area(KIT_CELL), "devices": device_count(kit_text)}}
    result = Figures({}, {}, [])
    for corner in corners:
        cond = kit_conditions(corner)
        result.conditions[corner] = cond
        ours = domino_figures(ours_text, cond, run_dir / corner)
        kit = static_figures(kit_text, cond, run_dir / corner)
        lib_ours, lib_kit = liberty_figures(cond)
        for cell, values in ((OUR_CELL, {**ours, **lib_ours, **fixed[OUR_CELL]}),
                             (KIT_CELL, {**kit, **lib_kit, **fixed[KIT_CELL]})):
            for key, value in values.items():
                result.values[(key, cell, corner)] = float(value)
    for index in diagonal:
        cond = kit_conditions(corners[0], index, index)
        result.diagonal.append((cond, domino_figures(ours_text, cond, run_dir / "diagonal", with_power=False),
                                static_figures(kit_text, cond, run_dir / "diagonal", with_power=False)))
    return result


def _fmt(value: float | None, row: Row) -> str:
    if value is None:
        return MISSING
    scaled = value * row.scale
    if row.unit == "um2":
        return f"{scaled:.2f}"
    if row.unit == "":
        return f"{scaled:.0f}"
    return f"{scaled:.4g}" if abs(scaled) < 100 else f"{scaled:.1f}"


def _times(ratio: float) -> str:
    return f"{ratio:.2f}x"


def report_text(fig: Figures) -> str:
    corners = tuple(fig.conditions)
    columns = [(cell, corner) for corner in corners for cell in (OUR_CELL, KIT_CELL)]
    first = fig.conditions[corners[0]]
    corner_text = ", ".join(f"{c} ({tech.CORNERS[c]['model']}, {tech.CORNERS[c]['vdd']:.2f} V, "
                            f"{tech.CORNERS[c]['temp']:.0f} C)" for c in corners)
    out = [f"# {OUR_CELL} next to the kit's {KIT_CELL}", "",
           "Generated by `python -m elkeep.characterization.compare report --out "
           f"reports/{OUR_CELL}.md`. Do not edit.", "",
           f"- Netlists: ours is extracted from the GDS (Magic, parasitic C); the kit's "
           f"{KIT_CELL} is the kit's own SPICE netlist, **pre-layout** (the kit ships no "
           "extracted netlist), so it lacks the wiring capacitance ours carries. Our bench "
           "reproduces the kit's Liberty on it (Liberty rows).",
           f"- Corners: {corner_text}. Both cells on the kit's models.",
           f"- Input slew {first.slew_ns * 1e3:.1f} ps (20-80%, linear ramp of "
           f"{first.ramp * 1e12:.1f} ps full swing), output load {first.load_pf * 1e3:.1f} fF: "
           f"entries [{first.slew_index}] and [{first.load_index}] (the middle) of the kit "
           f"Liberty's {DELAY_TEMPLATE} slew and load indices. Delays at "
           f"{first.delay_threshold:.0%} VDD, transitions {first.slew_lower:.0%}-"
           f"{first.slew_upper:.0%}, as the kit's Liberty.",
           "- Arcs. Ours (Y = CLK & A & B): evaluation, CLK rises with A = B = 1; data, A rises "
           "with B = 1 after CLK has risen; precharge, CLK falls with A = B = 1. "
           "The kit's (X = A & B): A rises and falls with B = 1.",
           f"- Power at 500 MHz ({CLOCK_PERIOD * 1e9:.0f} ns period), averaged over "
           f"{POWER_CYCLES} cycles after {WARMUP_CYCLES}. Output toggling every cycle: ours "
           "A = B = 1 with CLK at 50% duty (Y evaluates each cycle and precharges); the kit's "
           "B = 1 and A a 500 MHz 50% square wave (X rises and falls once a cycle). Output held "
           "at 0: ours A = 0, B = 1 with CLK running; the kit's A = 0, B = 1 (nothing switches). "
           "Supply power: VDD * I(VDD) of the cell, load charging included. Input drive power: "
           "VDD times the charge the input sources push into the pins (a driver's pull-up "
           "takes it from its supply); for ours mostly the clock.",
           f"- Liberty rows: the kit's Liberty and ours (`lib/elkeep_*.lib`, if present) "
           f"read at the same slew and load; {MISSING} where there is no such arc or file.", "",
           "| figure | " + " | ".join(f"{cell} {corner}" for cell, corner in columns) + " |",
           "|---|" + "---|" * len(columns)]
    for row in ROWS:
        texts = [_fmt(fig.values.get((row.key, cell, corner)), row) for cell, corner in columns]
        if any(text != MISSING for text in texts):
            out.append(f"| {row.label} | " + " | ".join(texts) + " |")
    if fig.diagonal:
        corner = fig.diagonal[0][0].corner
        out += ["", f"Delays at lighter points of the kit index diagonal ({corner}, ps):", "",
                "| slew / load | ours CLK->Y rise | ours A->Y rise | kit A->X rise "
                "| ours CLK->Y fall | kit A->X fall |", "|---|---|---|---|---|---|"]
        for cond, ours, kit in fig.diagonal:
            numbers = [ours["eval_rise"], ours["data_rise"], kit["data_rise"], ours["fall"], kit["fall"]]
            out.append(f"| {cond.slew_ns * 1e3:.1f} ps / {cond.load_pf * 1e3:.1f} fF | " +
                       " | ".join(f"{value * 1e12:.1f}" for value in numbers) + " |")
    out += ["", "## What the numbers show", ""]
    for corner in corners:
        ours = {key: fig.values[(key, cell, c)] for (key, cell, c) in fig.values if cell == OUR_CELL and c == corner}
        kit = {key: fig.values[(key, cell, c)] for (key, cell, c) in fig.values if cell == KIT_CELL and c == corner}
        total = lambda f, pattern: f[f"power_{pattern}"] + f[f"input_power_{pattern}"]  # noqa: E731
        sentence = (
            f"- {corner}: ours takes {_times(ours['area'] / kit['area'])} the kit's area. "
            f"Evaluation (CLK->Y) is {_times(ours['eval_rise'] / kit['data_rise'])} and the data "
            f"arc (A->Y) {_times(ours['data_rise'] / kit['data_rise'])} the kit's A->X rise. "
            f"With the output toggling every cycle ours draws {total(ours, 'toggle') * 1e6:.1f} uW "
            f"(supply and inputs) against {total(kit, 'toggle') * 1e6:.1f} uW; with the output "
            f"held at 0 the clock alone costs ours {total(ours, 'held') * 1e6:.2f} uW, where the "
            f"kit's cell draws only leakage ({total(kit, 'held') * 1e6:.2g} uW).")
        if ours["swing_toggle"] < 0.9:
            sentence += (f" Y swings only {ours['swing_toggle']:.0%} of VDD in the last cycle: at "
                         "this slew and load it does not reach both rails within a 1 ns phase, "
                         "so ours is not a full-swing 500 MHz gate here and its power figure "
                         "is not a full-swing one.")
        out.append(sentence)
    if fig.diagonal:
        ratios = [ours["eval_rise"] / kit["data_rise"] for _, ours, kit in fig.diagonal]
        out.append(f"- Along the lighter diagonal points the evaluation takes {min(ratios):.2f}x to "
                   f"{max(ratios):.2f}x the kit's A->X rise.")
    pairs = [(fig.get("eval_rise", OUR_CELL, c), fig.get("data_rise", KIT_CELL, c)) for c in corners]
    pairs += [(ours["eval_rise"], kit["data_rise"]) for _, ours, kit in fig.diagonal]
    if all(ours < kit for ours, kit in pairs):
        verdict = "Here it gets that speed at every point measured."
    elif all(ours > kit for ours, kit in pairs):
        verdict = ("At this sizing it pays both and does not get the speed: the kit's static "
                   "AND2 is faster at every point measured. Whether resizing the evaluation "
                   "stack and the output inverter recovers it is not measured here.")
    else:
        verdict = "It is faster at some of the points measured and slower at others."
    out += ["", "A domino gate pays area and clock power (in every cycle, whether the output "
            "switches or not) to get a fast rising-only evaluation through one high-skew "
            "inverter, with the falling edge moved into precharge. " + verdict]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ regeneration check

def report_figures(text: str) -> dict[tuple[str, str, str], float]:
    """Every number of a report's tables: {(table's first header, row label, column): value}."""
    out: dict[tuple[str, str, str], float] = {}
    header: list[str] | None = None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        words = [word.strip() for word in line.strip().strip("|").split("|")]
        if header is None:
            header = words
            continue
        if set(line) <= set("|-"):
            continue
        for column, word in zip(header[1:], words[1:]):
            if word == MISSING:
                continue
            try:
                out[(header[0], words[0], column)] = float(word)
            except ValueError:
                raise CompareError(f"report cell {word!r} ({words[0]}, {column}) is not a number") from None
    if not out:
        raise CompareError("report has no figure table")
    return out


def regeneration_problems(committed: str, regenerated: str,
                          tolerance: float = REGENERATION_TOLERANCE) -> list[str]:
    """Differences between two report texts' tables: a figure missing on either side, or
    one more than `tolerance` (relative; 1% of the larger) apart."""
    old, new = report_figures(committed), report_figures(regenerated)
    problems = [f"{key}: regenerated {new[key]}, not in the committed report" for key in sorted(set(new) - set(old))]
    problems += [f"{key}: in the committed report ({old[key]}), not regenerated" for key in sorted(set(old) - set(new))]
    for key in sorted(set(old) & set(new)):
        if abs(old[key] - new[key]) > tolerance * max(abs(old[key]), abs(new[key])):
            problems.append(f"{key}: committed {old[key]}, regenerated {new[key]}")
    return problems


def regenerate(run_dir: Path, corners: tuple[str, ...] = tuple(tech.CORNERS)) -> str:
    return report_text(figures(corners, run_dir))


# ------------------------------------------------------------------ command line

def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.compare")
    sub = parser.add_subparsers(dest="command", required=True)
    for command in ("report", "check"):
        one = sub.add_parser(command)
        one.add_argument("--run-dir", type=Path, default=REPO / "build" / "compare")
        one.add_argument("--corners", nargs="+", default=list(tech.CORNERS), choices=list(tech.CORNERS))
        one.add_argument("--out" if command == "report" else "--report", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.command == "check" and not args.report.is_file():
        parser.error(f"report {args.report} does not exist")
    began = time.monotonic()
    text = regenerate(args.run_dir, tuple(args.corners))
    if args.command == "check":
        problems = regeneration_problems(args.report.read_text(), text)
        print("\n".join(problems) or f"{args.report}: figures regenerate within 1%")
        return 1 if problems else 0
    write_text_atomic(args.out, text)
    print(f"{args.out} ({time.monotonic() - began:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
