"""Static references: the kit gates a description names (`StaticReference`), as one
SPICE .subckt the bench runs, with their area, transistor count and Liberty delays.

The netlist is built at run time from the kit's own SPICE file (libs.ref/sg13g2_stdcell/
spice, pre-layout: the kit ships no extracted netlist): the kit .subckt of every gate
used, then a wrapper .subckt named after the reference whose pins are the reference's
driven inputs (those some gate reads, in data-pin order), its output, VDD and VSS, and
one call per gate with the kit pins tied to the nets of the description.

Liberty delay of a path: the kit's Liberty tables of each gate along the path from an
input to the output, read at the stage's input slew (the previous stage's transition)
and its load (the Liberty pin capacitances of the gates its output drives, plus the
bench load at the reference's output). For a single kit cell that is its own table
entry; for a composite it is what an STA tool would say, an estimate made without
simulating.
"""
from __future__ import annotations

import functools
import re

from elkeep import tech
from elkeep.cells.description import StaticReference
from elkeep.characterization.bench import CompareError, Conditions
from elkeep.signoff.pex import joined_lines, subckt_pins
from elkeep.views import liberty

KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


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


@functools.lru_cache(maxsize=None)
def _kit_spice() -> str:
    return tech.kit_path(KIT_SPICE).read_text()


def kit_netlist(cell: str) -> str:
    """The kit's (pre-layout) SPICE netlist of one standard cell."""
    return subckt_text(_kit_spice(), cell)


def subckt_name(reference: StaticReference) -> str:
    """The wrapper's .subckt name: the label with every non-word run made '_'."""
    return "ref_" + re.sub(r"\W+", "_", reference.label).strip("_")


def driven_inputs(reference: StaticReference) -> list[str]:
    """The reference's inputs some gate reads, in data-pin order (the rest are unused:
    the user's or4 beside an OR8 has four)."""
    read = {net for gate in reference.gates for net in gate.pins.values()}
    return [net for net in reference.inputs if net in read]


def _gate_output(gate_pins: list[str], cell: str, pins: dict[str, str]) -> str:
    """The output pin of a kit gate: its non-supply pin that is first in the kit's order
    (the kit writes outputs first: X A B VDD VSS), checked against the description."""
    signal = [pin for pin in gate_pins if pin not in SUPPLIES]
    missing = [pin for pin in signal if pin not in pins]
    extra = [pin for pin in pins if pin not in signal]
    if missing or extra:
        raise CompareError(f"kit {cell} has pins {signal}; the reference ties {sorted(pins)}")
    return signal[0]


def netlist(reference: StaticReference) -> tuple[str, str]:
    """(SPICE text, wrapper .subckt name) of the reference."""
    if reference.output in reference.inputs:
        raise CompareError(f"reference {reference.label}: output {reference.output} is an input")
    if reference.timed not in driven_inputs(reference):
        raise CompareError(f"reference {reference.label}: timed input {reference.timed} is not "
                           f"read by any gate")
    name = subckt_name(reference)
    inputs = driven_inputs(reference)
    blocks = {gate.cell: kit_netlist(gate.cell) for gate in reference.gates}
    calls = []
    drivers: dict[str, str] = {}
    for index, gate in enumerate(reference.gates):
        order = subckt_pins(blocks[gate.cell], gate.cell)
        out_pin = _gate_output(order, gate.cell, gate.pins)
        net = gate.pins[out_pin]
        if net in drivers or net in reference.inputs:
            raise CompareError(f"reference {reference.label}: net {net} driven by {gate.cell} "
                               f"and {drivers.get(net, 'an input')}")
        drivers[net] = gate.cell
        calls.append(f"x{index} " + " ".join(pin if pin in SUPPLIES else gate.pins[pin]
                                             for pin in order) + f" {gate.cell}")
    if reference.output not in drivers:
        raise CompareError(f"reference {reference.label}: no gate drives {reference.output}")
    pins = inputs + [reference.output, *SUPPLIES]
    text = ("".join(blocks.values()) + f"* {reference.label}: kit cells wired as the description says\n"
            f".subckt {name} {' '.join(pins)}\n" + "\n".join(calls) + "\n.ends\n")
    return text, name


def kit_lef_size(cell: str) -> tuple[float, float]:
    """(width, height) in um from SIZE of the kit LEF macro."""
    macro = _kit_macros().get(cell)
    if macro is None or macro.size is None:
        raise CompareError(f"the kit LEF has no SIZE for {cell}")
    return macro.size


def kit_lef_area(cell: str) -> float:
    """um2 from SIZE of the kit LEF macro."""
    width, height = kit_lef_size(cell)
    return width * height


@functools.lru_cache(maxsize=None)
def _kit_macros() -> dict:
    from elkeep.views.lef import read_lef_macros
    return read_lef_macros(tech.kit_path(tech.KIT_LEF).read_text())


def area(reference: StaticReference) -> float:
    """um2: the sum of the kit LEF sizes of its gates."""
    return sum(kit_lef_area(gate.cell) for gate in reference.gates)


def device_count(text: str) -> int:
    """MOS calls in a SPICE text (every .subckt in it)."""
    return sum(1 for line in joined_lines(text)
               if line[0] in "Xx" and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line))


