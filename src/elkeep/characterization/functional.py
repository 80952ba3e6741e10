"""Functional check: ngspice on a cell netlist against the Verilog model in Icarus.

One vector file drives both simulators. Each 2 ns cycle (500 MHz) is: CLK falls
(precharge), the inputs change at INPUT_CHANGE_NS, CLK rises at CLK_RISE_NS (evaluate).
Y is sampled late in each phase; ngspice levels (above 90% / below 10% of VDD, else x)
must equal the model's samples at every point, at every corner.

Logic alone cannot see A and B swapped: AND is symmetric. What tells them apart is the
stack order (A is the topmost device, at the dynamic node), and that shows in timing:
when the topmost input arrives last, the series node below it is already discharged
and only the dynamic node remains to pull down, so A->Y is faster than B->Y (B last
must also discharge the charge the open A device shared from the dynamic node onto
N1). The sequence therefore has two late-arrival cycles (one input rises during
evaluate, as domino inputs may); the check measures arrival->Y delay of both in ngspice
and requires the same order as the model's A->Y and B->Y specify delays (Liberty arcs).
Both simulators see the same input slew and load, the point the Verilog delays are
read at.

Vector file rows: `A B late`: A and B are the values during evaluate; `late` is `-`,
or the input that stays 0 through the precharge and rises at LATE_ARRIVAL_NS.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from elkeep import tech
from elkeep.characterization import ngspice
from elkeep.views import verilog as verilog_view

CELL = "ek_dand2_r4"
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


class FunctionalError(RuntimeError):
    """A simulator failed or its output cannot be read."""


@dataclass(frozen=True)
class Vector:
    a: int
    b: int
    late: str = "-"   # '-', 'A' or 'B'

    def precharge_value(self, pin: str) -> int:
        """The input's level from INPUT_CHANGE_NS until CLK rises."""
        value = self.a if pin == "A" else self.b
        return 0 if self.late == pin else value


def vector_sequence() -> list[Vector]:
    """Every (A, B) after every (A, B) (a de Bruijn walk, 17 cycles), then A late, B late."""
    combos = [(0, 0), (0, 1), (1, 0), (1, 1)]
    # de Bruijn sequence B(4, 2): every ordered pair of combos appears once as neighbours
    order = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0]
    walk = [Vector(*combos[index]) for index in order]
    pairs = {(walk[i], walk[i + 1]) for i in range(len(walk) - 1)}
    assert len(pairs) == 16
    return walk + [Vector(1, 1, "A"), Vector(0, 0), Vector(1, 1, "B"), Vector(0, 0)]


