"""The keeper noise rule on a cell's netlist, the keeper width search, the keeper curve
and reports/keeper.md, for every domino cell from its description.

Noise rule (Jung, Kim, Kang, dual-Vt domino, section 2.1, re-run at 1.2 V): the inputs of
the topmost NMOS (description.topmost, directly at the dynamic node) at 0.24 V (20% of
1.2 V), the other data inputs and CLK at 1.2 V, the dynamic node precharged; the gate
fails if Y rises above 0.12 V (10% of 1.2 V). The rule runs at a 1.2 V supply at every
corner: a corner gives the models and the temperature (tt 25 C, ss 125 C), as issue 2
states the rule. The keeper is the narrowest that passes at both corners.

Each check is an operating point with .nodeset of the dynamic node high (the state the
rule is about), confirmed by a transient that precharges the node with CLK low, raises
CLK and runs 1 us with the noisy inputs held: the check passes only if Y stays at or
below 0.12 V in both. The DC point alone could in principle be a state the gate never
reaches from precharge; the transient checks Y in the state reached from precharge too.
A failed ngspice run raises (ngspice.run's RuntimeError); a Y that ngspice did not
measure or print as one finite number, and a .nodeset that ngspice ignored, raise
CheckNotRun naming it: never a default value.

The keeper is the PMOS whose gate is Y and whose drain is the dynamic node (the net that
drives the output inverter), both found in the netlist. Widths are tried in a copy of
the netlist with the keeper's w=, and its diffusion areas and perimeters, replaced
consistently. A hand schematic (CDL, M lines) is accepted: its M lines become X calls.

The keeper curve: for each of REPORT_WIDTHS the DC level of the topmost inputs (all at
one level) that lifts Y to 0.12 V, the evaluation time and the average power.

    python -m elkeep.characterization.keeper report --cell all --run-dir build/keeper \
        --out reports/keeper.md
    python -m elkeep.characterization.keeper search --cell NAME [--netlist N] --run-dir build/keeper
"""
from __future__ import annotations

import argparse
import concurrent.futures
import hashlib
import math
import re
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from elkeep.files import write_text_atomic
from elkeep import tech
from elkeep.cells.description import Domino
from elkeep.characterization import ngspice
from elkeep.signoff.pex import subckt_pins

NOMINAL_VDD = 1.20
RULE_VDD = NOMINAL_VDD                # the rule's supply, at every corner (models, temperature)
NOISE_INPUT = 0.20 * NOMINAL_VDD      # 0.24 V on the topmost input
NOISE_LIMIT = 0.10 * NOMINAL_VDD      # Y above 0.12 V fails
RULE_CORNERS = ("typ", "slow")
SETTLE_TIME = 1e-6                    # transient after CLK rises, noisy input held
MAX_SEARCH_STEPS = 400                # widths tried above Act.a (2 um on the 0.005 grid)

# Report conditions (stated in the report).
REPORT_WIDTHS = (0.15, 0.20, 0.25, 0.30, 0.40, 0.50, 0.60, 0.80, 1.00)
BISECTION_STEPS = 16
INPUT_SLEW = 0.1e-9                   # 20-80 %; ramp = slew / 0.6 as the kit's Liberty
LOAD = 10e-15

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
       "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    """'0.15u' -> 1.5e-7; plain numbers as they are."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SI.get(match.group(2) or "", 1.0)


def net_base(net: str) -> str:
    """Net name without Magic's extresist node suffix ('DYN.t2' -> 'DYN')."""
    return re.sub(r"\.[tn]\d+$", "", net)


@dataclass
class Mos:
    """One MOS subcircuit call of the netlist: line index, name, nets, model, parameters."""
    index: int
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict[str, str]

    @property
    def is_pmos(self) -> bool:
        return self.model.endswith("pmos")


def _mos_devices(lines: list[str]) -> list[Mos]:
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        models = [i for i, word in enumerate(words) if re.fullmatch(r"sg13_(lv|hv)_[np]mos", word)]
        if not words or words[0][0] not in "Xx" or models != [5]:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append(Mos(index, words[0], *words[1:5], words[5], params))
    return devices


def mos_devices(text: str) -> list[Mos]:
    """The MOS calls of a netlist (CDL M lines read as X calls)."""
    return _mos_devices(_flat_lines(ngspice.subckt_from_cdl(text)))


