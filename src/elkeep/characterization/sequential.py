"""Sequential functional check: ngspice on a flop's netlist against its Verilog model in Icarus.

Generic over flop descriptions (elkeep.cells.description.Flop): the clock and its active
edge, the data inputs (next_state), the asynchronous clear and preset and the outputs
come from the description; the netlist's pins are matched by name from its .SUBCKT line.
A hand schematic (CDL, M lines) is accepted: its M lines become X calls of the kit's
MOS subcircuits (ngspice.subckt_from_cdl); Magic's extracted netlist is used as it is.

Events. One fixed sequence (`sequence`, built from the description, no random draw) of
PERIOD_NS cycles, each the clock's inactive half then its active half (the active edge
between them). Inputs change only at the middle of a half, CHANGE_NS from its start: a
quarter period from either clock edge, so data is set at least a quarter period before
the edge that captures it and changed at least a quarter period after it. For each asynchronous action
(clear to 0, preset to 1) of the description, from the state opposite to its value and
with the data inputs at that opposite value: asserted with the clock inactive (the
active edge comes while it is asserted) and released with the clock active (the flop
keeps the action's value until the next edge, which captures the data); asserted with the
clock active and released with the clock inactive (then the edge captures the data).
Before them, the captures: the data inputs changed to the other value with the clock
inactive (the master is open, the output must not follow), captured at the edge, changed
back with the clock active (the output must not follow), held through the inactive half,
captured at the next edge: a 0 and a 1. The first cycle sets the unknown starting state:
the first action asserted with the clock inactive and released with it active (a flop
without one: the first edge). Data levels are the first combination (fewest pins at 1)
whose next_state is 0 or 1 with clear and preset inactive; asserted levels the first
(fewest pins changed) that set one action alone.

Samples. Every output late in every half (LATE_SAMPLE_NS after its start, before the next
clock ramp), just before every input change (what the edge left) and EVENT_SAMPLE_NS after
it, from the first time the state is known. ngspice (kit models, each corner's VDD and temperature, every input a ramp of
SLEW_NS (20-80%), every output loaded with LOAD_PF) measures each; a level above 90% of
the corner's VDD is 1, below 10% is 0, between (the limits themselves included) x, and an
x fails. Icarus runs the same events on the Verilog model through a testbench written
from the same event list and prints the outputs at the same times. Every ngspice level
must equal Icarus' at every sample, at every corner (tech.CORNERS unless fewer are asked).

A sample ngspice did not measure, a measurement that is not a number, a missing tool, an
iverilog or vvp failure, a testbench output line that does not parse, a sample Icarus did
not print: SequentialError naming the cause, never a pass.

    python -m elkeep.characterization.sequential --cell NAME --netlist N --verilog V --run-dir D
"""
from __future__ import annotations

import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from elkeep import tech
from elkeep.cells.description import Flop
from elkeep.characterization import functional, ngspice
from elkeep.views import verilog as verilog_view

PERIOD_NS = 8.0                      # 125 MHz
HALF_NS = PERIOD_NS / 2
CHANGE_NS = HALF_NS / 2              # inputs change a quarter period from either clock edge
BEFORE_SAMPLE_NS = CHANGE_NS - 0.15  # just before a change (what the edge left)
EVENT_SAMPLE_NS = CHANGE_NS + 1.0    # shortly after a change (RESET_B->Q 0.49 ns at slow)
LATE_SAMPLE_NS = HALF_NS - 0.15      # late in the half, before the next clock ramp starts
SLEW_NS = verilog_view.SPECIFY_SLEW_NS    # every input's 20-80% slew
LOAD_PF = verilog_view.SPECIFY_LOAD_PF    # on every output
assert 0 < BEFORE_SAMPLE_NS < CHANGE_NS < EVENT_SAMPLE_NS < LATE_SAMPLE_NS < HALF_NS - SLEW_NS / 0.6 / 2


# A simulator failed or is missing, or an input (netlist, model, a simulator's output) is not
# usable: the functional check's error, raised by the pieces the two checks share.
SequentialError = functional.FunctionalError


@dataclass(frozen=True)
class Phase:
    """Half a clock cycle: the clock's level and the inputs changed at its middle."""
    clock: int
    change: tuple[tuple[str, int], ...] = ()


@dataclass(frozen=True)
class Sample:
    index: int
    time_ns: float
    where: str                       # the cycle, the clock level and what came before it
    expected: dict[str, int]         # the description's output levels (Flop.step)