def write_vectors(vectors: list[Vector], path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{v.a} {v.b} {v.late}\n" for v in vectors))
    return path


def read_vectors(path: Path) -> list[Vector]:
    vectors = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[0] not in "01" or words[1] not in "01" or words[2] not in ("-", "A", "B"):
            raise FunctionalError(f"{path}:{number}: {line!r} is not `A B late` (0/1 0/1 -/A/B)")
        vector = Vector(int(words[0]), int(words[1]), words[2])
        if vector.late != "-" and vector.precharge_value(vector.late) == (vector.a if vector.late == "A" else vector.b):
            raise FunctionalError(f"{path}:{number}: late input {vector.late} must be 1 in evaluate")
        vectors.append(vector)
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


def input_events(vectors: list[Vector]) -> dict[str, list[tuple[float, int]]]:
    """(time ns, level) steps of CLK, A and B: the timing both simulators follow."""
    events: dict[str, list[tuple[float, int]]] = {"CLK": [(0.0, 0)], "A": [(0.0, 0)], "B": [(0.0, 0)]}
    for cycle, vector in enumerate(vectors):
        start = cycle * PERIOD_NS
        if cycle:
            events["CLK"].append((start, 0))
        events["CLK"].append((start + CLK_RISE_NS, 1))
        for pin in ("A", "B"):
            events[pin].append((start + INPUT_CHANGE_NS, vector.precharge_value(pin)))
            if vector.late == pin:
                events[pin].append((start + LATE_ARRIVAL_NS, 1))
    return events


def spice_deck(netlist_text: str, vectors: list[Vector], corner: str,
               slew_ns: float, load_pf: float, cell: str = CELL) -> str:
    vdd = tech.CORNERS[corner]["vdd"]
    ramp = slew_ns / 0.6    # 20-80% slew -> full ramp
    events = input_events(vectors)
    stop = len(vectors) * PERIOD_NS
    lines = [f"* functional check of {cell} at {corner}", ngspice.corner_header(corner),
             ngspice.subckt_from_cdl(netlist_text),
             f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    for pin in ("CLK", "A", "B"):
        lines.append(f"V{pin.lower()} {pin.lower()} 0 PWL({_pwl(events[pin], vdd, ramp)})")
    lines += [f"Xdut a b clk y vdd vss {cell}", f"Cload y 0 {load_pf}p",
              f".tran 1p {stop}n 0 {max_step_ps(slew_ns):.4g}p"]
    for cycle in range(len(vectors)):
        for phase, time in sample_times(cycle).items():
            lines.append(f".meas tran y_{cycle}_{phase} find v(y) at={time:.4f}n")
    half = vdd / 2
    for cycle, vector in enumerate(vectors):
        if vector.late != "-":
            window = cycle * PERIOD_NS + CLK_RISE_NS
            pin = vector.late.lower()
            lines.append(f".meas tran late_{cycle} trig v({pin}) val={half} rise=1 td={window:.4f}n "
                         f"targ v(y) val={half} rise=1 td={window:.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- Icarus

def testbench(vectors_name: str, cell: str = CELL) -> str:
    """A testbench that reads the vector file and prints samples (S) and Y edges (E)."""
    return f"""`timescale 1ns/1ps
module functional_tb;
  reg A = 0, B = 0, CLK = 0;
  wire Y;
  integer fd, count, a, b, cycle;
  reg [7:0] late;
  {cell} dut (.A(A), .B(B), .CLK(CLK), .Y(Y));
  always @(Y) $display("E %0.4f %b", $realtime, Y);
  initial begin
    fd = $fopen("{vectors_name}", "r");
    if (fd == 0) begin $display("ERROR cannot open {vectors_name}"); $finish; end
    cycle = 0;
    count = $fscanf(fd, "%d %d %s\\n", a, b, late);
    while (count == 3) begin
      if (cycle > 0) CLK = 0;
      #{INPUT_CHANGE_NS};
      A = (late == "A") ? 0 : a;
      B = (late == "B") ? 0 : b;
      #{SAMPLE_PRECHARGE_NS - INPUT_CHANGE_NS:.4f} $display("S %0d p %b", cycle, Y);
      #{CLK_RISE_NS - SAMPLE_PRECHARGE_NS:.4f} CLK = 1;
      #{LATE_ARRIVAL_NS - CLK_RISE_NS:.4f};
      if (late == "A") A = 1;
      if (late == "B") B = 1;
      #{SAMPLE_EVALUATE_NS - LATE_ARRIVAL_NS:.4f} $display("S %0d e %b", cycle, Y);
      #{PERIOD_NS - SAMPLE_EVALUATE_NS:.4f};
      cycle = cycle + 1;
      count = $fscanf(fd, "%d %d %s\\n", a, b, late);
    end
    $finish;
  end
endmodule
"""


@dataclass
class ModelRun:
    samples: dict[tuple[int, str], str]          # (cycle, 'p'|'e') -> '0' '1' 'x'
    edges: list[tuple[float, str]]               # (time ns, new Y)


def run_icarus(model: Path, vectors_path: Path, run_dir: Path, cell: str = CELL) -> ModelRun:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    bench = run_dir / "functional_tb.v"
    bench.write_text(testbench(Path(vectors_path).resolve().as_posix(), cell))
    binary = run_dir / "functional_tb.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(Path(model).resolve()),
                               str(bench)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FunctionalError(f"iverilog failed on {model}: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "functional_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "ERROR" in ran.stdout:
        raise FunctionalError(f"vvp failed: see {run_dir / 'functional_tb.log'}")
    samples, edges = {}, []
    for line in ran.stdout.splitlines():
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
    corners: list[CornerResult]
    model_late_delays_ns: dict[str, float]

    @property
    def mismatches(self) -> list[str]:
        return [f"{result.corner}: {m}" for result in self.corners for m in result.mismatches]

    @property
    def passed(self) -> bool:
        return not self.mismatches


def _level(volts: float, vdd: float) -> str:
    if volts > HIGH_FRACTION * vdd:
        return "1"
    if volts < LOW_FRACTION * vdd:
        return "0"
    return "x"


def check(netlist: Path, model: Path, run_dir: Path, corners: tuple[str, ...] = ("typ", "slow"),
          cell: str = CELL, vectors: list[Vector] | None = None) -> FunctionalResult:
    """ngspice on `netlist` (a .subckt of the cell; CDL M lines are accepted) against the
    Verilog `model`, on one vector file, at each corner."""
    netlist, model, run_dir = Path(netlist), Path(model), Path(run_dir)
    for path in (netlist, model):
        if not path.is_file():
            raise FunctionalError(f"{path} does not exist")
    netlist_text = netlist.read_text()
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", netlist_text, re.I | re.M):
        raise FunctionalError(f"{netlist} has no .subckt {cell}")
    vectors_path = write_vectors(vectors or vector_sequence(), run_dir / "vectors.txt")
    vectors = read_vectors(vectors_path)          # both simulators read this one file
    model_run = run_icarus(model, vectors_path, run_dir / "icarus", cell)
    model_late = model_late_delays(model_run, vectors)
    late_inputs = {vectors[cycle].late: delay for cycle, delay in model_late.items()}
    results = []
    for corner in corners:
        result = CornerResult(corner)
        vdd = tech.CORNERS[corner]["vdd"]
        deck = spice_deck(netlist_text, vectors, corner, verilog_view.SPECIFY_SLEW_NS,
                          verilog_view.SPECIFY_LOAD_PF, cell)
        measured = ngspice.run(deck, run_dir / f"ngspice_{corner}", "functional")
        for cycle in range(len(vectors)):
            for phase in ("p", "e"):
                key = f"y_{cycle}_{phase}"
                if key not in measured:
                    raise FunctionalError(f"ngspice gave no {key} at {corner}: see {run_dir}")
                spice_level = _level(measured[key], vdd)
                model_level = model_run.samples.get((cycle, phase), "missing")
                if spice_level != model_level:
                    phase_name = "precharge" if phase == "p" else "evaluate"
                    result.mismatches.append(
                        f"cycle {cycle} {phase_name} ({vectors[cycle]}): netlist Y={spice_level} "
                        f"({measured[key]:.3f} V), model Y={model_level}")
        for cycle, vector in enumerate(vectors):
            if vector.late != "-":
                key = f"late_{cycle}"
                if key not in measured:
                    result.mismatches.append(f"cycle {cycle}: Y never rose after the late {vector.late}")
                else:
                    result.late_delays_ns[vector.late] = measured[key] * 1e9
        result.mismatches += _stack_order(result.late_delays_ns, late_inputs)
        results.append(result)
    return FunctionalResult(results, late_inputs)


def _stack_order(spice: dict[str, float], model: dict[str, float]) -> list[str]:
    """The late-arrival delays must rank A and B as the model does (A topmost: faster)."""
    if set(model) != {"A", "B"}:
        raise FunctionalError("the vectors need one late-A and one late-B cycle")
    if model["A"] == model["B"]:
        raise FunctionalError("the model's A->Y and B->Y delays are equal: it cannot tell the "
                              "stack order")
    if set(spice) != {"A", "B"}:
        return []   # already reported as a missing Y rise
    model_a_first = model["A"] < model["B"]
    spice_a_first = spice["A"] < spice["B"]
    if model_a_first == spice_a_first:
        return []
    return [f"stack order: netlist late-arrival delays A->Y {spice['A'] * 1e3:.1f} ps, "
            f"B->Y {spice['B'] * 1e3:.1f} ps; model A->Y {model['A'] * 1e3:.1f} ps, "
            f"B->Y {model['B'] * 1e3:.1f} ps (A and B swapped?)"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.functional",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--verilog", required=True, type=Path)
    parser.add_argument("--run-dir", required=True, type=Path)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--corners", nargs="+", default=["typ", "slow"], choices=sorted(tech.CORNERS))
    args = parser.parse_args(argv)
    result = check(args.netlist, args.verilog, args.run_dir, tuple(args.corners), args.cell)
    for corner in result.corners:
        delays = ", ".join(f"{pin}->Y {value * 1e3:.1f} ps" for pin, value in sorted(corner.late_delays_ns.items()))
        print(f"{corner.corner}: {'pass' if not corner.mismatches else 'FAIL'}; late arrival {delays}")
    for mismatch in result.mismatches:
        print(f"mismatch: {mismatch}", file=sys.stderr)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
