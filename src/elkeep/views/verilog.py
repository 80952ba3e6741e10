"""Verilog models of the cells: behaviour from each cell's description, specify delays
from the Liberty file.

Each Liberty cell must have a description (elkeep.cells.descriptions()); its module has
the description's pins in schematic order and `assign Y = CLK & (f)` from
description.verilog_expression, with a comment written from the description. Every path
delay is a specparam named after its Liberty arc and read from that arc's table at one
stated operating point (SPECIFY_SLEW_NS input slew, SPECIFY_LOAD_PF output load),
bilinear between table points. No tool turns Liberty into specify blocks (KIT-NOTES).

Arcs -> paths:  rising_edge / falling_edge         -> (posedge|negedge REL => (Y +: ..))
                combinational_rise/_fall (unate)    -> (posedge|negedge REL => (Y +: ..))
                combinational                       -> (REL => Y) = (rise, fall)
Arcs of any number of data pins. Constraint arcs (setup, hold, non_seq_*, min_pulse_width,
minimum_period, ...) carry no delay and are not written.
Icarus needs `-gspecify` to apply the specify block.

Flops (elkeep.cells.flops()) get a module each from their description alone (flop_module):
pins in schematic order, one `always @(<clock edge> or <clear edge> or <preset edge>)` block
(clear first, then preset, then the next state), the outputs from IQ. They have no delays
yet: a flop's Liberty is not written yet, so its module has no specify block.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from elkeep.cells.description import DescriptionError, Domino, Flop, verilog_of
from elkeep.files import write_text_atomic
from elkeep.views.liberty import Group, LibertyError, read

# The operating point at which every specify delay is read from its table: a kit index
# value each (the kit's slew and load indices), so the figure is a table entry itself.
SPECIFY_SLEW_NS = 0.0966
SPECIFY_LOAD_PF = 0.0234


def _child(group: Group, kind: str, name: str | None = None) -> Group | None:
    found = group.find(kind, name)
    return found[0] if found else None


def _complex(group: Group, name: str) -> list[str] | None:
    values = group.complex.get(name)
    return values[0] if values else None


def _floats(items: list[str]) -> list[float]:
    return [float(number) for item in items for number in item.replace(",", " ").split()]


def _time_unit_ns(library: Group) -> float:
    unit = str(library.attributes.get("time_unit", "1ns"))
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(ns|ps)", unit)
    if not match:
        raise LibertyError(f"Liberty: time_unit {unit!r} is not N ns or N ps")
    return float(match.group(1)) * (1.0 if match.group(2) == "ns" else 1e-3)


def _capacitance_unit_pf(library: Group) -> float:
    unit = _complex(library, "capacitive_load_unit") or ["1", "pf"]
    if not isinstance(unit, list) or len(unit) != 2 or unit[1].lower() not in ("pf", "ff"):
        raise LibertyError(f"Liberty: capacitive_load_unit {unit!r} is not (N, pf|ff)")
    return float(unit[0]) * (1.0 if unit[1].lower() == "pf" else 1e-3)


def table_value(library: Group, table: Group, slew_ns: float, load_pf: float) -> float:
    """A delay table read at (slew, load) in ns; bilinear inside the table, never beyond."""
    template = _child(library, "lu_table_template", table.args[0]) if table.args else None
    variables = {}
    indices = {}
    for number in ("1", "2"):
        index = _complex(table, f"index_{number}") or (template and _complex(template, f"index_{number}"))
        if not index:
            raise LibertyError(f"Liberty: table {table.kind} has no index_{number}")
        indices[number] = _floats(index)
        variables[number] = str(template.attributes.get(f"variable_{number}", "")) if template else ""
    rows = [_floats([row]) for row in _complex(table, "values") or []]
    time_unit = _time_unit_ns(library)
    cap_unit = _capacitance_unit_pf(library)
    slew_axis, load_axis = "1", "2"
    if "capacitance" in variables["1"]:
        slew_axis, load_axis = "2", "1"
    elif variables["1"] and "transition" not in variables["1"]:
        raise LibertyError(f"Liberty: table variable {variables['1']!r} is neither slew nor load")
    point = {slew_axis: slew_ns / time_unit, load_axis: load_pf / cap_unit}

    def bracket(axis: str) -> tuple[int, int, float]:
        index = indices[axis]
        value = point[axis]
        if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
            raise LibertyError(f"Liberty: {value} outside the table index {index}")
        if len(index) == 1:
            return 0, 0, 0.0
        for low in range(len(index) - 1):
            if value <= index[low + 1] + 1e-12:
                return low, low + 1, (value - index[low]) / (index[low + 1] - index[low])
        raise AssertionError("unreachable")

    i0, i1, fraction_1 = bracket("1")
    j0, j1, fraction_2 = bracket("2")
    if len(rows) != len(indices["1"]) or any(len(row) != len(indices["2"]) for row in rows):
        raise LibertyError(f"Liberty: table {table.kind} values do not match its indices")
    low = rows[i0][j0] * (1 - fraction_2) + rows[i0][j1] * fraction_2
    high = rows[i1][j0] * (1 - fraction_2) + rows[i1][j1] * fraction_2
    return (low * (1 - fraction_1) + high * fraction_1) * time_unit


# ---------------------------------------------------------------- cell models

@dataclass
class SpecifyPath:
    """One specify path: `edge` is 'posedge', 'negedge' or '' (full path, rise and fall)."""
    source: str
    output: str
    edge: str
    delays: dict[str, float]   # 'rise' and/or 'fall' in ns
    arc: str                   # specparam stem, e.g. CLK_Y (the specparam adds _rise/_fall)


_EDGE = {
    ("rising_edge", ""): "posedge", ("falling_edge", ""): "negedge",
    ("combinational_rise", "positive_unate"): "posedge",
    ("combinational_rise", "negative_unate"): "negedge",
    ("combinational_fall", "positive_unate"): "negedge",
    ("combinational_fall", "negative_unate"): "posedge",
}
# timing_type values that constrain and carry no delay (Liberty's constraint arc types)
_CONSTRAINTS = re.compile(r"setup|hold|recovery|removal|skew|min_pulse|minimum_period|nochange|"
                          r"non_seq|clock_tree_path")


def cell_paths(library: Group, cell: Group, slew_ns: float, load_pf: float) -> list[SpecifyPath]:
    """The delay arcs of one cell as specify paths, in Liberty order."""
    paths = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            timing_type = str(timing.attributes.get("timing_type", "combinational"))
            if _CONSTRAINTS.search(timing_type):
                continue
            sense = str(timing.attributes.get("timing_sense", ""))
            delays = {}
            for kind in ("rise", "fall"):
                table = _child(timing, f"cell_{kind}")
                if table is not None:
                    delays[kind] = table_value(library, table, slew_ns, load_pf)
            if not delays:
                raise LibertyError(f"Liberty: {cell.args[0]}/{pin.args[0]} arc {timing_type} "
                                   "has no cell_rise/cell_fall")
            for related in str(timing.attributes.get("related_pin", "")).split():
                if timing_type == "combinational":
                    edge = ""
                elif (timing_type, "") in _EDGE and timing_type.endswith("edge"):
                    edge = _EDGE[(timing_type, "")]
                elif (timing_type, sense) in _EDGE:
                    edge = _EDGE[(timing_type, sense)]
                else:
                    raise LibertyError(f"Liberty: {cell.args[0]}/{pin.args[0]}: arc type "
                                       f"{timing_type} {sense} has no specify form here")
                paths.append(SpecifyPath(related, pin.args[0], edge, delays,
                                         f"{related}_{pin.args[0]}"))
    seen: set[str] = set()
    for path in paths:
        for kind in path.delays:
            key = f"{path.arc}_{kind}"
            if key in seen:
                raise LibertyError(f"Liberty: cell {cell.args[0]} has two {kind} arcs {path.arc}")
            seen.add(key)
    return paths


def cell_description(name: str) -> Domino:
    """The description of a Liberty cell; a cell without one is an error that names it."""
    from elkeep.cells import descriptions
    cells = descriptions()
    if name not in cells:
        raise LibertyError(f"Liberty cell {name} has no description in elkeep.cells "
                           f"(described: {', '.join(sorted(cells)) or 'none'}): no behavioural model for it")
    return cells[name]


def model_comment(cell: Domino) -> list[str]:
    """The module's comment lines, from the description."""
    lines = [f"{cell.name}: footed domino, {cell.output} = {cell.verilog_expression}; "
             f"{cell.output} = 0 while {cell.clock} = 0 (precharge).",
             f"While {cell.clock} = 1 the inputs may rise but not fall (domino); "
             f"topmost input(s): {', '.join(cell.topmost)}."]
    if cell.notes:
        lines.append(cell.notes)
    return lines


