"""The keeper noise rule on the extracted netlist, the keeper width search and its report.

Noise rule (Jung, Kim, Kang, dual-Vt domino, section 2.1, re-run at 1.2 V): the topmost
evaluation input at 0.24 V (20% of 1.2 V), the other inputs and CLK at 1.2 V, the
dynamic node precharged; the gate fails if Y rises above 0.12 V (10% of 1.2 V). The
rule runs at a 1.2 V supply at every corner: a corner gives the models and the
temperature (tt 25 C, ss 125 C), as issue 2 states the rule.

Each check is an operating point with .nodeset of the dynamic node high (the state the
rule is about), confirmed by a transient that precharges the node with CLK low, raises
CLK and runs 1 us with the noisy input held: the check passes only if Y stays at or
below 0.12 V in both. The DC point alone could in principle be a state the gate never
reaches from precharge; the transient shows it is the one reached.

The keeper is the PMOS whose gate is Y and whose drain is the dynamic node (the net that
drives the output inverter). Widths are tried in a copy of the extracted netlist with the
keeper's w=, and its diffusion areas and perimeters, replaced consistently.

    python -m elkeep.characterization.keeper report --netlist build/pex/ek_dand2_r4.pex.spice \
        --cell ek_dand2_r4 --run-dir build/keeper --out reports/keeper.md
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from elkeep.files import write_text_atomic
from elkeep import tech
from elkeep.characterization import compare, ngspice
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
CLOCK_PERIOD = compare.CLOCK_PERIOD     # 500 MHz, the report bench's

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


def dynamic_node(text: str, output: str = "Y") -> str:
    """The dynamic node: the one net driving the output inverter (gates of devices on Y)."""
    devices = _mos_devices(_flat_lines(text))
    drivers = {mos.gate for mos in devices
               if output in (net_base(mos.drain), net_base(mos.source))
               and net_base(mos.gate) != output}
    if len({net_base(net) for net in drivers}) != 1:
        raise KeeperNotFound(f"expected one net driving {output}, found {sorted(drivers)}")
    return sorted(drivers)[0]


def find_keeper(text: str, output: str = "Y") -> tuple[Mos, str]:
    """The keeper (PMOS, gate Y, VDD at one end, the dynamic node at the other) and the
    dynamic node's net name as the keeper's drain has it."""
    dyn = net_base(dynamic_node(text, output))
    keepers = []
    for mos in _mos_devices(_flat_lines(text)):
        if not mos.is_pmos or net_base(mos.gate) != output:
            continue
        for drain, rail in ((mos.drain, mos.source), (mos.source, mos.drain)):
            if net_base(drain) == dyn and net_base(rail) == "VDD":
                keepers.append((mos, drain))
    if len(keepers) != 1:
        raise KeeperNotFound(
            f"expected one PMOS with gate {output} between VDD and the dynamic node {dyn}; "
            f"found {[mos.name for mos, _ in keepers]}")
    return keepers[0]


def drawn_keeper_width(pex_netlist: Path) -> float:
    """The keeper's w= in the netlist, in um (rounded to the 1 nm database unit)."""
    mos, _ = find_keeper(Path(pex_netlist).read_text())
    return round(spice_number(mos.params["w"]) * 1e6, 3)


def with_keeper_width(text: str, width: float | None) -> str:
    """The netlist with the keeper at `width` um, or without a keeper if width is None.

    Diffusion area scales with width at fixed diffusion length; perimeter changes by
    twice the width change (the extracted perimeters include the gate edge), not below 0.
    """
    mos, _ = find_keeper(text)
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


def _pins(text: str, cell: str) -> list[str]:
    try:
        return subckt_pins(text, cell)
    except KeyError:
        raise ValueError(f"netlist has no .subckt {cell}") from None