def _flat_lines(text: str) -> list[str]:
    """Lines with '+' continuations joined (comments kept as lines)."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw)
    return lines


class KeeperNotFound(ValueError):
    """The netlist has no single PMOS with gate Y and drain at the dynamic node."""


def netlist_text(path: Path) -> str:
    """A netlist file's text, CDL M lines turned into X calls (an extracted netlist as it is)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist {path} does not exist")
    return ngspice.subckt_from_cdl(path.read_text())


def dynamic_node(text: str, output: str = "Y") -> str:
    """The dynamic node: the one net driving the output inverter (gates of devices on Y)."""
    devices = _mos_devices(_flat_lines(ngspice.subckt_from_cdl(text)))
    drivers = {mos.gate for mos in devices
               if output in (net_base(mos.drain), net_base(mos.source))
               and net_base(mos.gate) != output}
    if len({net_base(net) for net in drivers}) != 1:
        raise KeeperNotFound(f"expected one net driving {output}, found {sorted(drivers)}")
    return sorted(drivers)[0]


def find_keeper(text: str, output: str = "Y", supply: str = "VDD") -> tuple[Mos, str]:
    """The keeper (PMOS, gate Y, VDD at one end, the dynamic node at the other) and the
    dynamic node's net name as the keeper's drain has it. Line indices are those of
    _flat_lines(subckt_from_cdl(text))."""
    dyn = net_base(dynamic_node(text, output))
    keepers = []
    for mos in _mos_devices(_flat_lines(ngspice.subckt_from_cdl(text))):
        if not mos.is_pmos or net_base(mos.gate) != output:
            continue
        for drain, rail in ((mos.drain, mos.source), (mos.source, mos.drain)):
            if net_base(drain) == dyn and net_base(rail) == supply:
                keepers.append((mos, drain))
    if len(keepers) != 1:
        raise KeeperNotFound(
            f"expected one PMOS with gate {output} between {supply} and the dynamic node {dyn}; "
            f"found {[mos.name for mos, _ in keepers]}")
    return keepers[0]


def drawn_keeper_width(netlist: Path, output: str = "Y", supply: str = "VDD") -> float:
    """The keeper's w= in the netlist, in um (rounded to the 1 nm database unit)."""
    mos, _ = find_keeper(netlist_text(netlist), output, supply)
    return round(spice_number(mos.params["w"]) * 1e6, 3)


def with_keeper_width(text: str, width: float | None, output: str = "Y", supply: str = "VDD") -> str:
    """The netlist (CDL M lines as X calls) with the keeper at `width` um, or without a
    keeper if width is None.

    Diffusion area scales with width at fixed diffusion length; perimeter changes by
    twice the width change (the extracted perimeters include the gate edge), not below 0.
    """
    text = ngspice.subckt_from_cdl(text)
    mos, _ = find_keeper(text, output, supply)
    lines = _flat_lines(text)
    if width is None:
        lines[mos.index] = "* keeper removed: " + lines[mos.index]
        return "\n".join(lines) + "\n"
    old = spice_number(mos.params["w"])
    new = width * 1e-6
    params = dict(mos.params)
    params["w"] = f"{width:.3f}u"
    for area in ("ad", "as"):
        if area in params:
            params[area] = f"{spice_number(params[area]) * 1e12 * new / old:.6g}p"
    for perimeter in ("pd", "ps"):
        if perimeter in params:
            value = max(spice_number(params[perimeter]) + 2 * (new - old), 0.0)
            params[perimeter] = f"{value * 1e6:.6g}u"
    words = [mos.name, mos.drain, mos.gate, mos.source, mos.bulk, mos.model]
    words += [f"{key}={value}" for key, value in params.items()]
    lines[mos.index] = " ".join(words)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the bench

def _pins(text: str, cell: str) -> list[str]:
    try:
        return subckt_pins(text, cell)
    except KeyError:
        raise ValueError(f"netlist has no .subckt {cell}") from None


def _bench(text: str, cell: Domino, corner: str, netlist_file: str, vdd: float) -> str:
    """Deck head: the corner's models and temperature, the cell as x1 with its pins on
    nodes of their own names except the topmost data pins, which share the node `noise`
    (one source drives them all), VSS on ground, the supply at `vdd`."""
    pins = _pins(text, cell.name)
    missing = [pin for pin in cell.pins if pin not in pins]
    extra = [pin for pin in pins if pin not in cell.pins]
    if missing or extra:
        raise ValueError(f".subckt {cell.name} pins {pins} differ from the description's "
                         f"{list(cell.pins)} (missing {missing}, extra {extra})")
    supply, ground = cell.supplies

    def node(pin: str) -> str:
        return "0" if pin == ground else "noise" if pin in cell.topmost else pin

    return (f"* {cell.name} at {corner}, {vdd} V\n" + ngspice.corner_header(corner, vdd) +
            f".include {netlist_file}\n"
            f"x1 {' '.join(node(pin) for pin in pins)} {cell.name}\n"
            f"vdd {supply} 0 {vdd}\n")


