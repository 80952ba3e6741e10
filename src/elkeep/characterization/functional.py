"""Functional check: ngspice on a cell netlist against the Verilog model in Icarus.

Generic over cell descriptions (elkeep.cells.description.Domino): the data pins, the
clock, the output and the logic come from the description, the netlist's pins are
matched by name. One vector file drives both simulators. Each 2 ns cycle (500 MHz) is:
CLK falls (precharge), the inputs change at INPUT_CHANGE_NS, CLK rises at CLK_RISE_NS
(evaluate). Y is sampled late in each phase; ngspice levels (above 90% / below 10% of
the corner's VDD, else x, 90% and 10% themselves x) must equal the model's samples at
every point, at every corner (tech.CORNERS unless fewer are asked for); an x fails even
where the model's sample is x. A sample ngspice did not measure, or one that is not a
number, stops the check with FunctionalError naming it; a late arrival whose Y rise
ngspice did not measure is a mismatch (corner_result).

Vectors. A cell with at most EXHAUSTIVE_MAX_PINS data pins (the AND2) gets every input
combination after every other (a de Bruijn walk over the combinations); a wider one (the
OR8) gets all-zero, all-one, every one-hot vector and RANDOM_VECTORS random ones from the
fixed seed RANDOM_SEED (printed by the CLI). Then one late-arrival cycle per data pin:
that pin stays 0 through the precharge and rises at LATE_ARRIVAL_NS during evaluate (as
domino inputs may), the others at description.sensitizing(pin), so Y follows that pin.

Stack order. Logic alone cannot see two inputs of a symmetric function swapped (AND2's A
and B). What tells them apart is the stack: when the topmost input arrives last the
series nodes below it are already discharged and only the dynamic node remains to pull
down, so the topmost input's late arrival reaches Y sooner. The check measures each late
arrival -> Y delay in ngspice and requires, for every pair of pins whose model (specify)
delays differ by at least ORDER_MIN_NS, the same order as the model's; both simulators
see the same input slew and load, the point the Verilog delays are read at. A cell whose
pins sit at different stack depths but whose model delays do not differ is refused.

Stack. Before the simulators, the netlist's evaluation network is read against the
description (stack_problems): every topmost input's NMOS at the dynamic node, no other
data input's NMOS there, every clock NMOS (the foot) on VSS, every input on some gate.
Timing alone may miss a reordered stack: on a layout whose foot has more fingers than an
input, the foot's gate swapped with the topmost input's keeps the arrival order (the
input then sits on the wide fingers at the bottom); the stack check names it.

A cell whose inputs are all topmost (the OR8) has no order to check: every input is the
same device pair at the same node and the function is symmetric, so two inputs swapped
are the same circuit, not a fault. What catches a misconnected input there: its one-hot
vector fails to evaluate (and its late-arrival cycle never lifts Y) if the pin reaches
no device, another one-hot vector evaluates if it reaches the wrong devices only, the
all-one vector discharges the dynamic node during precharge if an input sits on the
foot, and the stack check names each of these.

Vector file rows: the data pins' levels during evaluate, in description order, then
`late`: `-`, or the data pin that stays 0 through the precharge and rises at
LATE_ARRIVAL_NS (it must be 1 in the row). E.g. `1 0 -` or, for eight pins,
`0 0 1 0 0 0 0 0 C`.

    python -m elkeep.characterization.functional --cell NAME --netlist N --verilog V --run-dir D
"""
from __future__ import annotations

import argparse
import concurrent.futures
import math
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from elkeep import tech
from elkeep.cells.description import Domino
from elkeep.characterization import keeper, ngspice
from elkeep.signoff.pex import subckt_pins
from elkeep.views import verilog as verilog_view

PERIOD_NS = 2.0             # 500 MHz
INPUT_CHANGE_NS = 0.5       # inputs change while CLK = 0
SAMPLE_PRECHARGE_NS = 0.85  # late in precharge
CLK_RISE_NS = 1.0
LATE_ARRIVAL_NS = 1.2       # a late input rises during evaluate
SAMPLE_EVALUATE_NS = 1.85   # late in evaluate, before the next CLK ramp starts
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
assert 0 < INPUT_CHANGE_NS < SAMPLE_PRECHARGE_NS < CLK_RISE_NS < LATE_ARRIVAL_NS \
    < SAMPLE_EVALUATE_NS < PERIOD_NS