def _bench(text: str, cell: str, corner: str, netlist_file: str, vdd: float) -> tuple[str, list[str]]:
    """Deck head: the corner's models and temperature, the cell as x1 (VSS on ground), the
    supply at `vdd`; and the inputs."""
    pins = _pins(text, cell)
    for needed in ("CLK", "Y", "VDD", "VSS"):
        if needed not in pins:
            raise ValueError(f".subckt {cell} has no pin {needed} (pins {pins})")
    inputs = [pin for pin in pins if pin not in ("CLK", "Y", "VDD", "VSS")]
    nets = ["0" if pin == "VSS" else pin for pin in pins]
    head = (f"* {cell} at {corner}, {vdd} V\n" + ngspice.corner_header(corner, vdd) +
            f".include {netlist_file}\n"
            f"x1 {' '.join(nets)} {cell}\n"
            f"vdd VDD 0 {vdd}\n")
    return head, inputs


def _run(deck: str, run_dir: Path, name: str) -> dict[str, float]:
    """ngspice.run, refusing a .nodeset that ngspice ignored (it only warns)."""
    results = ngspice.run(deck, run_dir, name)
    log = (run_dir / f"{name}.out").read_text()
    if "Nodeset on non-existent node" in log:
        raise RuntimeError(f"{name}: ngspice ignored the .nodeset of the dynamic node: see {run_dir / name}.out")
    return results


def _write_netlist(text: str, run_dir: Path, name: str) -> str:
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.spice"
    path.write_text(text)
    return path.name


@dataclass
class NoiseResult:
    corner: str
    y_dc: float
    y_tran: float

    @property
    def passed(self) -> bool:
        return self.y_dc <= NOISE_LIMIT and self.y_tran <= NOISE_LIMIT


def noise_check(text: str, cell: str, corner: str, run_dir: Path, name: str,
                topmost: str = "A") -> NoiseResult:
    """Y under the noise rule at one corner: DC from precharge (.nodeset) and transient."""
    run_dir = Path(run_dir)
    netlist = _write_netlist(text, run_dir, name)
    dyn = dynamic_node(text)
    vdd = RULE_VDD
    head, inputs = _bench(text, cell, corner, netlist, vdd)
    if topmost not in inputs:
        raise ValueError(f"topmost input {topmost} is not an input of {cell} ({inputs})")
    ramp = INPUT_SLEW / 0.6
    sources = "".join(f"v{pin} {pin} 0 {NOISE_INPUT if pin == topmost else vdd}\n" for pin in inputs)
    sources += f"cload Y 0 {LOAD}\n"
    # DC: CLK high, the dynamic node set high as the precharge left it.
    dc_deck = (head + sources + f"vclk CLK 0 {vdd}\n.nodeset v(x1.{dyn})={vdd}\n"
               '.control\nop\necho "y_dc = $&v(y)"\n.endc\n.end\n')
    # Transient: precharge with CLK low (operating point at t=0), then CLK rises at 2 ns.
    stop = SETTLE_TIME + 2e-9
    tran_deck = (head + sources + f"vclk CLK 0 pwl(0 0 2n 0 {2e-9 + ramp} {vdd})\n"
                 f".control\ntran 1n {stop}\nmeas tran y_tran find v(y) at={stop}\n.endc\n.end\n")
    results = _run(dc_deck, run_dir, f"{name}_dc")
    results.update(ngspice.run(tran_deck, run_dir, f"{name}_tran"))
    for key in ("y_dc", "y_tran"):
        if key not in results:
            raise RuntimeError(f"noise check {name} gave no {key}: see {run_dir / name}.out")
    return NoiseResult(corner, results["y_dc"], results["y_tran"])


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


