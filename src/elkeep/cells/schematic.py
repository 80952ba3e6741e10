"""A cell's hand schematic with other device sizes: the LVS reference of the cell drawn
with those sizes (elkeep.cells.description.DominoSizes).

Each device line of the hand schematic is given a role from its type and its gate net
alone, so no cell's netlist is named here:

    PMOS, gate the clock        a precharge finger      precharge_width / precharge_fingers
    PMOS, gate the output       the keeper              keeper_width
    PMOS, gate the dynamic node an inverter PMOS finger inverter_pmos_width / its fingers
    NMOS, gate the dynamic node an inverter NMOS finger inverter_nmos_width / its fingers
    NMOS, gate the clock        a foot finger           foot_width / foot_fingers
    NMOS, gate a data pin       an input finger         input_width / input_fingers (each pin)

The dynamic node is the precharge's drain (its diffusion net that is not a supply). A
role whose finger count changes is redrawn from its first line, when all its lines join
the same nets (parallel fingers); otherwise the schematic cannot say where new fingers go
and the resize is refused. Resized to the description's own sizes, the text is the hand
schematic byte for byte.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from elkeep.cells.description import Domino, DominoSizes
from elkeep.pcells.devices import LV_NMOS, LV_PMOS


class SchematicError(ValueError):
    """A hand schematic whose devices cannot be given a role, or resized as asked."""


@dataclass
class _Device:
    index: int                  # line number in the text
    name: str
    nets: tuple[str, str, str, str]   # drain, gate, source, bulk
    model: str
    role: str = ""


_WIDTH = re.compile(r"(?<=\s)w=([0-9.eE+-]+)u(?=\s|$)")


def _subckt_lines(lines: list[str], cell: str) -> range:
    """The line numbers inside `.SUBCKT cell` ... `.ENDS`."""
    words = [line.split() for line in lines]
    start = next((i for i, w in enumerate(words) if len(w) >= 2 and w[0].lower() == ".subckt"
                  and w[1] == cell), None)
    if start is None:
        raise SchematicError(f"no .SUBCKT {cell} in the schematic")
    end = next((i for i in range(start + 1, len(lines)) if words[i][:1] and words[i][0].lower() == ".ends"),
               None)
    if end is None:
        raise SchematicError(f".SUBCKT {cell} has no .ENDS")
    return range(start + 1, end)


def _devices(cell: Domino, lines: list[str]) -> list[_Device]:
    found = []
    for index in _subckt_lines(lines, cell.name):
        words = lines[index].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise SchematicError(f"{cell.name}: continuation lines are not read ({lines[index]!r})")
        if words[0][0] not in "Mm" or len(words) < 6 or words[5] not in (LV_NMOS, LV_PMOS):
            raise SchematicError(f"{cell.name}: {words[0]} is not a {LV_NMOS}/{LV_PMOS} device line")
        if not _WIDTH.search(lines[index]):
            raise SchematicError(f"{cell.name}: {words[0]} has no w=...u")
        found.append(_Device(index, words[0], tuple(words[1:5]), words[5]))
    return found


def _assign_roles(cell: Domino, found: list[_Device]) -> None:
    supplies = set(cell.supplies)
    precharge = [d for d in found if d.model == LV_PMOS and d.nets[1] == cell.clock]
    drains = {net for d in precharge for net in (d.nets[0], d.nets[2]) if net not in supplies}
    if len(drains) != 1:
        raise SchematicError(f"{cell.name}: the precharge (PMOS gated by {cell.clock}) must have one "
                             f"drain net, the dynamic node; found {sorted(drains)}")
    dynamic = drains.pop()
    for device in found:
        gate, pmos = device.nets[1], device.model == LV_PMOS
        if gate == cell.clock:
            device.role = "precharge" if pmos else "foot"
        elif gate == dynamic:
            device.role = "inverter_pmos" if pmos else "inverter_nmos"
        elif pmos and gate == cell.output:
            device.role = "keeper"
        elif not pmos and gate in cell.data_pins:
            device.role = f"input:{gate}"
        else:
            raise SchematicError(f"{cell.name}: {device.name} ({device.model}, gate {gate}) has no role "
                                 "in a footed domino gate")


def _fingers(sizes: DominoSizes, role: str) -> tuple[float, int]:
    """(finger width um, finger count) of a role."""
    total, count = {
        "precharge": (sizes.precharge_width, sizes.precharge_fingers),
        "keeper": (sizes.keeper_width, 1),
        "inverter_pmos": (sizes.inverter_pmos_width, sizes.inverter_pmos_fingers),
        "inverter_nmos": (sizes.inverter_nmos_width, sizes.inverter_nmos_fingers),
        "foot": (sizes.foot_width, sizes.foot_fingers),
    }.get(role, (sizes.input_width, sizes.input_fingers))
    return sizes.finger(total, count), count


def width_text(width: float) -> str:
    """A width as the hand schematics write it: two decimals, three where the grid needs them."""
    text = f"{width:.2f}"
    return text if abs(float(text) - width) < 1e-9 else f"{width:.3f}"


def resized(cell: Domino, sizes: DominoSizes | None = None) -> str:
    """The hand schematic of `cell` with `sizes` (default: the description's own)."""
    sizes = cell.sizes if sizes is None else sizes
    text = cell.schematic.read_text()
    lines = text.split("\n")
    found = _devices(cell, lines)
    _assign_roles(cell, found)
    roles = {device.role: [d for d in found if d.role == device.role] for device in found}
    for pin in cell.data_pins:
        if f"input:{pin}" not in roles:
            raise SchematicError(f"{cell.name}: no device of the schematic is gated by {pin}")
    missing = {"precharge", "keeper", "inverter_pmos", "inverter_nmos", "foot"} - set(roles)
    if missing:
        raise SchematicError(f"{cell.name}: the schematic has no {', '.join(sorted(missing))} device")
    replacement: dict[int, list[str]] = {}
    for role, group in roles.items():
        width, count = _fingers(sizes, role)
        new = _WIDTH.sub(f"w={width_text(width)}u", lines[group[0].index])
        if count == len(group):
            for device in group:
                replacement[device.index] = [_WIDTH.sub(f"w={width_text(width)}u", lines[device.index])]
            continue
        # another finger count: parallel fingers only, renamed <stem><n> in the first one's place
        if len({device.nets for device in group}) != 1:
            raise SchematicError(f"{cell.name}: the schematic's {role} devices join different nets; "
                                 f"it cannot say where {count} of them go")
        stem = re.sub(r"\d+$", "", group[0].name)
        body = new.split(None, 1)[1]
        replacement[group[0].index] = [f"{stem}{number} {body}" for number in range(count)]
        for device in group[1:]:
            replacement[device.index] = []
    out = []
    for index, line in enumerate(lines):
        out += replacement.get(index, [line])
    result = "\n".join(out)
    if sizes != cell.sizes and result != text:
        result = (f"* Resized from the hand schematic (widths and finger counts only): {sizes}\n"
                  + result)
    return result