EXHAUSTIVE_MAX_PINS = 3     # up to 8 combinations: 65 cycles of the de Bruijn walk
RANDOM_VECTORS = 16         # wider cells: this many random vectors ...
RANDOM_SEED = 20240605      # ... from this fixed seed
ORDER_MIN_NS = 0.002        # model delays closer than 2 ps set no order


class FunctionalError(RuntimeError):
    """A simulator failed, or an input (netlist, model, vectors) is not usable."""


@dataclass(frozen=True)
class Vector:
    levels: tuple[int, ...]   # data pins during evaluate, in description order
    late: str = "-"           # '-' or the data pin that rises during evaluate

    def level(self, cell: Domino, pin: str) -> int:
        return self.levels[cell.data_pins.index(pin)]

    def precharge_value(self, cell: Domino, pin: str) -> int:
        """The input's level from INPUT_CHANGE_NS until CLK rises."""
        return 0 if self.late == pin else self.level(cell, pin)

    def evaluate_levels(self, cell: Domino) -> dict[str, int]:
        return dict(zip(cell.data_pins, self.levels))

    def row(self) -> str:
        return " ".join(str(level) for level in self.levels) + f" {self.late}"


# ---------------------------------------------------------------- vectors

def de_bruijn_pairs(k: int) -> list[int]:
    """A walk over 0..k-1 in which every ordered pair (a, b) appears once as neighbours:
    the de Bruijn sequence B(k, 2) (Lyndon-word construction) closed by its first symbol."""
    sequence: list[int] = []
    a = [0] * 3

    def visit(t: int, p: int) -> None:
        if t > 2:
            if 2 % p == 0:
                sequence.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        visit(t + 1, p)
        for symbol in range(a[t - p] + 1, k):
            a[t] = symbol
            visit(t + 1, t)

    visit(1, 1)
    return sequence + sequence[:1]


def _combination(number: int, pins: int) -> tuple[int, ...]:
    """Combination `number` with the first pin as the most significant bit."""
    return tuple((number >> (pins - 1 - i)) & 1 for i in range(pins))


def late_vectors(cell: Domino) -> list[Vector]:
    """One late-arrival cycle per data pin, the others at their sensitizing levels."""
    out = []
    for pin in cell.data_pins:
        levels = cell.sensitizing(pin) | {pin: 1}
        out.append(Vector(tuple(levels[p] for p in cell.data_pins), pin))
    return out


def vector_sequence(cell: Domino, seed: int = RANDOM_SEED) -> list[Vector]:
    """The check's vectors (module docstring): the combination set, then the late arrivals."""
    pins = len(cell.data_pins)
    if pins <= EXHAUSTIVE_MAX_PINS:
        plain = [Vector(_combination(n, pins)) for n in de_bruijn_pairs(2 ** pins)]
    else:
        generator = random.Random(seed)
        plain = [Vector((0,) * pins), Vector((1,) * pins)]
        plain += [Vector(tuple(int(i == j) for j in range(pins))) for i in range(pins)]
        plain += [Vector(_combination(generator.getrandbits(pins), pins)) for _ in range(RANDOM_VECTORS)]
    return plain + late_vectors(cell)


def vector_note(cell: Domino, seed: int = RANDOM_SEED) -> str:
    """What vector_sequence(cell) holds, in words (the CLI prints it)."""
    pins = len(cell.data_pins)
    if pins <= EXHAUSTIVE_MAX_PINS:
        head = f"every ordered pair of the {2 ** pins} input combinations (de Bruijn walk)"
    else:
        head = (f"all-zero, all-one, {pins} one-hot and {RANDOM_VECTORS} random vectors "
                f"(random.Random seed {seed})")
    return f"{head}, then a late arrival of each of {', '.join(cell.data_pins)}"


def write_vectors(vectors: list[Vector], path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(vector.row() + "\n" for vector in vectors))
    return path