@dataclass
class Sequence:
    """The events both simulators follow: (time ns, level) steps of every input, the first
    at 0 (the 50% point of a ramp of SLEW_NS), and the samples."""
    phases: list[Phase]
    events: dict[str, list[tuple[float, int]]]
    samples: list[Sample]
    state: int | None                # the description's state at the end
    levels: dict[str, int]           # the inputs at the end

    @property
    def stop_ns(self) -> float:
        return len(self.phases) * HALF_NS


# ---------------------------------------------------------------- the events

def _combinations(pins: tuple[str, ...]) -> list[dict[str, int]]:
    return [{pin: (number >> (len(pins) - 1 - i)) & 1 for i, pin in enumerate(pins)}
            for number in range(2 ** len(pins))]


def _value(flop: Flop, expression: str, levels: dict[str, int]) -> int:
    return flop._value(expression, levels) if expression else 0


@dataclass(frozen=True)
class Levels:
    """The input levels the sequence uses: `quiet` (clear and preset inactive), each
    action's asserted levels, the data levels giving next_state 0 and 1."""
    quiet: dict[str, int]
    asserted: dict[str, dict[str, int]]       # 'clear' / 'preset' -> levels of its pins
    data: dict[int, dict[str, int]]           # next state -> levels of the data pins


def actions(flop: Flop) -> list[tuple[str, int]]:
    """(field, value) of the description's asynchronous actions: clear 0, preset 1."""
    return [(name, value) for name, value in (("clear", 0), ("preset", 1)) if getattr(flop, name)]


def levels(flop: Flop) -> Levels:
    """The levels of `Levels`, each the first combination that gives it: the quiet and data
    levels with the fewest pins at 1, an action's with the fewest pins away from the quiet
    levels (then counting order); SequentialError if there is none."""
    pins = set(flop.inputs)
    asynchronous = tuple(p for p in flop.inputs
                         if re.search(rf"\b{p}\b", flop.clear) or re.search(rf"\b{p}\b", flop.preset))
    data = tuple(p for p in flop.inputs if p not in asynchronous)
    used = set(re.findall(r"[A-Za-z_]\w*", flop.next_state)) & pins
    if used & set(asynchronous):
        raise SequentialError(f"{flop.name}: next_state {flop.next_state!r} reads clear/preset pins "
                              f"{sorted(used & set(asynchronous))}: no sequence for that here")

    def first(candidates: list[dict[str, int]], want, base: dict[str, int], what: str) -> dict[str, int]:
        found = [c for c in candidates if want(c)]
        if not found:
            raise SequentialError(f"{flop.name}: no levels of {list(candidates[0])} give {what}")
        return min(found, key=lambda c: sum(c[p] != base.get(p, 0) for p in c))

    zeros = {p: 0 for p in data}
    quiet = first(_combinations(asynchronous), lambda c: not _value(flop, flop.clear, c | zeros)
                  and not _value(flop, flop.preset, c | zeros), {}, "clear and preset inactive") \
        if asynchronous else {}
    asserted = {}
    for name, _ in actions(flop):
        other = "preset" if name == "clear" else "clear"
        asserted[name] = first(_combinations(asynchronous),
                               lambda c, n=name, o=other: _value(flop, getattr(flop, n), c | zeros)
                               and not _value(flop, getattr(flop, o), c | zeros), quiet, f"{name} alone")
    data_levels = {v: first(_combinations(data),
                            lambda c, v=v: _value(flop, flop.next_state, quiet | c) == v, {}, f"next_state {v}")
                   for v in (0, 1)}
    return Levels(quiet, asserted, data_levels)