def narrowest_keeper(pex_netlist: Path, cell: str, run_dir: Path,
                     topmost: str = "A", max_steps: int = MAX_SEARCH_STEPS) -> KeeperResult:
    """Search keeper widths from Act.a upward on the layout grid; first width passing at
    both corners wins. Limited by count (max_steps grid steps); width None if none passed."""
    text = Path(pex_netlist).read_text()
    grid = tech.rule("grid")
    start = _grid_steps(tech.rule("Act.a"), grid)
    result = KeeperResult(None)
    for step in range(start, start + max_steps + 1):
        width = round(step * grid, 3)
        trial = with_keeper_width(text, width)
        checks = {corner: noise_check(trial, cell, corner, Path(run_dir), f"noise_{width:.3f}_{corner}", topmost)
                  for corner in RULE_CORNERS}
        result.tried.append((width, checks))
        if all(check.passed for check in checks.values()):
            result.width = width
            break
    return result


def lifting_input_level(text: str, cell: str, corner: str, run_dir: Path, name: str,
                        topmost: str = "A") -> float | None:
    """DC level of the topmost input that lifts Y to 0.12 V, others at 1: bisection over
    0..VDD with a fixed step count, each an operating point from precharge (.nodeset).
    None if even VDD on the input leaves Y below 0.12 V."""
    run_dir = Path(run_dir)
    netlist = _write_netlist(text, run_dir, name)
    dyn = dynamic_node(text)
    vdd = RULE_VDD
    head, inputs = _bench(text, cell, corner, netlist, vdd)
    deck = head
    for pin in inputs:
        deck += f"v{pin} {pin} 0 {0 if pin == topmost else vdd}\n"
    deck += f"vclk CLK 0 {vdd}\n.nodeset v(x1.{dyn})={vdd}\n"
    # Bisection state lives in the const plot: every op makes a new current plot.
    deck += (".control\nsetplot const\n"
             f"alter v{topmost} dc = {vdd}\nop\n"
             'echo "y_at_vdd = $&v(y)"\nsetplot const\n'
             f"let lo = 0\nlet hi = {vdd}\nlet k = 0\n"
             f"while k < {BISECTION_STEPS}\n"
             "  let mid = (const.lo + const.hi) / 2\n"
             f"  alter v{topmost} dc = $&const.mid\n"
             "  op\n"
             f"  if v(y) > {NOISE_LIMIT}\n    let const.hi = const.mid\n"
             "  else\n    let const.lo = const.mid\n  end\n"
             "  let const.k = const.k + 1\nend\n"
             'echo "a_lift = $&const.hi"\n.endc\n.end\n')
    results = _run(deck, run_dir, name)
    if "a_lift" not in results:
        raise RuntimeError(f"bisection {name} gave no result: see {run_dir / name}.out")
    if results.get("y_at_vdd", 0.0) <= NOISE_LIMIT:
        return None
    return results["a_lift"]


def _bench_conditions(corner: str):
    """The report's slew and load with the kit Liberty's thresholds (compare's bench)."""
    return replace(compare.kit_conditions(corner), slew_ns=INPUT_SLEW * 1e9, load_pf=LOAD * 1e12)


def evaluation_time(text: str, cell: str, corner: str, run_dir: Path, name: str) -> float | None:
    """CLK rise 50% to Y rise 50%, all inputs at 1, from precharge; INPUT_SLEW, LOAD.
    None if Y never rises (the keeper wins against the evaluation stack)."""
    inputs = [pin for pin in _pins(text, cell) if pin not in ("CLK", "Y", "VDD", "VSS")]
    stimulus = {pin: (1, []) for pin in inputs} | {"CLK": (0, [CLOCK_PERIOD])}
    try:
        return compare.arc(text, cell, "Y", stimulus, _bench_conditions(corner),
                           ("CLK", "rise", CLOCK_PERIOD), "rise", Path(run_dir), name).delay
    except compare.CompareError:
        return None


def average_power(text: str, cell: str, corner: str, run_dir: Path, name: str) -> float:
    """Average supply power at 500 MHz: CLK 50% duty (low = precharge); all inputs 1 in
    even cycles and 0 in odd ones, changing 0.4 of the precharge half into it; Y
    evaluates every other cycle (compare's bench: one cycle of warm-up, then its average)."""
    cycles = compare.WARMUP_CYCLES + compare.POWER_CYCLES
    inputs = [pin for pin in _pins(text, cell) if pin not in ("CLK", "Y", "VDD", "VSS")]
    changes = [0.4 * CLOCK_PERIOD / 2 + k * CLOCK_PERIOD for k in range(1, cycles)]
    stimulus = {pin: (1, changes) for pin in inputs} | {"CLK": compare.clocked(0, cycles)}
    return compare.average_power(text, cell, "Y", stimulus, _bench_conditions(corner),
                                 Path(run_dir), name).supply