def read_vectors(path: Path, cell: Domino) -> list[Vector]:
    pins = cell.data_pins
    form = " ".join(pins) + " late"
    vectors = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != len(pins) + 1 or any(word not in ("0", "1") for word in words[:-1]) \
                or words[-1] not in ("-",) + pins:
            raise FunctionalError(f"{path}:{number}: {line!r} is not `{form}` "
                                  f"(0/1 for each data pin, then - or a data pin)")
        vector = Vector(tuple(int(word) for word in words[:-1]), words[-1])
        if vector.late != "-" and vector.level(cell, vector.late) != 1:
            raise FunctionalError(f"{path}:{number}: late input {vector.late} must be 1 in evaluate")
        vectors.append(vector)
    if not vectors:
        raise FunctionalError(f"{path}: no vectors")
    return vectors


def sample_times(cycle: int) -> dict[str, float]:
    start = cycle * PERIOD_NS
    return {"p": start + SAMPLE_PRECHARGE_NS, "e": start + SAMPLE_EVALUATE_NS}


# ---------------------------------------------------------------- ngspice

def max_step_ps(slew_ns: float) -> float:
    """KIT-NOTES: tmax = min(slew / 50, 2 ps) (20 ps steps were 24% off on delays)."""
    return min(slew_ns * 1e3 / 50, 2.0)


def _pwl(events: list[tuple[float, int]], vdd: float, ramp_ns: float) -> str:
    """A PWL source from (50% time, level) steps, each a linear ramp of ramp_ns."""
    level = events[0][1]
    points = [(0.0, level)]
    for time, new in events[1:]:
        if new != level:
            points += [(time - ramp_ns / 2, level), (time + ramp_ns / 2, new)]
            level = new
    return " ".join(f"{t:.4f}n {vdd * v:g}" for t, v in points)


def input_events(cell: Domino, vectors: list[Vector]) -> dict[str, list[tuple[float, int]]]:
    """(time ns, level) steps of the clock and every data pin: the timing both simulators follow."""
    events: dict[str, list[tuple[float, int]]] = {pin: [(0.0, 0)] for pin in cell.inputs}
    for cycle, vector in enumerate(vectors):
        start = cycle * PERIOD_NS
        if cycle:
            events[cell.clock].append((start, 0))
        events[cell.clock].append((start + CLK_RISE_NS, 1))
        for pin in cell.data_pins:
            events[pin].append((start + INPUT_CHANGE_NS, vector.precharge_value(cell, pin)))
            if vector.late == pin:
                events[pin].append((start + LATE_ARRIVAL_NS, 1))
    return events


def _node(pin: str) -> str:
    return f"p_{pin.lower()}"


def instance_line(netlist_text: str, cell: Domino) -> str:
    """`Xdut ...` with the netlist's .subckt pins matched to the bench nodes by name."""
    try:
        pins = subckt_pins(netlist_text, cell.name)
    except KeyError:
        raise FunctionalError(f"netlist has no .subckt {cell.name}") from None
    missing = [pin for pin in cell.pins if pin not in pins]
    extra = [pin for pin in pins if pin not in cell.pins]
    if missing or extra:
        raise FunctionalError(f".subckt {cell.name} pins {pins} differ from the description's "
                              f"{list(cell.pins)} (missing {missing}, extra {extra})")
    vss = cell.supplies[1]
    return f"Xdut {' '.join('0' if pin == vss else _node(pin) for pin in pins)} {cell.name}"