def _head(name: str, comment: list[str], inputs: tuple[str, ...], outputs: tuple[str, ...]) -> list[str]:
    """A module's first lines: its comment, its ports (inputs, then outputs), their directions."""
    return ["`celldefine", *(f"// {line}" for line in comment),
            f"module {name} ({', '.join(inputs + outputs)});",
            f"  output {', '.join(outputs)};",
            f"  input {', '.join(inputs)};"]


def _ns(value: float) -> str:
    return f"{value:.4f}"


def module_text(library: Group, cell: Group, slew_ns: float, load_pf: float,
                description: Domino | None = None) -> str:
    """One cell's module; `description` defaults to the cell's in elkeep.cells."""
    name = cell.args[0]
    model = description or cell_description(name)
    if model.name != name:
        raise LibertyError(f"Liberty cell {name} given the description of {model.name}")
    liberty_pins = {pin.args[0] for pin in cell.find("pin")}
    ports = list(model.inputs) + [model.output]     # the schematic's order, no supplies
    missing = [pin for pin in ports if pin not in liberty_pins]
    if missing:
        raise LibertyError(f"Liberty cell {name} lacks pin(s) {', '.join(missing)} of its description")
    paths = cell_paths(library, cell, slew_ns, load_pf)
    if not paths:
        raise LibertyError(f"Liberty cell {name} has no delay arcs")
    stray = sorted({path.source for path in paths} - set(model.inputs))
    if stray:
        raise LibertyError(f"Liberty cell {name} has arcs from {', '.join(stray)}, not an input "
                           "of its description")
    lines = _head(name, model_comment(model), model.inputs, (model.output,))
    lines += ["", f"  assign {model.output} = {model.verilog_expression};",
              "", "  specify"]
    for path in paths:
        for kind, value in sorted(path.delays.items(), key=lambda item: item[0] != "rise"):
            lines.append(f"    specparam t_{path.arc}_{kind} = {_ns(value)};")
    for path in paths:
        names = {kind: f"t_{path.arc}_{kind}" for kind in path.delays}
        if path.edge:
            # a domino edge arc moves the output one way: its one delay is that table
            if len(names) != 1:
                raise LibertyError(f"Liberty: edge arc {path.arc} ({path.edge}) has both "
                                   "cell_rise and cell_fall; no model for it here")
            (kind, delay_name), = names.items()
            target = "1'b1" if kind == "rise" else "1'b0"
            lines.append(f"    ({path.edge} {path.source} => ({path.output} +: {target})) = {delay_name};")
        else:
            rise = names.get("rise", names.get("fall"))
            fall = names.get("fall", names.get("rise"))
            lines.append(f"    ({path.source} => {path.output}) = ({rise}, {fall});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- flop models

def _edge(flop: Flop, field_name: str) -> tuple[str, str]:
    """(sensitivity, condition) of an asynchronous clear or preset: a pin or its
    negation, as Verilog's edge-sensitive `always` needs (`!RESET_B` -> negedge RESET_B)."""
    expression = getattr(flop, field_name)
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", expression)
    if not match:
        raise DescriptionError(f"{flop.name}: {field_name} {expression!r} is not a pin or !pin: "
                               "no edge-sensitive Verilog form for it here")
    return f"{'negedge' if match.group(1) else 'posedge'} {match.group(2)}", verilog_of(expression.strip())


def flop_comment(flop: Flop) -> list[str]:
    """The flop module's comment lines, from the description."""
    kinds = {"IQ": "IQ", "IQN": "!IQ"}
    actions = [f"asynchronous clear (IQ = 0) while {flop.clear}"] if flop.clear else []
    actions += [f"asynchronous preset (IQ = 1) while {flop.preset}"] if flop.preset else []
    lines = [f"{flop.name}: D flop, IQ <= {flop.next_state} on the {flop.clock_edge} edge of {flop.clock}"
             + "".join(f"; {action}" for action in actions) + ".",
             ", ".join(f"{pin} = {kinds[kind]}" for pin, kind in flop.outputs.items())
             + ". No delays: the flop's Liberty comes in a later issue (no specify block yet)."]
    if flop.clear and flop.preset:
        lines.append("Clear wins over preset.")
    if flop.notes:
        lines.append(flop.notes)
    return lines


def flop_module(flop: Flop) -> str:
    """One flop's module from its description: pins in schematic order (no supplies)."""
    taken = [pin for pin in flop.pins if pin in ("IQ", "IQN")]
    if taken:
        raise DescriptionError(f"{flop.name}: pin {taken[0]} is the name of the module's state")
    edges = [f"{'posedge' if flop.clock_edge == 'rising' else 'negedge'} {flop.clock}"]
    # each condition on a line of its own, its assignment on the next: LibreLane's linter
    # model drops any line of the form `word (...) ... ;` (a primitive's instance) first
    branches = []
    for field_name, value in (("clear", "1'b0"), ("preset", "1'b1")):
        if getattr(flop, field_name):
            sensitivity, condition = _edge(flop, field_name)
            edges.append(sensitivity)
            branches.append((f"if ({condition})", f"IQ <= {value};"))
    branches.append(("", f"IQ <= {verilog_of(flop.next_state)};"))
    body = []
    for number, (condition, assignment) in enumerate(branches):
        head = " ".join(word for word in ("else" if number else "", condition) if word)
        if head:
            body += [head, f"  {assignment}"]
        else:
            body.append(assignment)
    inputs = (flop.clock,) + flop.inputs
    lines = _head(flop.name, flop_comment(flop), inputs, tuple(flop.outputs))
    lines += ["  reg IQ;", "",
              f"  always @({' or '.join(edges)})"]
    lines += [f"    {line}" for line in body]
    lines.append("")
    lines += [f"  assign {pin} = {'IQ' if kind == 'IQ' else '~IQ'};" for pin, kind in flop.outputs.items()]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def verilog_text(lib_paths: list[Path], slew_ns: float = SPECIFY_SLEW_NS,
                 load_pf: float = SPECIFY_LOAD_PF, cells: dict[str, Domino] | None = None,
                 flops: dict[str, Flop] | None = None) -> str:
    """Verilog of every cell of the Liberty file(s) and of every flop (modules sorted by
    name). `cells` gives the domino descriptions by name (default:
    elkeep.cells.descriptions()), `flops` the flops' (default: elkeep.cells.flops())."""
    if flops is None:
        from elkeep.cells import flops as library_flops
        flops = library_flops()
    modules = {}
    sources = []
    for lib_path in lib_paths:
        library = read(Path(lib_path))
        sources.append(f"{Path(lib_path).name} (library {library.args[0]})")
        for cell in library.find("cell"):
            name = cell.args[0]
            if name in modules:
                raise LibertyError(f"cell {name} is in more than one Liberty file")
            if cells is not None and name not in cells:
                raise LibertyError(f"Liberty cell {name} has no description among "
                                   f"{', '.join(sorted(cells)) or 'none'}: no behavioural model for it")
            modules[name] = module_text(library, cell, slew_ns, load_pf,
                                        None if cells is None else cells[name])
    if not modules:
        raise LibertyError(f"no cell in {', '.join(str(p) for p in lib_paths)}")
    for name, flop in flops.items():
        if name in modules:
            raise LibertyError(f"{name} is a Liberty cell and a flop: no model for a flop's Liberty yet")
        modules[name] = flop_module(flop)
    header = [
        "// Elkeep cell models, written by elkeep.views.verilog. Do not edit.",
        "// Behaviour from each cell's description (elkeep.cells); specify delays (ns) are",
        f"// the Liberty tables of {', '.join(sources)}",
        f"// read at input slew {slew_ns} ns and output load {load_pf} pF.",
        "// Simulate with Icarus `iverilog -gspecify` to apply them.",
        # LibreLane's STA reads EXTRA_VERILOG_MODELS as netlists unless they carry this
        # marker; the cells are timed from their Liberty.
        "/// sta-blackbox (LibreLane: OpenSTA times these cells from their Liberty)",
        "`timescale 1ns/1ps",
        "",
    ]
    return "\n".join(header) + "\n".join(modules[name] for name in sorted(modules))


def write_verilog(lib_paths: list[Path], out: Path, slew_ns: float = SPECIFY_SLEW_NS,
                  load_pf: float = SPECIFY_LOAD_PF, cells: dict[str, Domino] | None = None,
                  flops: dict[str, Flop] | None = None) -> Path:
    out = Path(out)
    text = verilog_text([Path(p) for p in lib_paths], slew_ns, load_pf, cells, flops)
    return write_text_atomic(out, text)


def specparams(verilog: str) -> dict[str, float]:
    """specparam name -> value of a Verilog text (for checks and tests)."""
    return {name: float(value) for name, value in
            re.findall(r"specparam\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*;", verilog)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.views.verilog",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--lib", nargs="+", required=True, type=Path, help="Liberty file(s)")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        write_verilog(args.lib, args.out)
    except (LibertyError, DescriptionError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