def _volts(volts: float) -> str:
    return f"{volts:.3g}"


def report(pex_netlist: Path, cell: str, run_dir: Path, topmost: str = "A") -> str:
    """reports/keeper.md text: the search, then the curve over REPORT_WIDTHS."""
    pex_netlist, run_dir = Path(pex_netlist), Path(run_dir)
    text = pex_netlist.read_text()
    drawn = drawn_keeper_width(pex_netlist)
    search = narrowest_keeper(pex_netlist, cell, run_dir / "search", topmost)
    no_keeper = {corner: noise_check(with_keeper_width(text, None), cell, corner,
                                     run_dir / "search", f"noise_none_{corner}", topmost)
                 for corner in RULE_CORNERS}
    min_width = tech.rule("Act.a")
    out = [f"# Keeper of {cell}", "",
           f"Generated by `python -m elkeep.characterization.keeper report` from the extracted "
           f"netlist `{pex_netlist.name}` (Magic, parasitic C). Do not edit.", "",
           "## Noise rule and search", "",
           f"Supply {RULE_VDD:.2f} V at every corner; {topmost} (topmost) at {NOISE_INPUT:.2f} V, "
           f"the other inputs and CLK at {RULE_VDD:.2f} V, dynamic node precharged; fail if "
           f"Y > {NOISE_LIMIT:.2f} V. Each check: an "
           f"operating point with the dynamic node set high (.nodeset), and a transient that "
           f"precharges with CLK low, raises CLK and holds {topmost} for {SETTLE_TIME * 1e6:.0f} us "
           f"(Y at the end). Corners (models, temperature): " + ", ".join(
               f"{c} ({tech.CORNERS[c]['model']}, {tech.CORNERS[c]['temp']:.0f} C)"
               for c in RULE_CORNERS) + ". "
           f"Widths from Act.a = {min_width:.3f} um up on the {tech.rule('grid'):.3f} um grid.", "",
           "| keeper w (um) | " + " | ".join(f"Y {c} DC / tran (V)" for c in RULE_CORNERS) + " | verdict |",
           "|---|" + "---|" * len(RULE_CORNERS) + "---|"]
    rows = [(f"{width:.3f}", checks) for width, checks in search.tried] + [("none", no_keeper)]
    for label, checks in rows:
        cells = [f"{_volts(checks[c].y_dc)} / {_volts(checks[c].y_tran)}" for c in RULE_CORNERS]
        verdict = "pass" if all(check.passed for check in checks.values()) else "FAIL"
        out.append(f"| {label} | " + " | ".join(cells) + f" | {verdict} |")
    out.append("")
    if search.found:
        out.append(f"Narrowest passing keeper: **{search.width:.3f} um**; drawn in the layout: "
                   f"**{drawn:.3f} um** ({'equal' if abs(drawn - search.width) < 1e-6 else 'NOT EQUAL'}).")
    else:
        out.append(f"No keeper width up to {MAX_SEARCH_STEPS} grid steps above Act.a passes.")
    out += ["",
            "## Keeper width against noise margin, speed and power", "",
            f"Input level: DC level of {topmost} that lifts Y to {NOISE_LIMIT:.2f} V, supply and "
            f"others at {RULE_VDD:.2f} V as in the rule, from precharge; bisection over "
            f"0..{RULE_VDD:.2f} V, {BISECTION_STEPS} steps. Evaluation: CLK rise "
            f"50% to Y rise 50%, all inputs at 1, typ, CLK slew {INPUT_SLEW * 1e9:.1f} ns (20-80%), "
            f"load {LOAD * 1e15:.0f} fF. Power: average supply power at typ, 500 MHz, CLK 50% duty, "
            f"all inputs 1 in even cycles and 0 in odd ones, changing "
            f"{0.4 * CLOCK_PERIOD / 2 * 1e9:.1f} ns into the precharge half (Y evaluates every other cycle), "
            f"same slew and load, averaged over {compare.POWER_CYCLES} cycles after "
            f"{compare.WARMUP_CYCLES}.", "",
            f"| keeper w (um) | {topmost} lifting Y, typ (V) | {topmost} lifting Y, slow (V) "
            "| evaluation typ (ps) | power typ (uW) |",
            "|---|---|---|---|---|"]
    curve = run_dir / "curve"
    evaluations: list[float | None] = []
    for width in REPORT_WIDTHS:
        trial = with_keeper_width(text, width)
        tag = f"{width:.3f}"
        levels = [lifting_input_level(trial, cell, corner, curve, f"lift_{tag}_{corner}", topmost)
                  for corner in RULE_CORNERS]
        t_eval = evaluation_time(trial, cell, "typ", curve, f"eval_{tag}")
        evaluations.append(t_eval)
        power = average_power(trial, cell, "typ", curve, f"power_{tag}")
        level_text = ["held at VDD" if level is None else f"{level:.3f}" for level in levels]
        eval_text = "does not evaluate" if t_eval is None else f"{t_eval * 1e12:.1f}"
        out.append(f"| {tag} | {level_text[0]} | {level_text[1]} | {eval_text} | {power * 1e6:.2f} |")
    if len(evaluations) > 1 and None not in evaluations[:2] and \
            abs(evaluations[1] - evaluations[0]) < 0.005 * evaluations[0]:
        out += ["", f"The {REPORT_WIDTHS[0]:.2f} and {REPORT_WIDTHS[1]:.2f} um keepers behave alike: "
                "the kit's PMOS model gives the same drive at both widths (narrow-width effect)."]
    out += ["", "## What binds the keeper", ""]
    if search.found and search.tried[0][0] == search.width:
        worst = max(check.y_dc for check in search.tried[0][1].values())
        out.append(
            f"The minimum drawable width (Act.a = {min_width:.3f} um) binds the keeper, not the "
            f"noise rule: with {NOISE_INPUT:.2f} V on {topmost} the narrowest drawable keeper holds Y "
            f"at {_volts(worst)} V at worst against the {NOISE_LIMIT:.2f} V limit. SG13G2 has one "
            f"thin-oxide Vt and its NMOS leaks little at {NOISE_INPUT:.2f} V on the gate; without a "
            "keeper the node still leaks away and the rule fails (row 'none'). A wider keeper only "
            "buys noise margin on the input (table above) at the cost of evaluation time and power.")
    elif search.found:
        out.append(f"The noise rule binds: widths below {search.width:.3f} um fail it.")
    else:
        out.append("Nothing passes: the cell does not meet the noise rule.")
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.characterization.keeper")
    sub = parser.add_subparsers(dest="command", required=True)
    for command in ("report", "search"):
        one = sub.add_parser(command)
        one.add_argument("--netlist", type=Path, required=True, help="extracted netlist")
        one.add_argument("--cell", required=True)
        one.add_argument("--run-dir", type=Path, required=True)
        one.add_argument("--topmost", default="A")
        if command == "report":
            one.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        parser.error(f"netlist {args.netlist} does not exist")
    if args.command == "search":
        result = narrowest_keeper(args.netlist, args.cell, args.run_dir, args.topmost)
        drawn = drawn_keeper_width(args.netlist)
        print(f"narrowest {result.width} um, drawn {drawn} um")
        return 0 if result.found and abs(result.width - drawn) < 1e-6 else 1
    text = report(args.netlist, args.cell, args.run_dir, args.topmost)
    write_text_atomic(args.out, text)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