def spice_deck(netlist_text: str, cell: Domino, vectors: list[Vector], corner: str,
               slew_ns: float, load_pf: float) -> str:
    vdd = tech.CORNERS[corner]["vdd"]
    ramp = slew_ns / 0.6    # 20-80% slew -> full ramp
    events = input_events(cell, vectors)
    stop = len(vectors) * PERIOD_NS
    out = _node(cell.output)
    lines = [f"* functional check of {cell.name} at {corner}", ngspice.corner_header(corner),
             ngspice.subckt_from_cdl(netlist_text), instance_line(netlist_text, cell),
             f"Vsupply {_node(cell.supplies[0])} 0 {vdd}"]
    for pin in cell.inputs:
        lines.append(f"V{_node(pin)} {_node(pin)} 0 PWL({_pwl(events[pin], vdd, ramp)})")
    lines += [f"Cload {out} 0 {load_pf}p",
              f".tran 1p {stop}n 0 {max_step_ps(slew_ns):.4g}p"]
    for cycle in range(len(vectors)):
        for phase, time in sample_times(cycle).items():
            lines.append(f".meas tran y_{cycle}_{phase} find v({out}) at={time:.4f}n")
    half = vdd / 2
    for cycle, vector in enumerate(vectors):
        if vector.late != "-":
            window = cycle * PERIOD_NS + CLK_RISE_NS
            lines.append(f".meas tran late_{cycle} trig v({_node(vector.late)}) val={half} rise=1 "
                         f"td={window:.4f}n targ v({out}) val={half} rise=1 td={window:.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- Icarus

def testbench(cell: Domino, vectors_name: str) -> str:
    """A testbench that reads the vector file and prints samples (S) and Y edges (E)."""
    data, clock, output = cell.data_pins, cell.clock, cell.output
    count = len(data) + 1
    regs = ", ".join(f"{pin} = 0" for pin in cell.inputs)
    levels = ", ".join(f"v_{pin}" for pin in data)
    ports = ", ".join(f".{pin}({pin})" for pin in cell.inputs + (output,))
    width = 8 * max(len(pin) for pin in data + ("-",))
    scan = f'count = $fscanf(fd, "{" ".join(["%d"] * len(data))} %s\\n", {levels}, late);'
    assign = "\n".join(f'      {pin} = (late == "{pin}") ? 0 : v_{pin};' for pin in data)
    rise = "\n".join(f'      if (late == "{pin}") {pin} = 1;' for pin in data)
    return f"""`timescale 1ns/1ps
module functional_tb;
  reg {regs};
  wire {output};
  integer fd, count, cycle, {levels};
  reg [{width - 1}:0] late;
  {cell.name} dut ({ports});
  always @({output}) $display("E %0.4f %b", $realtime, {output});
  initial begin
    fd = $fopen("{vectors_name}", "r");
    if (fd == 0) begin $display("ERROR cannot open {vectors_name}"); $finish; end
    cycle = 0;
    {scan}
    while (count == {count}) begin
      if (cycle > 0) {clock} = 0;
      #{INPUT_CHANGE_NS};
{assign}
      #{SAMPLE_PRECHARGE_NS - INPUT_CHANGE_NS:.4f} $display("S %0d p %b", cycle, {output});
      #{CLK_RISE_NS - SAMPLE_PRECHARGE_NS:.4f} {clock} = 1;
      #{LATE_ARRIVAL_NS - CLK_RISE_NS:.4f};
{rise}
      #{SAMPLE_EVALUATE_NS - LATE_ARRIVAL_NS:.4f} $display("S %0d e %b", cycle, {output});
      #{PERIOD_NS - SAMPLE_EVALUATE_NS:.4f};
      cycle = cycle + 1;
      {scan}
    end
    $finish;
  end
endmodule
"""


@dataclass
class ModelRun:
    samples: dict[tuple[int, str], str]          # (cycle, 'p'|'e') -> '0' '1' 'x'
    edges: list[tuple[float, str]]               # (time ns, new Y)


def run_bench(model: Path, bench_text: str, run_dir: Path, stem: str) -> str:
    """The model and a testbench (written to run_dir/<stem>.v) compiled by Icarus
    (`iverilog -gspecify`) and run (vvp) in run_dir; its output. FunctionalError naming the
    cause: a tool not found, iverilog failing, vvp failing or printing ERROR."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    bench = run_dir / f"{stem}.v"
    bench.write_text(bench_text)
    binary = run_dir / f"{stem}.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(Path(model).resolve()),
                                   str(bench)], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise FunctionalError(f"iverilog failed on {model}: {compiled.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=run_dir)
    except FileNotFoundError as error:
        raise FunctionalError(f"Icarus: {error.filename} not found ({error.strerror})") from None
    (run_dir / f"{stem}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "ERROR" in ran.stdout:
        raise FunctionalError(f"vvp failed: see {run_dir / f'{stem}.log'}")
    return ran.stdout


def run_icarus(model: Path, vectors_path: Path, run_dir: Path, cell: Domino) -> ModelRun:
    stdout = run_bench(model, testbench(cell, Path(vectors_path).resolve().as_posix()), run_dir, "functional_tb")
    samples, edges = {}, []
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == ["S"]:
            samples[(int(words[1]), words[2])] = words[3].lower()
        elif words[:1] == ["E"]:
            edges.append((float(words[1]), words[2].lower()))
    return ModelRun(samples, edges)


def model_late_delays(run: ModelRun, vectors: list[Vector]) -> dict[int, float]:
    """Cycle -> late arrival to Y rise (ns) in the model."""
    delays = {}
    for cycle, vector in enumerate(vectors):
        if vector.late == "-":
            continue
        arrival = cycle * PERIOD_NS + LATE_ARRIVAL_NS
        rises = [time for time, level in run.edges if level == "1" and time >= arrival - 1e-9
                 and time < (cycle + 1) * PERIOD_NS]
        if not rises:
            raise FunctionalError(f"model: no Y rise after the late {vector.late} in cycle {cycle}")
        delays[cycle] = rises[0] - arrival
    return delays


# ---------------------------------------------------------------- the check

@dataclass
class CornerResult:
    corner: str
    mismatches: list[str] = field(default_factory=list)
    late_delays_ns: dict[str, float] = field(default_factory=dict)   # spice, by late input


@dataclass
class FunctionalResult:
    cell: str
    vectors: int
    corners: list[CornerResult]
    model_late_delays_ns: dict[str, float]
    ordered_pairs: list[tuple[str, str]]          # (faster, slower) in the model
    stack: list[str] = field(default_factory=list)   # stack_problems of the netlist

    @property
    def mismatches(self) -> list[str]:
        return [f"netlist: {m}" for m in self.stack] + \
            [f"{result.corner}: {m}" for result in self.corners for m in result.mismatches]

    @property
    def passed(self) -> bool:
        """No mismatch at any corner nor in the stack, and at least one corner checked."""
        return bool(self.corners) and not self.mismatches


def _level(volts: float, vdd: float) -> str:
    """1 above HIGH_FRACTION of VDD, 0 below LOW_FRACTION, x between (each limit itself x)."""
    if volts > HIGH_FRACTION * vdd:
        return "1"
    if volts < LOW_FRACTION * vdd:
        return "0"
    return "x"


def ordered_pairs(cell: Domino, model: dict[str, float]) -> list[tuple[str, str]]:
    """(faster, slower) pin pairs whose model late-arrival delays differ by ORDER_MIN_NS or more."""
    missing = [pin for pin in cell.data_pins if pin not in model]
    if missing:
        raise FunctionalError(f"the vectors need a late-arrival cycle of each data pin; none for {missing}")
    pins = cell.data_pins
    pairs = []
    for i, first in enumerate(pins):
        for second in pins[i + 1:]:
            if abs(model[first] - model[second]) >= ORDER_MIN_NS:
                pairs.append((first, second) if model[first] < model[second] else (second, first))
    if not pairs and set(cell.topmost) != set(pins):
        raise FunctionalError(f"{cell.name}: the model's late-arrival delays "
                              f"({', '.join(f'{p} {model[p] * 1e3:.1f} ps' for p in pins)}) differ by less "
                              f"than {ORDER_MIN_NS * 1e3:.0f} ps, but its pins sit at different stack "
                              "depths: the model cannot tell the stack order")
    return pairs


def _order_mismatches(spice: dict[str, float], model: dict[str, float],
                      pairs: list[tuple[str, str]]) -> list[str]:
    """Every model-ordered pair must keep its order in the netlist's late-arrival delays."""
    out = []
    for faster, slower in pairs:
        if faster not in spice or slower not in spice:
            continue   # already reported as a missing Y rise
        if spice[faster] >= spice[slower]:
            out.append(f"arrival order: netlist late-arrival delays {faster}->Y "
                       f"{spice[faster] * 1e3:.1f} ps, {slower}->Y {spice[slower] * 1e3:.1f} ps; model "
                       f"{faster}->Y {model[faster] * 1e3:.1f} ps, {slower}->Y {model[slower] * 1e3:.1f} ps "
                       f"({faster} and {slower} swapped, or the stack reordered?)")
    return out


def stack_problems(netlist_text: str, cell: Domino) -> list[str]:
    """The evaluation network against the description: each topmost input's NMOS at the
    dynamic node, no other data input's NMOS there, each clock NMOS (the foot) on the
    ground supply, every data input and the clock on at least one NMOS gate."""
    ground = cell.supplies[1]
    try:
        dyn = keeper.net_base(keeper.dynamic_node(netlist_text, cell.output))
    except keeper.KeeperNotFound as error:
        return [f"stack: no dynamic node ({error})"]
    nmos = [mos for mos in keeper.mos_devices(netlist_text) if not mos.is_pmos]

    def ends(mos: keeper.Mos) -> set[str]:
        return {keeper.net_base(mos.drain), keeper.net_base(mos.source)}

    problems = []
    for pin in cell.inputs:
        devices = [mos for mos in nmos if keeper.net_base(mos.gate) == pin]
        if not devices:
            problems.append(f"stack: no NMOS gate on {pin}")
        elif pin == cell.clock:
            stray = [mos.name for mos in devices if ground not in ends(mos)]
            if stray:
                problems.append(f"stack: {pin} NMOS {', '.join(stray)} not on {ground}: "
                                "the foot is not at the bottom")
        elif pin in cell.topmost:
            stray = [mos.name for mos in devices if dyn not in ends(mos)]
            if stray:
                problems.append(f"stack: topmost input {pin}'s NMOS {', '.join(stray)} not at the "
                                f"dynamic node {dyn}")
        else:
            stray = [mos.name for mos in devices if dyn in ends(mos)]
            if stray:
                problems.append(f"stack: input {pin} (not topmost) has NMOS {', '.join(stray)} at the "
                                f"dynamic node {dyn}")
    return problems


@dataclass
class Request:
    """One functional check: `netlist` against `model` at `corners`, in `run_dir`."""
    netlist: Path
    model: Path
    run_dir: Path
    cell: Domino
    corners: tuple[str, ...] = tuple(tech.CORNERS)
    vectors: list[Vector] | None = None


@dataclass
class _Prepared:
    request: Request
    netlist_text: str
    vectors: list[Vector]
    model_run: ModelRun
    model_late: dict[str, float]
    pairs: list[tuple[str, str]]


def read_inputs(netlist: Path, model: Path, cell, corners: tuple[str, ...]) -> str:
    """The netlist's text, once the corners are known ones, both files exist, the netlist
    has the cell's .subckt with the description's pins and the model its module (before any
    simulator runs); FunctionalError naming what is not so. `cell`: a Domino or a Flop."""
    unknown = [corner for corner in corners if corner not in tech.CORNERS]
    if not corners or unknown:
        raise FunctionalError(f"corners {list(corners)}: {'unknown ' + str(unknown) if unknown else 'none'} "
                              f"(known: {list(tech.CORNERS)})")
    for path in (netlist, model):
        if not Path(path).is_file():
            raise FunctionalError(f"{path} does not exist")
    netlist_text = Path(netlist).read_text()
    instance_line(netlist_text, cell)
    if not re.search(rf"^\s*module\s+{re.escape(cell.name)}\b", Path(model).read_text(), re.M):
        raise FunctionalError(f"{model} has no module {cell.name}")
    return netlist_text


def _prepare(request: Request) -> _Prepared:
    """The inputs checked, the vector file written and the model run (Icarus)."""
    netlist, model, run_dir, cell = Path(request.netlist), Path(request.model), Path(request.run_dir), request.cell
    netlist_text = read_inputs(netlist, model, cell, request.corners)
    vectors_path = write_vectors(request.vectors or vector_sequence(cell), run_dir / "vectors.txt")
    vectors = read_vectors(vectors_path, cell)       # both simulators read this one file
    model_run = run_icarus(model, vectors_path, run_dir / "icarus", cell)
    model_late = {vectors[cycle].late: delay
                  for cycle, delay in model_late_delays(model_run, vectors).items()}
    return _Prepared(request, netlist_text, vectors, model_run, model_late, ordered_pairs(cell, model_late))


def _simulate(prepared: _Prepared, corner: str) -> dict[str, float]:
    request = prepared.request
    deck = spice_deck(prepared.netlist_text, request.cell, prepared.vectors, corner,
                      verilog_view.SPECIFY_SLEW_NS, verilog_view.SPECIFY_LOAD_PF)
    try:
        return ngspice.run(deck, Path(request.run_dir) / f"ngspice_{corner}", "functional")
    except RuntimeError as error:
        raise FunctionalError(str(error)) from None


def pooled(requests: list, prepare, simulate, verdict, jobs: int = 1) -> list:
    """Checks of several requests (each with its `corners`), their simulations in one pool:
    prepare(request) of each (inputs, the model's run), then simulate(prepared, corner) of
    every request and corner, `jobs` at a time, then verdict(prepared, {corner: simulated}).
    In the requests' places: the verdict, or the FunctionalError that stopped that request
    (its preparation, one of its runs or its verdict); the others go on."""
    outcomes = []
    for request in requests:
        try:
            outcomes.append(prepare(request))
        except FunctionalError as error:
            outcomes.append(error)
    runs = [(number, corner) for number, outcome in enumerate(outcomes)
            if not isinstance(outcome, FunctionalError) for corner in requests[number].corners]

    def run(item: tuple[int, str]):
        try:
            return simulate(outcomes[item[0]], item[1])
        except FunctionalError as error:
            return error

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        simulated = dict(zip(runs, pool.map(run, runs)))
    results = []
    for number, prepared in enumerate(outcomes):
        try:
            if isinstance(prepared, FunctionalError):
                raise prepared
            failed = [simulated[(number, corner)] for corner in requests[number].corners
                      if isinstance(simulated[(number, corner)], FunctionalError)]
            if failed:
                raise failed[0]
            results.append(verdict(prepared, {corner: simulated[(number, corner)]
                                              for corner in requests[number].corners}))
        except FunctionalError as error:
            results.append(error)
    return results


def check_many(requests: list[Request], jobs: int = 1) -> list[FunctionalResult | FunctionalError]:
    """check() of each request, every ngspice run of all of them (one per request and
    corner) in one pool, `jobs` at a time (pooled): a cell's damaged netlists side by side.
    In the requests' places: the FunctionalResult, or the FunctionalError that stopped that
    request (its inputs, the model or one of its runs); the others go on."""
    def verdict(prepared: _Prepared, measured: dict[str, dict[str, float]]) -> FunctionalResult:
        request = prepared.request
        corners = [corner_result(corner, prepared.vectors, values, prepared.model_run.samples,
                                 prepared.model_late, prepared.pairs,
                                 f"see {Path(request.run_dir) / f'ngspice_{corner}'}")
                   for corner, values in measured.items()]
        return FunctionalResult(request.cell.name, len(prepared.vectors), corners, prepared.model_late,
                                prepared.pairs, stack_problems(prepared.netlist_text, request.cell))

    return pooled(requests, _prepare, _simulate, verdict, jobs)


def check(netlist: Path, model: Path, run_dir: Path, cell: Domino,
          corners: tuple[str, ...] = tuple(tech.CORNERS), vectors: list[Vector] | None = None,
          jobs: int = 1) -> FunctionalResult:
    """ngspice on `netlist` (a .subckt of the cell; CDL M lines are accepted) against the
    Verilog `model`, on one vector file, at each corner (`jobs` corners at a time)."""
    result = check_many([Request(Path(netlist), Path(model), Path(run_dir), cell, tuple(corners), vectors)],
                        jobs)[0]
    if isinstance(result, FunctionalError):
        raise result
    return result


def corner_result(corner: str, vectors: list[Vector], measured: dict[str, float],
                  samples: dict[tuple[int, str], str], model_late: dict[str, float],
                  pairs: list[tuple[str, str]], where: str = "") -> CornerResult:
    """The verdict at one corner from ngspice's measurements (y_<cycle>_<p|e> in volts,
    late_<cycle> in seconds) and the model's samples and late-arrival delays: every sample
    a level (_level, at the corner's VDD) equal to the model's, a netlist x (between 10%
    and 90% of VDD) a mismatch even where the model's is x too; every late arrival lifting
    Y; every model-ordered pair in its order. A sample ngspice did not measure, or a
    measurement that is not a finite number, raises FunctionalError naming it."""
    result = CornerResult(corner)
    vdd = tech.CORNERS[corner]["vdd"]

    def value(key: str) -> float:
        number = measured[key]
        if not math.isfinite(number):
            raise FunctionalError(f"ngspice gave {key} = {number!r} at {corner}, not a number ({where})")
        return number

    for cycle, vector in enumerate(vectors):
        for phase in ("p", "e"):
            key = f"y_{cycle}_{phase}"
            if key not in measured:
                raise FunctionalError(f"ngspice gave no {key} at {corner} ({where})")
            volts = value(key)
            spice_level = _level(volts, vdd)
            model_level = samples.get((cycle, phase), "missing")
            if spice_level != model_level or spice_level == "x":
                phase_name = "precharge" if phase == "p" else "evaluate"
                result.mismatches.append(
                    f"cycle {cycle} {phase_name} ({vector.row()}): netlist Y={spice_level} "
                    f"({volts:.6f} V), model Y={model_level}")
    for cycle, vector in enumerate(vectors):
        if vector.late != "-":
            key = f"late_{cycle}"
            if key not in measured:
                result.mismatches.append(f"cycle {cycle}: Y never rose after the late {vector.late}")
            else:
                result.late_delays_ns[vector.late] = value(key) * 1e9
    result.mismatches += _order_mismatches(result.late_delays_ns, model_late, pairs)
    return result


def cli_main(argv: list[str] | None, module: str, doc: str, cells: str, find, check_fn, report) -> int:
    """The command line of a check of a netlist against a Verilog model (this module's and
    elkeep.characterization.sequential's): the cell find(name) (an unknown one refused),
    check_fn on the files and corners given, report(cell, result)'s lines printed and the
    mismatches on stderr. Exit 0 pass, 1 fail, 2 a check that could not run (its cause)."""
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=doc.splitlines()[0])
    parser.add_argument("--cell", required=True, help=cells)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--verilog", required=True, type=Path)
    parser.add_argument("--run-dir", required=True, type=Path)
    parser.add_argument("--corners", nargs="+", default=list(tech.CORNERS), choices=list(tech.CORNERS))
    parser.add_argument("--jobs", type=int, default=1, help="corners simulated at a time (one ngspice thread each)")
    args = parser.parse_args(argv)
    try:
        cell = find(args.cell)
    except KeyError as error:
        parser.error(str(error))
    try:
        result = check_fn(args.netlist, args.verilog, args.run_dir, cell, tuple(args.corners), jobs=args.jobs)
    except FunctionalError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in report(cell, result):
        print(line)
    for mismatch in result.mismatches:
        print(f"mismatch: {mismatch}", file=sys.stderr)
    return 0 if result.passed else 1


def report_lines(cell: Domino, result: FunctionalResult) -> list[str]:
    """What the command line prints of a result: the vectors, the arrival order, each corner."""
    order = ", ".join(f"{a} before {b}" for a, b in result.ordered_pairs) or "none (symmetric)"
    lines = [f"{cell.name}: vectors: {vector_note(cell)}",
             f"{result.vectors} cycles at {1e3 / PERIOD_NS:.0f} MHz; model arrival order: {order}"]
    for corner in result.corners:
        delays = ", ".join(f"{pin}->Y {value * 1e3:.1f} ps" for pin, value in corner.late_delays_ns.items())
        lines.append(f"{corner.corner}: {'pass' if not corner.mismatches else 'FAIL'}; late arrival {delays}")
    return lines


def main(argv: list[str] | None = None) -> int:
    from elkeep.cells import description
    return cli_main(argv, "elkeep.characterization.functional", __doc__, "a cell of elkeep.cells.descriptions()",
                    description, check, report_lines)


if __name__ == "__main__":
    sys.exit(main())
