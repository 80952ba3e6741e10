"""Elkeep's devices as typed functions: each returns the segments of a MOS strip
(see geometry.draw_strip), so a cell can join devices that share a diffusion region,
and `draw_*` functions draw a device alone (what the PCells in library.py call).

Net names inside a device are its terminals; a cell renames them when it joins strips.
"""
from __future__ import annotations

from dataclasses import replace

from elkeep import tech
from elkeep.pcells.geometry import (Gate, LayoutRuleError, Region, check_count, check_length, check_number,
                                    check_width, plan_region)

LV_NMOS = "sg13_lv_nmos"
LV_PMOS = "sg13_lv_pmos"


def min_length() -> float:
    return tech.rule("Gat.a")


def mos_stack(count: int, width: float, length: float | None = None,
              nets: list[str] | None = None, gates: list[str] | None = None,
              inner_length: float | None = None) -> list:
    """Series stack: count gates sharing diffusion; only the two ends are contacted.

    nets: count + 1 diffusion nets, left to right (default S, N1.., D);
    gates: count gate nets (default G, or G1.. for more than one). inner_length: the
    uncontacted gap between gates (default: room for a gate contact pad on every gate,
    Gat.b apart, and never under Gat.b itself).
    """
    count = check_count("count", count)
    width = check_width("width", width)
    length = check_length("length", min_length() if length is None else length)
    nets = nets or ["S"] + [f"N{i}" for i in range(1, count)] + ["D"]
    gates = gates or (["G"] if count == 1 else [f"G{i}" for i in range(1, count + 1)])
    if len(nets) != count + 1 or len(gates) != count:
        raise ValueError(f"a stack of {count} has {count + 1} diffusion nets and {count} gates")
    if inner_length is None:
        pads_apart = gate_pad_width() - length + tech.rule("Gat.b")
        inner_length = round(max(pads_apart, tech.rule("Gat.b")), 6)
    segments: list = [Region(nets[0])]
    for index in range(count):
        segments.append(Gate(gates[index], width, length))
        last = index == count - 1
        segments.append(Region(nets[index + 1], contact=last, length=None if last else inner_length))
    return segments


def precharge(width: float, length: float | None = None) -> list:
    """PMOS that pulls the dynamic node high while CLK is low: VDD | CLK | DYN."""
    width = check_width("width", width)
    length = check_length("length", min_length() if length is None else length)
    return [Region("VDD"), Gate("CLK", width, length), Region("DYN")]


def keeper(width: float, length: float | None = None) -> list:
    """PMOS that holds the dynamic node high, gated by the output: DYN | Y | VDD."""
    width = check_width("width", width)
    length = check_length("length", min_length() if length is None else length)
    return [Region("DYN"), Gate("Y", width, length), Region("VDD")]


def inverter_pmos_width(nmos_width: float, ratio: float) -> float:
    """The PMOS width of a P:N = ratio inverter, nmos_width x ratio on the grid; refused
    (naming ratio) where that falls under Act.a."""
    nmos_width = check_width("nmos_width", nmos_width)
    ratio = check_number("ratio", ratio)
    if ratio <= 0:
        raise LayoutRuleError(f"ratio = {ratio:g} is not positive (P:N by width)")
    pmos_width = snap(nmos_width * ratio)
    if pmos_width < tech.rule("Act.a") - 1e-9:
        raise LayoutRuleError(
            f"ratio = {ratio:g} gives a PMOS of nmos_width x ratio = {pmos_width:g} um, under "
            f"Act.a = {tech.rule('Act.a'):g} um (minimum Activ width)")
    return pmos_width


def skewed_inverter(nmos_width: float, ratio: float, length: float | None = None) -> tuple[list, list]:
    """High-skew output inverter: (nmos, pmos) strips Y | A | VSS/VDD, P:N = ratio by
    width. Both Y regions are as long as the longer one needs, so the two gates line up
    (a device narrower than a contact needs a longer end region)."""
    pmos_width = inverter_pmos_width(nmos_width, ratio)
    nmos_width = float(nmos_width)
    length = check_length("length", min_length() if length is None else length)
    y_length = max(plan_region(Region("Y"), None, tech.um(w)).minimum for w in (nmos_width, pmos_width))
    return ([Region("Y", length=y_length / 1000), Gate("A", nmos_width, length), Region("VSS")],
            [Region("Y", length=y_length / 1000), Gate("A", pmos_width, length), Region("VDD")])


def snap(value: float) -> float:
    step = tech.rule("grid")
    return round(round(value / step) * step, 6)


def gate_pad_width() -> float:
    """Width of the GatPoly pad under a gate contact: Cnt.a plus Cnt.d on both sides."""
    return tech.rule("Cnt.a") + 2 * tech.rule("Cnt.d")


def reverse(segments: list) -> list:
    """The same device drawn mirrored left to right."""
    return list(reversed(segments))


def join(*parts: list) -> list:
    """Join devices into one strip: each part's last region is the next part's first."""
    joined = list(parts[0])
    for part in parts[1:]:
        shared, first = joined[-1], part[0]
        if shared.net != first.net:
            raise ValueError(f"cannot share diffusion between nets {shared.net} and {first.net}")
        lengths = [r.length for r in (shared, first) if r.length is not None]
        joined[-1] = replace(shared, contact=shared.contact or first.contact,
                             length=max(lengths) if lengths else None,
                             contact_span=shared.contact_span or first.contact_span)
        joined.extend(part[1:])
    return joined


def rename(segments: list, **nets: str) -> list:
    """Rename terminal nets (gates and regions) to the cell's nets."""
    return [replace(s, net=nets.get(s.net, s.net)) for s in segments]