def walk(flop: Flop, initial: dict[str, int], phases: list[Phase]) -> Sequence:
    """The events and samples of these phases from these levels, and the description's
    state through them (Flop.step: at each active edge, after each change)."""
    clock = flop.clock
    active = 1 if flop.clock_edge == "rising" else 0
    now = dict(initial)
    events = {pin: [(0.0, now[pin])] for pin in (clock,) + flop.inputs}
    samples: list[Sample] = []
    state = None

    def sample(at: float, where: str) -> None:
        if state is not None:
            samples.append(Sample(len(samples), round(at, 6), where, flop.output_levels(state)))

    for number, phase in enumerate(phases):
        start = number * HALF_NS
        head = f"cycle {number // 2}, {clock}={phase.clock}"
        if number and phase.clock != now[clock]:
            now[clock] = phase.clock
            events[clock].append((start, phase.clock))
            state = flop.step(state, now, phase.clock == active)
        if phase.change:
            moved = ", ".join(f"{pin} {now[pin]}->{level}" for pin, level in phase.change)
            sample(start + BEFORE_SAMPLE_NS, f"{head}, {CHANGE_NS - BEFORE_SAMPLE_NS:g} ns before {moved}")
            now.update(phase.change)
            for pin, level in phase.change:
                events[pin].append((start + CHANGE_NS, level))
            state = flop.step(state, now, False)
            sample(start + EVENT_SAMPLE_NS, f"{head}, {EVENT_SAMPLE_NS - CHANGE_NS:g} ns after {moved}")
        sample(start + LATE_SAMPLE_NS, f"{head}, late")
    return Sequence(list(phases), events, samples, state, now)


def sequence(flop: Flop) -> Sequence:
    """The check's fixed event sequence (module docstring) for this description."""
    chosen = levels(flop)
    inactive, active = (0, 1) if flop.clock_edge == "rising" else (1, 0)
    kinds = actions(flop)
    initial = {flop.clock: inactive} | chosen.quiet | chosen.data[kinds[0][1] if kinds else 0]
    phases: list[Phase] = []

    def cycle(first: dict[str, int] | None = None, second: dict[str, int] | None = None) -> None:
        phases.append(Phase(inactive, tuple((first or {}).items())))
        phases.append(Phase(active, tuple((second or {}).items())))

    def now() -> Sequence:
        return walk(flop, initial, phases)

    def asynchronous(name: str, value: int) -> None:
        on, data = chosen.asserted[name], chosen.data[1 - value]
        current = now()
        if current.state != 1 - value or any(current.levels[p] != level for p, level in data.items()):
            cycle(data)                          # the edge captures the opposite value
        cycle(on, chosen.quiet)     # asserted, clock inactive; the edge under it; released, clock active
        cycle(None, on)             # the edge captures the data; asserted, clock active
        cycle(chosen.quiet, None)   # released, clock inactive; the edge captures the data

    def captures() -> None:
        state = now().state
        # changed (clock inactive), captured, changed back (clock active): the output holds
        cycle(chosen.data[1 - state], chosen.data[state])
        # held through the inactive half; the edge captures it; changed (clock active)
        cycle(None, chosen.data[1 - state])
        cycle()                                  # the edge captures it

    # the state is unknown until the first action (asserted, the edge under it, released) or edge
    cycle(chosen.asserted[kinds[0][0]], chosen.quiet) if kinds else cycle()
    captures()
    for kind in kinds:
        asynchronous(*kind)
    return now()


# ---------------------------------------------------------------- ngspice

def _key(pin: str, sample: Sample) -> str:
    return f"{pin.lower()}_{sample.index}"