def _others(cell: Domino, vdd: float) -> str:
    """The non-topmost data pins and the clock at VDD."""
    return "".join(f"v{pin} {pin} 0 {vdd}\n" for pin in cell.data_pins if pin not in cell.topmost)


class CheckNotRun(RuntimeError):
    """A keeper measurement ngspice did not make, or printed in a form not read as one
    finite number; a run whose state is not the rule's (the .nodeset ignored); an
    evaluation delay the bench could not measure."""


_MEASURED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=(.*)$", re.I)


def measurements(log: str, keys: tuple[str, ...], where: str) -> dict[str, float]:
    """Each of `keys` from an ngspice log: exactly one line 'key = number', the number the
    whole rest of the line and finite. Anything else raises CheckNotRun naming the key."""
    found: dict[str, list[str]] = {key: [] for key in keys}
    for line in log.splitlines():
        match = _MEASURED.match(line)
        if match and match.group(1).lower() in found:
            found[match.group(1).lower()].append(match.group(2).strip())
    values = {}
    for key, texts in found.items():
        if not texts:
            raise CheckNotRun(f"{where}: ngspice made no {key}")
        if len(texts) > 1:
            raise CheckNotRun(f"{where}: ngspice printed {key} {len(texts)} times: {texts}")
        try:
            value = float(texts[0])
        except ValueError:
            raise CheckNotRun(f"{where}: {key} = {texts[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise CheckNotRun(f"{where}: {key} = {texts[0]!r} is not a finite number")
        values[key] = value
    return values


def _run(deck: str, run_dir: Path, name: str, keys: tuple[str, ...]) -> dict[str, float]:
    """ngspice.run (a failed run raises), then `keys` read from its log (measurements);
    a .nodeset that ngspice ignored (it only warns) raises."""
    ngspice.run(deck, run_dir, name)
    log_path = run_dir / f"{name}.out"
    log = log_path.read_text()
    if "Nodeset on non-existent node" in log:
        raise CheckNotRun(f"{name}: ngspice ignored the .nodeset of the dynamic node: see {log_path}")
    return measurements(log, keys, f"{name} (see {log_path})")


def _write_netlist(text: str, run_dir: Path, name: str) -> str:
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.spice"
    path.write_text(ngspice.subckt_from_cdl(text))
    return path.name


@dataclass
class NoiseResult:
    corner: str
    y_dc: float
    y_tran: float

    @property
    def passed(self) -> bool:
        return self.y_dc <= NOISE_LIMIT and self.y_tran <= NOISE_LIMIT

    @property
    def worst(self) -> float:
        return max(self.y_dc, self.y_tran)


def noise_check(text: str, cell: Domino, corner: str, run_dir: Path, name: str,
                level: float = NOISE_INPUT) -> NoiseResult:
    """Y under the noise rule at one corner, the topmost inputs at `level` (the rule's
    0.24 V unless given): DC from precharge (.nodeset) and transient. A run that fails, or
    a Y that ngspice did not measure or print as one finite number, raises (CheckNotRun or
    ngspice's RuntimeError) naming it."""
    run_dir = Path(run_dir)
    netlist = _write_netlist(text, run_dir, name)
    dyn = dynamic_node(text, cell.output)
    vdd = RULE_VDD
    head = _bench(text, cell, corner, netlist, vdd)
    ramp = INPUT_SLEW / 0.6
    sources = f"vnoise noise 0 {level}\n" + _others(cell, vdd) + f"cload {cell.output} 0 {LOAD}\n"
    out = f"v({cell.output})"
    # DC: CLK high, the dynamic node set high as the precharge left it.
    dc_deck = (head + sources + f"v{cell.clock} {cell.clock} 0 {vdd}\n.nodeset v(x1.{dyn})={vdd}\n"
               f'.control\nop\necho "y_dc = $&{out}"\n.endc\n.end\n')
    # Transient: precharge with CLK low (operating point at t=0), then CLK rises at 2 ns.
    stop = SETTLE_TIME + 2e-9
    tran_deck = (head + sources + f"v{cell.clock} {cell.clock} 0 pwl(0 0 2n 0 {2e-9 + ramp} {vdd})\n"
                 f".control\ntran 1n {stop}\nmeas tran y_tran find {out} at={stop}\n.endc\n.end\n")
    y_dc = _run(dc_deck, run_dir, f"{name}_dc", ("y_dc",))["y_dc"]
    y_tran = _run(tran_deck, run_dir, f"{name}_tran", ("y_tran",))["y_tran"]
    return NoiseResult(corner, y_dc, y_tran)


@dataclass
class KeeperResult:
    """The narrowest passing keeper width (um) and every width tried on the way."""
    width: float | None
    tried: list[tuple[float, dict[str, NoiseResult]]] = field(default_factory=list)

    @property
    def found(self) -> bool:
        return self.width is not None


def _grid_steps(value: float, grid: float) -> int:
    return round(value / grid)


def narrowest_keeper(netlist: Path, cell: Domino, run_dir: Path,
                     max_steps: int = MAX_SEARCH_STEPS) -> KeeperResult:
    """Search keeper widths from Act.a upward on the layout grid; first width passing at
    both corners wins. Limited by count (max_steps grid steps); width None if none passed."""
    text = netlist_text(netlist)
    grid = tech.rule("grid")
    start = _grid_steps(tech.rule("Act.a"), grid)
    result = KeeperResult(None)
    for step in range(start, start + max_steps + 1):
        width = round(step * grid, 3)
        trial = with_keeper_width(text, width, cell.output, cell.supplies[0])
        checks = {corner: noise_check(trial, cell, corner, Path(run_dir), f"noise_{width:.3f}_{corner}")
                  for corner in RULE_CORNERS}
        result.tried.append((width, checks))
        if all(check.passed for check in checks.values()):
            result.width = width
            break
    return result


def lifting_input_level(text: str, cell: Domino, corner: str, run_dir: Path, name: str) -> float | None:
    """DC level of the topmost inputs (all at one level) that lifts Y to 0.12 V, the other
    data inputs and CLK at VDD: bisection over 0..VDD with a fixed step count, each an
    operating point from precharge (.nodeset). None if Y, measured with the topmost inputs
    at VDD, stays at or below 0.12 V; a missing or garbled measurement of that Y or of the
    result raises CheckNotRun naming it."""
    run_dir = Path(run_dir)
    netlist = _write_netlist(text, run_dir, name)
    dyn = dynamic_node(text, cell.output)
    vdd = RULE_VDD
    out = f"v({cell.output})"
    deck = _bench(text, cell, corner, netlist, vdd)
    deck += "vnoise noise 0 0\n" + _others(cell, vdd)
    deck += f"v{cell.clock} {cell.clock} 0 {vdd}\n.nodeset v(x1.{dyn})={vdd}\n"
    # Bisection state lives in the const plot: every op makes a new current plot.
    deck += (".control\nsetplot const\n"
             f"alter vnoise dc = {vdd}\nop\n"
             f'echo "y_at_vdd = $&{out}"\nsetplot const\n'
             f"let lo = 0\nlet hi = {vdd}\nlet k = 0\n"
             f"while k < {BISECTION_STEPS}\n"
             "  let mid = (const.lo + const.hi) / 2\n"
             "  alter vnoise dc = $&const.mid\n"
             "  op\n"
             f"  if {out} > {NOISE_LIMIT}\n    let const.hi = const.mid\n"
             "  else\n    let const.lo = const.mid\n  end\n"
             "  let const.k = const.k + 1\nend\n"
             'echo "a_lift = $&const.hi"\n.endc\n.end\n')
    results = _run(deck, run_dir, name, ("y_at_vdd", "a_lift"))
    if results["y_at_vdd"] <= NOISE_LIMIT:
        return None
    return results["a_lift"]


def _report_bench():
    """The reports' bench (elkeep.characterization.compare), imported when the curve is
    measured: the noise rule and the search do not need it."""
    from elkeep.characterization import compare
    return compare


def _bench_conditions(corner: str):
    """The report's slew and load with the kit Liberty's thresholds (compare's bench)."""
    compare = _report_bench()
    return replace(compare.kit_conditions(corner), slew_ns=INPUT_SLEW * 1e9, load_pf=LOAD * 1e12)


def evaluation_levels(text: str, cell: Domino | str) -> tuple[str, str, dict[str, int]]:
    """(subckt name, clock, data pin -> level) of the evaluation: a description's
    evaluation_state, else every data input at 1; a bare
    subckt name means every pin but CLK, Y, VDD and VSS is a data input at 1."""
    if isinstance(cell, Domino):
        state = cell.evaluation_state or (1,) * len(cell.data_pins)
        return cell.name, cell.clock, dict(zip(cell.data_pins, state))
    return cell, "CLK", {pin: 1 for pin in _pins(text, cell) if pin not in ("CLK", "Y", "VDD", "VSS")}


def evaluation_time(text: str, cell: Domino | str, corner: str, run_dir: Path, name: str) -> float:
    """CLK rise 50% to Y rise 50% at the evaluation levels, from precharge; INPUT_SLEW, LOAD.
    A delay the bench could not measure (its CompareError: no crossing, Y not settled
    before the edge, ngspice's time step too small at every retry) raises CheckNotRun with
    the bench's cause; a failed ngspice run raises ngspice.run's RuntimeError."""
    compare = _report_bench()
    period = compare.CLOCK_PERIOD
    text = ngspice.subckt_from_cdl(text)
    subckt, clock, levels = evaluation_levels(text, cell)
    output = cell.output if isinstance(cell, Domino) else "Y"
    stimulus = {pin: (level, []) for pin, level in levels.items()} | {clock: (0, [period])}
    try:
        return compare.arc(text, subckt, output, stimulus, _bench_conditions(corner),
                           (clock, "rise", period), "rise", Path(run_dir), name).delay
    except compare.CompareError as error:
        raise CheckNotRun(f"evaluation time {name} at {corner}: {error}") from error


def average_power(text: str, cell: Domino | str, corner: str, run_dir: Path, name: str) -> float:
    """Average supply power at 500 MHz: CLK 50% duty (low = precharge); the inputs at 1 in
    the evaluation levels are 1 in even cycles and 0 in odd ones (the others stay 0),
    changing 0.4 of the precharge half into it; Y evaluates every other cycle (compare's
    bench: one cycle of warm-up, then its average)."""
    compare = _report_bench()
    period = compare.CLOCK_PERIOD
    text = ngspice.subckt_from_cdl(text)
    subckt, clock, levels = evaluation_levels(text, cell)
    output = cell.output if isinstance(cell, Domino) else "Y"
    cycles = compare.WARMUP_CYCLES + compare.POWER_CYCLES
    changes = [0.4 * period / 2 + k * period for k in range(1, cycles)]
    stimulus = {pin: (1, changes) if level else (0, []) for pin, level in levels.items()}
    stimulus[clock] = compare.clocked(0, cycles)
    return compare.average_power(text, subckt, output, stimulus, _bench_conditions(corner),
                                 Path(run_dir), name).supply


# ---------------------------------------------------------------- the report

@dataclass
class CurvePoint:
    width: float
    lifting: dict[str, float | None]     # corner -> topmost input level lifting Y to 0.12 V
    evaluation: float                    # s, typ
    power: float                         # W, typ


@dataclass
class CellKeeper:
    """Everything reports/keeper.md says about one cell."""
    cell: Domino
    netlist: Path
    drawn: float
    search: KeeperResult
    no_keeper: dict[str, NoiseResult]
    curve: list[CurvePoint]

    @property
    def equal(self) -> bool:
        return self.search.found and abs(self.drawn - self.search.width) < 1e-6

    @property
    def worst(self) -> float | None:
        """Worst Y (V) over the corners and both checks at the narrowest passing width, None
        if no width passed. The width's checks must be in the search's tries, at every
        corner of RULE_CORNERS."""
        if not self.search.found:
            return None
        checks = [checks for width, checks in self.search.tried if width == self.search.width]
        if len(checks) != 1:
            raise ValueError(f"{self.cell.name}: the search tried the narrowest width "
                             f"{self.search.width} um {len(checks)} times")
        missing = [corner for corner in RULE_CORNERS if corner not in checks[0]]
        if missing:
            raise ValueError(f"{self.cell.name}: no check at {missing} for {self.search.width} um")
        return max(checks[0][corner].worst for corner in RULE_CORNERS)


_CELLS_MEASURED: dict[tuple, CellKeeper] = {}


def measure(cell: Domino, netlist: Path, run_dir: Path,
            widths: tuple[float, ...] = REPORT_WIDTHS, progress: bool = False, jobs: int = 1) -> CellKeeper:
    """The search, the keeper-less check and the curve of one cell; progress: a line per
    step (the search, each width of the curve). `jobs` runs at a time (one ngspice thread
    each): the search (its widths one after another), each corner's keeper-less check and
    each run of the curve. Cached for the life of the process per description, netlist
    text and widths (the tests of the rule and the report's regeneration share the runs)."""
    netlist, run_dir = Path(netlist), Path(run_dir)
    began = time.monotonic()
    text = netlist_text(netlist)
    key = (repr(cell), hashlib.sha256(text.encode()).hexdigest(), tuple(widths))
    if key in _CELLS_MEASURED:
        return replace(_CELLS_MEASURED[key], netlist=netlist)
    drawn = drawn_keeper_width(netlist, cell.output, cell.supplies[0])
    none = with_keeper_width(text, None, cell.output, cell.supplies[0])
    trials = {width: with_keeper_width(text, width, cell.output, cell.supplies[0]) for width in widths}
    curve_dir = run_dir / "curve"
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        # the longest runs first: the search, then the power runs (ten clock cycles each)
        search = pool.submit(narrowest_keeper, netlist, cell, run_dir / "search")
        power = {width: pool.submit(average_power, trial, cell, "typ", curve_dir, f"power_{width:.3f}")
                 for width, trial in trials.items()}
        no_keeper = {corner: pool.submit(noise_check, none, cell, corner, run_dir / "search", f"noise_none_{corner}")
                     for corner in RULE_CORNERS}
        lifting = {(width, corner): pool.submit(lifting_input_level, trial, cell, corner, curve_dir,
                                                f"lift_{width:.3f}_{corner}")
                   for width, trial in trials.items() for corner in RULE_CORNERS}
        evaluation = {width: pool.submit(evaluation_time, trial, cell, "typ", curve_dir, f"eval_{width:.3f}")
                      for width, trial in trials.items()}
        found = search.result()
        if progress:
            print(f"{cell.name}: search done, {len(found.tried)} widths tried "
                  f"({time.monotonic() - began:.0f} s)", flush=True)
        curve = []
        for number, width in enumerate(widths, start=1):
            curve.append(CurvePoint(width, {corner: lifting[(width, corner)].result() for corner in RULE_CORNERS},
                                    evaluation[width].result(), power[width].result()))
            if progress:
                print(f"{cell.name}: curve {number}/{len(widths)} widths ({time.monotonic() - began:.0f} s)",
                      flush=True)
        result = CellKeeper(cell, netlist, drawn, found, {corner: no_keeper[corner].result() for corner in RULE_CORNERS},
                            curve)
    _CELLS_MEASURED[key] = result
    return result


def _volts(volts: float) -> str:
    return f"{volts:.3g}"


def _cell_section(result: CellKeeper) -> list[str]:
    cell, search = result.cell, result.search
    others = [pin for pin in cell.data_pins if pin not in cell.topmost]
    topmost = ", ".join(cell.topmost)
    lifted = topmost if len(cell.topmost) <= 2 else "topmost inputs"
    eval_levels = evaluation_levels("", cell)[2]
    ones = [pin for pin, level in eval_levels.items() if level]
    out = [f"## {cell.name}", "",
           f"{cell.output} = {cell.liberty_function}. Netlist `{result.netlist.name}`. Topmost: {topmost} "
           f"at {NOISE_INPUT:.2f} V; " + (f"{', '.join(others)} and " if others else "") +
           f"{cell.clock} at {RULE_VDD:.2f} V.", "",
           "### Search", "",
           "| keeper w (um) | " + " | ".join(f"Y {c} DC / tran (V)" for c in RULE_CORNERS) + " | verdict |",
           "|---|" + "---|" * len(RULE_CORNERS) + "---|"]
    rows = [(f"{width:.3f}", checks) for width, checks in search.tried] + [("none", result.no_keeper)]
    for label, checks in rows:
        values = [f"{_volts(checks[c].y_dc)} / {_volts(checks[c].y_tran)}" for c in RULE_CORNERS]
        verdict = "pass" if all(check.passed for check in checks.values()) else "FAIL"
        out.append(f"| {label} | " + " | ".join(values) + f" | {verdict} |")
    out.append("")
    if search.found:
        out.append(f"Narrowest passing keeper: **{search.width:.3f} um**; drawn: **{result.drawn:.3f} um** "
                   f"({'equal' if result.equal else 'NOT EQUAL'}).")
    else:
        out.append(f"No keeper width up to {MAX_SEARCH_STEPS} grid steps above Act.a passes "
                   f"(drawn: {result.drawn:.3f} um): the cell does not meet the noise rule.")
    state = ("every data input at 1" if len(ones) == len(cell.data_pins) else
             f"{', '.join(ones)} at 1 and the other data inputs at 0")
    out += ["", "### Keeper curve", "",
            f"Evaluation and power with {state} (the evaluation state of the cell's CLK->Y arc).", "",
            f"| keeper w (um) | {lifted} lifting Y, typ (V) | {lifted} lifting Y, slow (V) "
            "| evaluation typ (ps) | power typ (uW) |",
            "|---|---|---|---|---|"]
    for point in result.curve:
        levels = ["held at VDD" if point.lifting[c] is None else f"{point.lifting[c]:.3f}"
                  for c in RULE_CORNERS]
        out.append(f"| {point.width:.3f} | {levels[0]} | {levels[1]} | {point.evaluation * 1e12:.1f} "
                   f"| {point.power * 1e6:.2f} |")
    first = result.curve[:2]
    if len(first) == 2 and abs(first[1].evaluation - first[0].evaluation) < 0.005 * first[0].evaluation:
        out += ["", f"The {first[0].width:.2f} and {first[1].width:.2f} um keepers behave alike: "
                "the kit's PMOS model gives the same drive at both widths (narrow-width effect)."]
    out += ["", "### What binds the keeper", ""]
    min_width = tech.rule("Act.a")
    if search.found and search.tried[0][0] == search.width:
        out.append(
            f"The minimum drawable width (Act.a = {min_width:.3f} um) binds the keeper, not the "
            f"noise rule: with {NOISE_INPUT:.2f} V on {topmost} the narrowest drawable keeper holds Y "
            f"at {_volts(result.worst)} V at worst against the {NOISE_LIMIT:.2f} V limit. SG13G2 has one "
            f"thin-oxide Vt and its NMOS leaks little at {NOISE_INPUT:.2f} V on the gate; without a "
            "keeper the node still leaks away and the rule fails (row 'none'). A wider keeper only "
            "buys noise margin on the input (curve above) at the cost of evaluation time and power.")
    elif search.found:
        out.append(f"The noise rule binds: widths below {search.width:.3f} um fail it.")
    else:
        out.append("Nothing passes: the cell does not meet the noise rule.")
    return out + [""]


def report_text(results: list[CellKeeper]) -> str:
    """reports/keeper.md: the rule, a summary row per cell, then a section per cell."""
    compare = _report_bench()
    out = ["# Keeper of every domino cell", "",
           "Made by `make reports`, which runs `python -m elkeep.characterization.keeper report "
           "--cell all --build build --run-dir build/keeper --out reports/keeper.md` on each cell's "
           "extracted netlist (Magic, parasitic C) that `make` builds, at the commit that holds this "
           "file. No commit hash is written here (it would change the file at every commit): "
           "tests/test_54_rebuild.py writes the report again from that commit's sources and fails on "
           "any byte that differs. Do not edit.", "",
           "## Noise rule, search and curve", "",
           f"Supply {RULE_VDD:.2f} V at every corner; the topmost inputs (their NMOS at the dynamic "
           f"node) at {NOISE_INPUT:.2f} V, the other data inputs and CLK at {RULE_VDD:.2f} V, dynamic "
           f"node precharged; fail if Y > {NOISE_LIMIT:.2f} V. Each check: an operating point with "
           "the dynamic node set high (.nodeset), and a transient that precharges with CLK low, "
           f"raises CLK and holds the inputs for {SETTLE_TIME * 1e6:.0f} us (Y at the end). Corners "
           "(models, temperature): " + ", ".join(
               f"{c} ({tech.CORNERS[c]['model']}, {tech.CORNERS[c]['temp']:.0f} C)" for c in RULE_CORNERS) +
           f". Widths from Act.a = {tech.rule('Act.a'):.3f} um up on the {tech.rule('grid'):.3f} um grid; "
           "the first width passing at both corners is the narrowest; the drawn keeper must equal it.", "",
           f"Curve: the DC level of the topmost inputs (all at one level) that lifts Y to "
           f"{NOISE_LIMIT:.2f} V, supply and the others at {RULE_VDD:.2f} V as in the rule, from "
           f"precharge; bisection over 0..{RULE_VDD:.2f} V, {BISECTION_STEPS} steps. Evaluation: CLK "
           f"rise 50% to Y rise 50%, typ, CLK slew {INPUT_SLEW * 1e9:.1f} ns (20-80%), load "
           f"{LOAD * 1e15:.0f} fF. Power: average supply power at typ, "
           f"{1e-6 / compare.CLOCK_PERIOD:.0f} MHz, CLK 50% duty, the evaluating inputs 1 in even "
           f"cycles and 0 in odd ones, changing {0.4 * compare.CLOCK_PERIOD / 2 * 1e9:.1f} ns into "
           "the precharge half (Y evaluates every other "
           f"cycle), same slew and load, averaged over {compare.POWER_CYCLES} cycles after "
           f"{compare.WARMUP_CYCLES}.", "",
           f"| cell | topmost at {NOISE_INPUT:.2f} V | narrowest passing (um) | drawn (um) "
           "| worst Y at narrowest (V) | verdict |",
           "|---|---|---|---|---|---|"]
    for result in results:
        narrowest = "none" if not result.search.found else f"{result.search.width:.3f}"
        worst = "-" if result.worst is None else _volts(result.worst)
        out.append(f"| {result.cell.name} | {', '.join(result.cell.topmost)} | {narrowest} | "
                   f"{result.drawn:.3f} | {worst} | {'pass' if result.equal else 'FAIL'} |")
    out.append("")
    for result in results:
        out += _cell_section(result)
    return "\n".join(out)


def summary(text: str) -> dict[str, tuple[str, str, str]]:
    """cell -> (narrowest, drawn, verdict) from the summary table of a reports/keeper.md text."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[0] not in ("cell", "---") and line.startswith("| "):
            rows[cells[0]] = (cells[2], cells[3], cells[5])
    return rows


def report_problems(text: str, drawn: dict[str, float]) -> list[str]:
    """What a reports/keeper.md text lacks for cells with these drawn keeper widths (um):
    a summary row whose narrowest and drawn widths equal the width, verdict pass, and the
    cell's section."""
    rows = summary(text)
    problems = []
    for name, width in drawn.items():
        if name not in rows:
            problems.append(f"{name}: no summary row")
            continue
        narrowest, written, verdict = rows[name]
        if narrowest != f"{width:.3f}" or written != f"{width:.3f}":
            problems.append(f"{name}: report says narrowest {narrowest} um, drawn {written} um; "
                            f"the netlist's keeper is {width:.3f} um")
        if verdict != "pass":
            problems.append(f"{name}: verdict {verdict}")
        if f"\n## {name}\n" not in text:
            problems.append(f"{name}: no section")
    return problems


def signoff_netlist(name: str, run_dir: Path) -> Path:
    """The cell built from our generators and extracted (Magic, C) into run_dir/<name>."""
    from elkeep.signoff import pex
    folder = Path(run_dir) / name
    return pex.build_and_extract(name, folder / "gds", folder / "pex")[1]


def main(argv: list[str]) -> int:
    from elkeep.cells import description, descriptions
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.keeper")
    sub = parser.add_subparsers(dest="command", required=True)
    for command in ("report", "search"):
        one = sub.add_parser(command)
        one.add_argument("--cell", required=True, help="a cell of elkeep.cells, or 'all'")
        one.add_argument("--netlist", type=Path,
                         help="netlist of the one cell (default: built and extracted into the run folder)")
        one.add_argument("--run-dir", type=Path, required=True)
        one.add_argument("--build", type=Path, help="make's build folder: netlists from its "
                                                   "pex/<cell>.pex.spice (default: built and extracted anew)")
        if command == "report":
            one.add_argument("--out", type=Path, required=True)
            one.add_argument("--jobs", type=int, default=1, help="runs of a cell at a time (one ngspice thread each)")
    args = parser.parse_args(argv)
    try:
        cells = list(descriptions().values()) if args.cell == "all" else [description(args.cell)]
    except KeyError as error:
        parser.error(str(error))
    if args.netlist is not None and len(cells) != 1:
        parser.error("--netlist needs one --cell")
    if args.netlist is not None and not args.netlist.is_file():
        parser.error(f"netlist {args.netlist} does not exist")
    if args.netlist is not None and args.build is not None:
        parser.error("--netlist or --build, not both")
    netlists = {cell.name: args.netlist or (args.build / "pex" / f"{cell.name}.pex.spice" if args.build
                                            else signoff_netlist(cell.name, args.run_dir)) for cell in cells}
    if args.command == "search":
        status = 0
        for cell in cells:
            result = narrowest_keeper(netlists[cell.name], cell, args.run_dir / cell.name / "search")
            drawn = drawn_keeper_width(netlists[cell.name], cell.output, cell.supplies[0])
            equal = result.found and abs(result.width - drawn) < 1e-6
            print(f"{cell.name}: narrowest {result.width} um, drawn {drawn} um: {'pass' if equal else 'FAIL'}")
            status |= not equal
        return status
    results = []
    for number, cell in enumerate(cells, start=1):
        print(f"keeper {number}/{len(cells)}: {cell.name}", flush=True)
        results.append(measure(cell, netlists[cell.name], args.run_dir / cell.name, progress=True, jobs=args.jobs))
    write_text_atomic(args.out, report_text(results))
    print(args.out)
    return 0 if all(result.equal for result in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