def transistors(reference: StaticReference) -> int:
    return sum(device_count(kit_netlist(gate.cell)) for gate in reference.gates)


# ------------------------------------------------------------------ Liberty

@functools.lru_cache(maxsize=None)
def kit_liberty_cell(corner: str, cell: str) -> tuple[liberty.Group, liberty.Group]:
    """(library header with that one cell, the cell group) of the kit's Liberty."""
    lib = liberty.parse(liberty.excerpt(_kit_liberty_text(corner), cell))
    return lib, lib.one("cell", cell)


@functools.lru_cache(maxsize=None)
def _kit_liberty_text(corner: str) -> str:
    return tech.kit_liberty(corner).read_text()


def liberty_table(lib: liberty.Group, cell: liberty.Group, output: str, related: str,
                  timing_types: tuple[str, ...], kind: str) -> liberty.Group | None:
    """The first `kind` table (cell_rise, rise_transition, ...) of output's timing from
    `related` with one of timing_types; None if there is none."""
    for pin in cell.find("pin", output):
        for timing in pin.find("timing"):
            if (str(timing.attributes.get("related_pin")) == related and
                    str(timing.attributes.get("timing_type", "combinational")) in timing_types):
                tables = timing.find(kind)
                if tables:
                    return tables[0]
    return None


def _sense(cell: liberty.Group, output: str, related: str) -> str:
    for pin in cell.find("pin", output):
        for timing in pin.find("timing"):
            if str(timing.attributes.get("related_pin")) == related:
                return str(timing.attributes.get("timing_sense", ""))
    raise CompareError(f"kit Liberty: no timing {related} -> {output} in {cell.args[0]}")


def _pin_capacitance(corner: str, cell: str, pin: str) -> float:
    """pF, the kit Liberty's `capacitance` of an input pin."""
    lib, group = kit_liberty_cell(corner, cell)
    pins = group.find("pin", pin)
    if not pins or "capacitance" not in pins[0].attributes:
        raise CompareError(f"kit Liberty: {cell} pin {pin} has no capacitance")
    from elkeep.views.verilog import _capacitance_unit_pf
    return float(pins[0].attributes["capacitance"]) * _capacitance_unit_pf(lib)


def _clamped(lib: liberty.Group, table: liberty.Group, slew_ns: float) -> float:
    """An inner stage's slew held inside the table's slew index (a fast first stage can
    fall a little under the kit's smallest slew)."""
    template = lib.one("lu_table_template", table.args[0])
    index = liberty.numbers(template.complex["index_1"][0][0])
    if "transition" not in str(template.attributes.get("variable_1", "")):
        raise CompareError(f"kit Liberty template {table.args[0]}: index_1 is not the input slew")
    return min(max(slew_ns, index[0]), index[-1])


def _outputs(reference: StaticReference) -> list[str]:
    """The output pin of each gate, in gate order."""
    return [_gate_output(subckt_pins(kit_netlist(gate.cell), gate.cell), gate.cell, gate.pins)
            for gate in reference.gates]


def liberty_path(reference: StaticReference, net: str, edge: str, cond: Conditions) -> tuple[float, float]:
    """(delay s, output transition s) from `net` making `edge` to the reference's output,
    by the kit's Liberty tables along the path (see the module docstring; an inner stage's
    slew is held inside the table index)."""
    from elkeep.views.verilog import table_value
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', got {edge!r}")
    outputs = _outputs(reference)
    readers = lambda wire: [(gate, pin) for gate, out in zip(reference.gates, outputs)  # noqa: E731
                            for pin, value in gate.pins.items() if value == wire and pin != out]
    delay, slew_ns = 0.0, cond.slew_ns
    seen: set[str] = set()
    while net != reference.output:
        stages = readers(net)
        if len(stages) != 1 or net in seen:
            raise CompareError(f"reference {reference.label}: net {net} does not lead to "
                               f"{reference.output} through exactly one gate")
        seen.add(net)
        gate, pin = stages[0]
        out_pin = outputs[reference.gates.index(gate)]
        out_net = gate.pins[out_pin]
        load = sum(_pin_capacitance(cond.corner, other.cell, other_pin) for other, other_pin in readers(out_net))
        if out_net == reference.output:
            load += cond.load_pf
        lib, group = kit_liberty_cell(cond.corner, gate.cell)
        sense = _sense(group, out_pin, pin)
        if sense not in ("positive_unate", "negative_unate"):
            raise CompareError(f"kit Liberty: {gate.cell} {pin} -> {out_pin} is {sense or 'unsensed'}")
        if sense == "negative_unate":
            edge = "fall" if edge == "rise" else "rise"
        tables = [liberty_table(lib, group, out_pin, pin, ("combinational",), kind)
                  for kind in (f"cell_{edge}", f"{edge}_transition")]
        if None in tables:
            raise CompareError(f"kit Liberty: {gate.cell} {pin} -> {out_pin} has no {edge} tables")
        slew_ns = _clamped(lib, tables[0], slew_ns)
        delay += table_value(lib, tables[0], slew_ns, load) * 1e-9
        slew_ns = table_value(lib, tables[1], slew_ns, load)
        net = out_net
    return delay, slew_ns * 1e-9