def spice_deck(netlist_text: str, flop: Flop, events: Sequence, corner: str,
               slew_ns: float = SLEW_NS, load_pf: float = LOAD_PF) -> str:
    vdd = tech.CORNERS[corner]["vdd"]
    ramp = slew_ns / 0.6    # 20-80% slew -> full ramp
    lines = [f"* sequential check of {flop.name} at {corner}", ngspice.corner_header(corner),
             ngspice.subckt_from_cdl(netlist_text), functional.instance_line(netlist_text, flop),
             f"Vsupply {functional._node(flop.supplies[0])} 0 {vdd}"]
    for pin, steps in events.events.items():
        lines.append(f"V{functional._node(pin)} {functional._node(pin)} 0 "
                     f"PWL({functional._pwl(steps, vdd, ramp)})")
    lines += [f"C{functional._node(pin)} {functional._node(pin)} 0 {load_pf}p" for pin in flop.outputs]
    lines.append(f".tran 1p {events.stop_ns}n 0 {functional.max_step_ps(slew_ns):.4g}p")
    for sample in events.samples:
        for pin in flop.outputs:
            lines.append(f".meas tran {_key(pin, sample)} find v({functional._node(pin)}) "
                         f"at={sample.time_ns:.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- Icarus

def testbench(flop: Flop, events: Sequence) -> str:
    """A testbench that drives the model with the same events and prints
    `S <sample> <output levels>` at each sample time, then END."""
    pins = (flop.clock,) + flop.inputs
    outputs = tuple(flop.outputs)
    timeline = sorted([(at, 0, f"{pin} = {level};") for pin, steps in events.events.items()
                       for at, level in steps[1:]]
                      + [(sample.time_ns, 1, f'$display("S {sample.index}{" %b" * len(outputs)}", '
                                             f'{", ".join(outputs)});') for sample in events.samples])
    body, now = [], 0.0
    for at, _, statement in timeline:
        body.append(f"    #{at - now:.4f} {statement}")
        now = at
    initial = ", ".join(f"{pin} = {events.events[pin][0][1]}" for pin in pins)
    ports = ", ".join(f".{pin}({pin})" for pin in pins + outputs)
    lines = ["`timescale 1ns/1ps", "module sequential_tb;", f"  reg {initial};",
             f"  wire {', '.join(outputs)};", f"  {flop.name} dut ({ports});", "  initial begin",
             *body, '    $display("END");', "    $finish(0);", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_samples(stdout: str, flop: Flop, events: Sequence, source: str = "") -> dict[tuple[int, str], str]:
    """(sample, output) -> '0' '1' 'x' 'z' from the testbench's output. A line that is not
    `S <sample> <level per output>` or the closing END, a sample printed twice or never,
    no END: SequentialError naming it."""
    outputs = tuple(flop.outputs)
    pattern = re.compile(rf"S (\d+){' ([01xzXZ])' * len(outputs)}")
    samples: dict[tuple[int, str], str] = {}
    lines = stdout.splitlines()
    where = f" ({source})" if source else ""
    for number, line in enumerate(lines, 1):
        if line == "END" and number == len(lines):
            break
        match = pattern.fullmatch(line)
        if not match:
            raise SequentialError(f"Icarus output line {number} {line!r} is not `S <sample>"
                                  f"{' <level>' * len(outputs)}` nor the closing END{where}")
        index = int(match.group(1))
        if (index, outputs[0]) in samples:
            raise SequentialError(f"Icarus printed sample {index} twice{where}")
        samples.update({(index, pin): level.lower() for pin, level in zip(outputs, match.groups()[1:])})
    else:
        raise SequentialError(f"Icarus output ends without END: the testbench did not finish{where}")
    missing = [sample.index for sample in events.samples if (sample.index, outputs[0]) not in samples]
    extra = sorted({index for index, _ in samples} - {sample.index for sample in events.samples})
    if missing or extra:
        raise SequentialError(f"Icarus samples: missing {missing}, unknown {extra}{where}")
    return samples


def run_model(model: Path, flop: Flop, events: Sequence, run_dir: Path) -> dict[tuple[int, str], str]:
    """The model's samples (parse_samples) from Icarus in run_dir."""
    stdout = functional.run_bench(model, testbench(flop, events), run_dir, "sequential_tb")
    return parse_samples(stdout, flop, events, str(Path(run_dir) / "sequential_tb.log"))


# ---------------------------------------------------------------- the verdict

@dataclass
class CornerResult:
    corner: str
    mismatches: list[str] = field(default_factory=list)
    seconds: float = 0.0             # ngspice's wall time at this corner


@dataclass
class SequentialResult:
    cell: str
    samples: int
    corners: list[CornerResult]

    @property
    def mismatches(self) -> list[str]:
        return [f"{result.corner}: {m}" for result in self.corners for m in result.mismatches]

    @property
    def passed(self) -> bool:
        """No mismatch at any corner, and at least one corner checked."""
        return bool(self.corners) and not self.mismatches


def corner_result(corner: str, flop: Flop, events: Sequence, measured: dict[str, float],
                  model: dict[tuple[int, str], str], where: str = "") -> CornerResult:
    """The verdict at one corner: every output at every sample a level (functional._level
    at the corner's VDD) equal to the model's; an x fails. A sample ngspice or the model
    did not give, or a measurement that is not a finite number, raises SequentialError."""
    result = CornerResult(corner)
    vdd = tech.CORNERS[corner]["vdd"]
    at = f" ({where})" if where else ""
    for sample in events.samples:
        for pin in flop.outputs:
            key = _key(pin, sample)
            try:
                volts = measured[key]
            except KeyError as error:
                raise SequentialError(f"ngspice gave no {key} ({pin} at {sample.time_ns:g} ns, {sample.where}) "
                                      f"at {corner}: {error}{at}") from None
            if not isinstance(volts, (int, float)) or not math.isfinite(volts):
                raise SequentialError(f"ngspice gave {key} = {volts!r} at {corner}, not a number{at}")
            if (sample.index, pin) not in model:
                raise SequentialError(f"the model gave no {pin} at sample {sample.index}{at}")
            spice, wanted = functional._level(volts, vdd), model[(sample.index, pin)]
            if spice != wanted or spice == "x":
                result.mismatches.append(f"sample {sample.index} at {sample.time_ns:g} ns ({sample.where}): "
                                         f"netlist {pin}={spice} ({volts:.6f} V), model {pin}={wanted}")
    return result


# ---------------------------------------------------------------- the check

@dataclass
class Request:
    """One sequential check: `netlist` against `model` at `corners`, in `run_dir`."""
    netlist: Path
    model: Path
    run_dir: Path
    cell: Flop
    corners: tuple[str, ...] = tuple(tech.CORNERS)


@dataclass
class _Prepared:
    request: Request
    netlist_text: str
    events: Sequence
    model: dict[tuple[int, str], str]


def _prepare(request: Request) -> _Prepared:
    """The inputs checked and the model run (Icarus)."""
    model, cell = Path(request.model), request.cell
    netlist_text = functional.read_inputs(Path(request.netlist), model, cell, request.corners)
    events = sequence(cell)
    return _Prepared(request, netlist_text, events, run_model(model, cell, events, Path(request.run_dir) / "icarus"))


def _simulate(prepared: _Prepared, corner: str) -> tuple[ngspice.Measurements, float]:
    """ngspice at one corner: its measurements and wall seconds."""
    request = prepared.request
    deck = spice_deck(prepared.netlist_text, request.cell, prepared.events, corner)
    started = time.monotonic()
    try:
        measured = ngspice.run(deck, Path(request.run_dir) / f"ngspice_{corner}", "sequential")
    except FileNotFoundError as error:
        raise SequentialError(f"ngspice: {error.filename} not found ({error.strerror})") from None
    except RuntimeError as error:
        raise SequentialError(str(error)) from None
    return measured, time.monotonic() - started


def check_many(requests: list[Request], jobs: int = 1) -> list[SequentialResult | SequentialError]:
    """check() of each request, every ngspice run of all of them (one per request and
    corner) in one pool, `jobs` at a time (functional.pooled). In the requests' places: the
    result, or the SequentialError that stopped that request; the others go on."""
    def verdict(prepared: _Prepared, simulated: dict[str, tuple[ngspice.Measurements, float]]) -> SequentialResult:
        request = prepared.request
        corners = []
        for corner, (values, seconds) in simulated.items():
            corners.append(corner_result(corner, request.cell, prepared.events, values, prepared.model,
                                         f"see {Path(request.run_dir) / f'ngspice_{corner}'}"))
            corners[-1].seconds = seconds
        return SequentialResult(request.cell.name, len(prepared.events.samples), corners)

    return functional.pooled(requests, _prepare, _simulate, verdict, jobs)


def check(netlist: Path, model: Path, run_dir: Path, cell: Flop,
          corners: tuple[str, ...] = tuple(tech.CORNERS), jobs: int = 1) -> SequentialResult:
    """ngspice on `netlist` (a .subckt of the flop; CDL M lines are accepted) against the
    Verilog `model`, on the description's event sequence, at each corner (`jobs` at a time)."""
    result = check_many([Request(Path(netlist), Path(model), Path(run_dir), cell, tuple(corners))], jobs)[0]
    if isinstance(result, SequentialError):
        raise result
    return result


def report_lines(cell: Flop, result: SequentialResult) -> list[str]:
    """What the command line prints of a result: the samples, each corner and its seconds."""
    return [f"{cell.name}: {result.samples} samples of {', '.join(cell.outputs)} over "
            f"{len(sequence(cell).phases) // 2} cycles at {1e3 / PERIOD_NS:.0f} MHz"] + \
        [f"{corner.corner}: {'pass' if not corner.mismatches else 'FAIL'} ({corner.seconds:.1f} s ngspice)"
         for corner in result.corners]


def main(argv: list[str] | None = None) -> int:
    from elkeep.cells import flop, flops
    return functional.cli_main(argv, "elkeep.characterization.sequential", __doc__,
                               f"a flop of elkeep.cells.flops(): {', '.join(flops())}", flop, check, report_lines)


if __name__ == "__main__":
    sys.exit(main())
