"""The block's stated constraints (issue 6, deliverable 8): the tables of flow/README.md
against the values the tools apply, so that a silent change of the SDC, the derates, the
limits or a corner's Liberty or RC fails, naming the value.

- stated(): the README's tables, name -> value (every value a code span);
- flow_settings(): what OpenROAD-flow-scripts resolves from examples/orfs/config.mk (its own
  `make print-VAR`): the corners, each corner's Liberty files, the RC of the flow and of
  the sign-off extraction, the LEFs, the netlist and the SDC;
- signoff_values(): the Liberty files the sign-off (block.py) reads and what it holds each
  corner to (block.SIGNOFF);
- applied_sdc(): the SDC as OpenSTA holds it (flow/report_constraints.tcl), on the
  block's netlist or on the routed block, where it also takes the largest slew and load
  (worst_slew_and_load) of every pin's at every corner;
- liberty_limits(): the max transition, capacitance and fanout the Liberty files state
  (OpenSTA applies them but has no command that lists them);
- differences(): one line per value that differs from the table, naming it.

    python -m elkeep.flow.spec [--sdc FILE] [--run-dir DIR]

prints every difference of the project's SDC, flow, sign-off and Liberty from the table
(exit 1 if any).
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from elkeep.cells import descriptions
from elkeep.flow import block
from elkeep.views import liberty

README = block.FLOW_DIR / "README.md"
SCRIPT = block.FLOW_DIR / "report_constraints.tcl"
DEFAULT_RUN_DIR = block.REPO / "build" / "flow" / "spec"
CHECKS = ("setup", "hold")
DIGITS = 6                  # OpenSTA writes the SDC back with 6 decimals


class SpecError(block.BlockError):
    """The table cannot be read, or a tool did not answer."""


# ---------------------------------------------------------------------------------------
# The table

def _cells(line: str) -> list[str]:
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def stated(path: Path = README) -> dict[str, str]:
    """Every value of the README's tables: a cell that is one code span, in the `value`
    column of a table that has one, named by the row's first cell; in any column of
    another table (the corners), named `row: column`."""
    if not Path(path).is_file():
        raise SpecError(f"{path} does not exist: it holds the block's stated constraints")
    values: dict[str, str] = {}
    header: list[str] | None = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("|"):
            header = None
            continue
        cells = _cells(line)
        if header is None:
            header = cells
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        # a table of names and values: its `value` column; any other (the corners): each column
        columns = [("value", cells[1])] if header[1] == "value" else list(zip(header, cells))[1:]
        for column, cell in columns:
            match = re.fullmatch(r"`([^`]+)`", cell)
            if not match:
                continue
            name = cells[0] if column == "value" else f"{cells[0]}: {column}"
            if name in values:
                raise SpecError(f"{path}:{number}: {name!r} is stated twice")
            values[name] = match.group(1)
    if not values:
        raise SpecError(f"{path} states no value (no table cell is a code span)")
    return values


def _same(expected: str, found: str) -> bool:
    """Word by word; numbers as numbers, to the digits OpenSTA writes."""
    first, second = expected.split(), found.split()
    if len(first) != len(second):
        return False
    for a, b in zip(first, second):
        try:
            if round(float(a), DIGITS) != round(float(b), DIGITS):
                return False
        except ValueError:
            if a != b:
                return False
    return True


def _column(name: str) -> str:
    return name.split(": ", 1)[-1]


@dataclass(frozen=True)
class Difference:
    source: str                 # what answered: the SDC, the flow, the sign-off, the Liberty
    name: str                   # the table's name of the value
    stated: str | None          # None: not in the table
    found: str | None           # None: nothing applies it

    def __str__(self) -> str:
        if self.stated is None:
            return (f"{self.source}: {self.name}: `{self.found}` applied, not in the table "
                    f"({README.relative_to(block.REPO)})")
        if self.found is None:
            return f"{self.source}: {self.name}: the table states `{self.stated}`, nothing applies it"
        return f"{self.source}: {self.name}: the table states `{self.stated}`, the tools apply `{self.found}`"


def differences(table: dict[str, str], found: dict[str, str], source: str) -> list[Difference]:
    """Every value of `found` that the table states otherwise or not at all, and every
    stated value of a kind `found` answers (the same column) that it lacks."""
    columns = {_column(name) for name in found}
    return [Difference(source, name, table.get(name), found.get(name))
            for name in sorted(set(found) | {name for name in table if _column(name) in columns})
            if name not in table or name not in found or not _same(table[name], found[name])]


def unanswered(table: dict[str, str], *found: dict[str, str]) -> list[Difference]:
    """Stated values of a kind no source answers: rows the comparison would pass over."""
    columns = {_column(name) for values in found for name in values}
    return [Difference("table", name, table[name], None) for name in sorted(table) if _column(name) not in columns]


# ---------------------------------------------------------------------------------------
# The flow's configuration, as OpenROAD-flow-scripts resolves it

@dataclass(frozen=True)
class FlowSettings:
    variables: dict[str, str]           # ORFS variable -> value

    @property
    def corners(self) -> list[str]:
        return self.variables["CORNERS"].split()

    @property
    def platform(self) -> Path:
        return Path(self.variables["PLATFORM_DIR"])

    def libs(self, corner: str) -> list[Path]:
        return [Path(p) for p in self.variables[f"{corner.upper()}_LIB_FILES"].split()]

    def lefs(self) -> list[Path]:
        return [Path(p) for name in ("TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS")
                for p in self.variables[name].split()]

    def rc_file(self) -> Path:
        """The flow's parasitics until routing: LAYER_PARASITICS_FILE, else the platform's
        setRC.tcl (what ORFS' load.tcl sources)."""
        return Path(self.variables["LAYER_PARASITICS_FILE"] or self.platform / "setRC.tcl")

    def values(self) -> dict[str, str]:
        rcx = self.variables["RCX_RULES"]
        out = {"timing derate": "derate.tcl" if (self.platform / "derate.tcl").exists() else "none"}
        for corner in self.corners:
            out[f"{corner}: Liberty"] = " ".join(file_name(self.platform, p) for p in self.libs(corner)) or "none"
            out[f"{corner}: RC in the flow"] = file_name(self.platform, self.rc_file())
            out[f"{corner}: RC of the sign-off SPEF"] = file_name(self.platform, Path(rcx)) if rcx else "none"
        return out


def file_name(platform: Path, path: Path) -> str:
    """A file's name where the table gives names (the platform, its lib/, our lib/), else
    its full path."""
    return path.name if path.parent in {platform, platform / "lib", block.REPO / "lib"} else str(path)


FLOW_VARIABLES = ("CORNERS", "PLATFORM_DIR", "TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS", "VERILOG_FILES",
                  "SDC_FILE", "LAYER_PARASITICS_FILE", "RCX_RULES")


def _print_variables(config: Path, names: list[str], overrides: dict[str, str], run_dir: Path) -> dict[str, str]:
    home = block.flow_home()
    command = ["make", "--no-print-directory", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={run_dir / 'orfs'}", *(f"{k}={v}" for k, v in overrides.items()),
               *(f"print-{name}" for name in names)]
    env = block.tool_env(1) | {"FLOW_HOME": str(home)}
    done = subprocess.run(command, capture_output=True, text=True, env=env, cwd=home)
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    if done.returncode != 0 or set(found) != set(names):
        raise SpecError(f"OpenROAD-flow-scripts did not print {sorted(set(names) - set(found))} of {config}: "
                        f"{done.stderr.strip()[-500:]}")
    return found


def flow_settings(config: Path = block.BLOCK.config, overrides: dict[str, str] | None = None,
                  run_dir: Path = DEFAULT_RUN_DIR) -> FlowSettings:
    """The flow's variables as its own Makefile resolves them from `config` (and make
    `overrides`, as block.run_flow passes its views)."""
    overrides = dict(overrides or {})
    known = list(block.CORNERS)
    names = list(FLOW_VARIABLES) + [f"{corner.upper()}_LIB_FILES" for corner in known]
    variables = _print_variables(Path(config).resolve(), names, overrides, run_dir)
    others = [c for c in variables["CORNERS"].split() if c not in known]
    if others:
        variables |= _print_variables(Path(config).resolve(), [f"{c.upper()}_LIB_FILES" for c in others],
                                      overrides, run_dir)
    return FlowSettings(variables)


def signoff_values(views: block.CellViews | None = None) -> dict[str, str]:
    """What the sign-off reads at each corner (the kit's Liberty and ours) and holds it to."""
    views = views or block.project_views()
    platform = block.flow_home() / "platforms" / block.PLATFORM
    out = {}
    for corner in block.CORNERS:
        signed = block.SIGNOFF[corner]
        out[f"{corner}: Liberty"] = " ".join(file_name(platform, p) for p in (block.kit_lib(corner), views.lib(corner)))
        out[f"{corner}: signed off"] = " ".join(signed) or "none"
        out[f"{corner}: reported only"] = " ".join(k for k in CHECKS if k not in signed) or "none"
    return out


# ---------------------------------------------------------------------------------------
# The SDC as OpenSTA holds it

@dataclass
class Applied:
    values: dict[str, str]                  # table name -> value
    worst: dict[str, float] | None          # slew (ns), capacitance (pF): routed block only
    log: Path


def _number(text: str) -> str:
    """A number as OpenSTA writes it, without its trailing zeros: '0.400000' -> '0.4'."""
    return f"{float(text):.{DIGITS}f}".rstrip("0").rstrip(".")


def _ports_text(ports: set[str], directions: dict[str, str], clock_ports: set[str]) -> str:
    inputs = {p for p, d in directions.items() if d == "input"}
    outputs = {p for p, d in directions.items() if d == "output"}
    groups = [("every input", inputs), ("every output", outputs)]
    if clock_ports:
        groups.insert(0, (f"every input but {' '.join(sorted(clock_ports))}", inputs - clock_ports))
    return next((text for text, group in groups if ports == group), " ".join(sorted(ports)) or "none")


def _by_port(records: list[list[str]], describe) -> tuple[str, set[str]]:
    """One text for the values of every port (each port's rise/fall, max/min folded when
    equal), and the ports."""
    per_port: dict[str, dict[tuple[str, ...], str]] = {}
    for record in records:
        port, sides, text = describe(record)
        per_port.setdefault(port, {})[sides] = text
    texts = set()
    for port, sides in per_port.items():
        if len(set(sides.values())) == 1:
            texts.add(next(iter(sides.values())))
        else:
            texts.add(", ".join(f"{' '.join(s)} {t}" for s, t in sorted(sides.items())))
    return ("; ".join(sorted(texts)) or "none"), set(per_port)


def sdc_values(ports: dict[str, str], clocks: list[list[str]], records: list[list[str]]) -> dict[str, str]:
    """The table's SDC values from report_constraints.tcl's lines."""
    kinds: dict[str, list[list[str]]] = {}
    for record in records:
        kinds.setdefault(record[0], []).append(record[1:])
    clock_ports = {source for clock in clocks for source in clock[4:] if source in ports}
    out = {"clock": " ".join(sorted(c[0] for c in clocks)) or "none",
           "clock source": "; ".join(" ".join(c[4:]) for c in clocks) or "none",
           "clock period": "; ".join(f"{_number(c[1])} ns" for c in clocks) or "none",
           "clock waveform": "; ".join(f"{_number(c[2])} {_number(c[3])} ns" for c in clocks) or "none"}

    uncertainty: dict[str, set[str]] = {}
    for _, side, value in kinds.get("uncertainty", []):
        uncertainty.setdefault(side, set()).add(_number(value))
    if not uncertainty:
        out["clock uncertainty"] = "none"
    elif len({tuple(sorted(v)) for v in uncertainty.values()}) == 1 and set(uncertainty) == set(CHECKS):
        out["clock uncertainty"] = f"{' '.join(sorted(uncertainty['setup']))} ns"
    else:
        out["clock uncertainty"] = " ".join(f"{side} {' '.join(sorted(values))}"
                                            for side, values in sorted(uncertainty.items())) + " ns"

    for kind, word, name in (("input_delay", "after", "input delay"), ("output_delay", "before", "output delay")):
        text, where = _by_port(kinds.get(kind, []), lambda r: (
            r[0], (r[3], r[4]), " ".join([f"{_number(r[5])} ns {word} {r[1]} {r[2]}", *r[6:]])))
        out[name], out[f"{name} ports"] = text, _ports_text(where, ports, clock_ports)

    def drive(r: list[str]) -> tuple[str, tuple[str, ...], str]:
        port, cell, pin, from_pin, rf, min_max, transition = r
        text = f"{cell} {pin}" + (f" from {from_pin}" if from_pin != "-" else "")
        if float(transition) != 0:
            text += f" input transition {_number(transition)} ns"
        return port, (rf, min_max), text
    out["driving cell"], where = _by_port(kinds.get("driving_cell", []), drive)
    out["driving cell ports"] = _ports_text(where, ports, clock_ports)

    out["output load"], where = _by_port(kinds.get("load", []), lambda r: (
        r[0], (r[2],), f"{_number(r[3])} pF" + (" wire" if r[1] == "wire" else "")))
    out["output load ports"] = _ports_text(where, ports, clock_ports)

    for kind, name, unit in (("max_transition", "max transition (SDC)", "ns"),
                             ("max_capacitance", "max capacitance (SDC)", "pF"),
                             ("max_fanout", "max fanout (SDC)", "")):
        out[name] = "; ".join(sorted({" ".join([_number(r[1]), *([unit] if unit else []), "on", r[0], *r[2:]])
                                      for r in kinds.get(kind, [])})) or "none"
    out["timing derate"] = "; ".join(" ".join(r[1:]) for r in kinds.get("derate", [])) or "none"
    out["multicycle paths"] = "; ".join(" ".join(r[1:]) for r in kinds.get("multicycle", [])) or "none"
    out["other SDC commands"] = " ".join(sorted({r[1] for r in kinds.get("other", [])})) or "none"
    return out


def applied_sdc(sdc: Path, settings: FlowSettings, run_dir: Path, routed: Path | None = None) -> Applied:
    """The SDC as OpenSTA holds it: on the flow's netlist with the flow's LEFs, or on the
    routed block (`routed`: the flow's results folder, its 6_final.odb and .spef), at the
    flow's corners with their Liberty files."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    design = (dict(odb=Path(routed) / "6_final.odb", spef=Path(routed) / "6_final.spef") if routed else
              dict(lefs=" ".join(map(str, settings.lefs())), verilog=settings.variables["VERILOG_FILES"],
                   top=block.DESIGN_NAME))
    env = block.sta_env({corner: settings.libs(corner) for corner in settings.corners}, Path(sdc).resolve(),
                        **design)
    env.update(ELKEEP_SDC_OUT=str(run_dir / "applied.sdc"), ELKEEP_FLOW_DIR=str(block.FLOW_DIR))
    log = run_dir / "constraints.log"
    code = block.run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], log, env=env)
    text = log.read_text()
    if code != 0 or "ELKEEP_CONSTRAINTS_DONE" not in text:
        raise SpecError(f"OpenSTA could not read {sdc}: see {log}")
    lines = [line.split() for line in text.splitlines() if line.startswith("ELKEEP_")]
    ports = {words[1]: words[2] for words in lines if words[0] == "ELKEEP_PORT"}
    clocks = [words[1:] for words in lines if words[0] == "ELKEEP_CLOCK"]
    records = [words[1:] for words in lines if words[0] == "ELKEEP_SDC"]
    worst = worst_slew_and_load(text.splitlines(), log) if routed else None
    return Applied(sdc_values(ports, clocks, records), worst, log)


# report_constraints.tcl's figures of the routed block (ns, pF)
SLEW_LINE = re.compile(r"ELKEEP_SLEW (\S+) (\S+) (\d+\.\d+) (\d+\.\d+)")
LOAD_LINE = re.compile(r"ELKEEP_LOAD (\S+) (\S+) (\d+\.\d+)")


def worst_slew_and_load(lines: list[str], log: Path) -> dict[str, float]:
    """The largest slew (rise or fall, every pin) and the largest load (every driver) over
    every corner, from report_constraints.tcl's ELKEEP_SLEW and ELKEEP_LOAD lines. A
    line of either kind that does not parse, or no line of a kind, fails."""
    values: dict[str, list[float]] = {"slew": [], "capacitance": []}
    for line in lines:
        kind = {"ELKEEP_SLEW": "slew", "ELKEEP_LOAD": "capacitance"}.get(line.split(" ", 1)[0])
        if kind is None:
            continue
        match = (SLEW_LINE if kind == "slew" else LOAD_LINE).fullmatch(line.rstrip())
        if not match:
            raise SpecError(f"unparsed line {line!r}: see {log}")
        values[kind] += [float(value) for value in match.groups()[2:]]
    for kind, found in values.items():
        if not found:
            raise SpecError(f"no {kind} of the routed block: see {log}")
    return {kind: max(found) for kind, found in values.items()}


# ---------------------------------------------------------------------------------------
# The limits the Liberty files state

def _limits_text(values: set[float | None], unit: str) -> str:
    numbers = sorted(v for v in values if v is not None)
    words = (["none"] if None in values or not values else []) + [f"{v:g}" for v in numbers]
    return " ".join(words) + (f" {unit}" if numbers and unit else "")


def liberty_limits(libs: list[Path]) -> dict[str, str]:
    """Max transition (every pin), max capacitance (output pins; ours and the kit's) and
    max fanout (the libraries' defaults and any output pin's) of the given Liberty
    files; a pin without its own limit takes its library's default. Ours: the libraries
    holding our described cells."""
    ours_cells = set(descriptions())
    transition: set[float | None] = set()
    capacitance: dict[bool, set[float | None]] = {True: set(), False: set()}
    fanout: dict[bool, set[float | None]] = {True: set(), False: set()}
    for path in libs:
        try:
            library = liberty.read(path)
        except (FileNotFoundError, liberty.LibertyError) as error:
            raise SpecError(str(error)) from None
        cells = library.find("cell")
        ours = any(cell.args[0] in ours_cells for cell in cells)

        def limit(group: liberty.Group, name: str) -> float | None:
            value = group.attributes.get(name, library.attributes.get(f"default_{name}"))
            return None if value is None else float(value)
        default_fanout = library.attributes.get("default_max_fanout")
        fanout[ours].add(None if default_fanout is None else float(default_fanout))
        for cell in cells:
            for pin in cell.find("pin"):
                transition.add(limit(pin, "max_transition"))
                if pin.attributes.get("direction") == "output":
                    capacitance[ours].add(limit(pin, "max_capacitance"))
                    if "max_fanout" in pin.attributes:
                        fanout[ours].add(float(pin.attributes["max_fanout"]))
    return {"max transition (Liberty)": _limits_text(transition, "ns"),
            "max capacitance (Liberty, our outputs)": _limits_text(capacitance[True], "pF"),
            "max capacitance (Liberty, kit outputs)": _limits_text(capacitance[False], "pF"),
            "max fanout (Liberty, kit)": _limits_text(fanout[False], ""),
            "max fanout (Liberty, our cells)": _limits_text(fanout[True], "")}


def flow_libs(settings: FlowSettings) -> list[Path]:
    return [lib for corner in settings.corners for lib in settings.libs(corner)]


# ---------------------------------------------------------------------------------------

def check(table: dict[str, str], settings: FlowSettings, run_dir: Path, sdc: Path | None = None) -> list[Difference]:
    """Every difference of the flow's SDC (or `sdc`), the flow, the sign-off and the
    Liberty from the table, and every stated value none of them answers."""
    sdc = Path(sdc or settings.variables["SDC_FILE"])
    sources = {f"SDC {sdc.name}": applied_sdc(sdc, settings, run_dir).values, "flow": settings.values(),
               "sign-off": signoff_values(), "Liberty": liberty_limits(flow_libs(settings))}
    return ([difference for source, found in sources.items() for difference in differences(table, found, source)]
            + unanswered(table, *sources.values()))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.flow.spec", description=__doc__.split("\n\n")[0])
    parser.add_argument("--sdc", type=Path, help="an SDC instead of the flow's (examples/orfs/constraint.sdc)")
    parser.add_argument("--run-dir", type=Path, default=DEFAULT_RUN_DIR)
    args = parser.parse_args(argv)
    try:
        lines = check(stated(), flow_settings(run_dir=args.run_dir), args.run_dir, args.sdc)
    except block.BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(map(str, lines)) if lines else f"the block applies every value of {README} and no other")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
