"""Straight-gate MOS strips: the one drawing routine behind every Elkeep device.

A strip is a row of diffusion regions and vertical gates, left to right:
    Region, Gate, Region, Gate, ..., Region
Gates of different widths may share a region: the region is as tall as the widest
neighbour and narrows to a gate's width Gat.d before that gate (a dog-bone), so the
step in Activ keeps its distance to the gate poly. A region is contacted (a column of
Cont under Metal1) or not (an inner node of a series stack). All lengths are derived
from the kit's rules unless the caller asks for a longer region.

Coordinates are integers in database units (1 nm); rules come from elkeep.tech.
"""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, field

import klayout.db as db

from elkeep import tech
from elkeep.tech import rule_dbu


class LayoutRuleError(ValueError):
    """A device parameter that breaks a kit rule; the message names the rule."""


@dataclass
class Gate:
    net: str
    width: float   # um, channel width W
    length: float  # um, channel length L


@dataclass
class Region:
    net: str
    contact: bool = True
    length: float | None = None        # um; None = the rule minimum
    contact_span: tuple[float, float] | None = None  # um, y-window for contacts
    contact_at: tuple[float, ...] | None = None       # um, the bottoms of its contacts
    contact_offset: float | None = None  # um, from the region's left end to its contacts' left edge


@dataclass
class StripGeometry:
    """Where things landed (dbu): for the cell that routes the strip's nets."""
    gate_x: list[int] = field(default_factory=list)          # left edge of each gate
    gate_y: list[tuple[int, int]] = field(default_factory=list)  # channel y-range
    region_x: list[tuple[int, int]] = field(default_factory=list)
    region_y: list[tuple[int, int]] = field(default_factory=list)
    contact_x: list[int | None] = field(default_factory=list)  # left edge of contact column
    contact_y: list[list[int]] = field(default_factory=list)   # bottom of each contact
    right: int = 0
    active: db.Region = field(default_factory=db.Region)


def grid(value: int) -> int:
    """Snap down to the manufacturing grid."""
    step = rule_dbu("grid")
    return (value // step) * step


def grid_up(value: float) -> int:
    """dbu rounded up onto the manufacturing grid."""
    step = rule_dbu("grid")
    return -(-math.ceil(value) // step) * step


def pad_length(across: int) -> int:
    """The length a Metal1 pad `across` wide (dbu) needs for M1.d (minimum area), on the grid."""
    return grid_up(-(-round(tech.rule("M1.d") * 1e6) // across))


def check_number(name: str, value) -> float:
    """A finite real number (an int is one; a bool or a string is not)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LayoutRuleError(f"{name} = {value!r} is not a number (a {type(value).__name__})")
    if not math.isfinite(value):
        raise LayoutRuleError(f"{name} = {value!r} is not a finite number")
    return float(value)


def on_grid(value: float) -> bool:
    step = tech.rule("grid")
    return abs(round(value / step) * step - value) < 1e-9


def _dimension(name: str, value, rule_name: str, what: str) -> float:
    value = check_number(name, value)
    least = tech.rule(rule_name)
    if value < least - 1e-9:
        raise LayoutRuleError(f"{name} = {value:g} um is under {rule_name} = {least:g} um ({what})")
    if not on_grid(value):
        raise LayoutRuleError(f"{name} = {value:g} um is off the {tech.rule('grid'):g} um grid (rule grid)")
    return value


def check_width(name: str, value) -> float:
    """A channel width: at least Act.a, on the grid. Returns it as a float."""
    return _dimension(name, value, "Act.a", "minimum Activ width")


def check_length(name: str, value) -> float:
    """A channel length: at least Gat.a, on the grid. Returns it as a float."""
    return _dimension(name, value, "Gat.a", "minimum GatPoly width")


def check_count(name: str, value, least: int = 1) -> int:
    """A whole number (an int, not 2.0 or True) of at least `least`."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise LayoutRuleError(f"{name} = {value!r} is not a whole number (an int)")
    if value < least:
        raise LayoutRuleError(f"{name} = {value} is under {least}")
    return int(value)


def check_choice(name: str, value, choices: dict[str, str]) -> str:
    """One of `choices` (value -> what it means), exactly as spelled."""
    if not isinstance(value, str) or value not in choices:
        allowed = ", ".join(f"{key!r} ({meaning})" for key, meaning in choices.items())
        raise LayoutRuleError(f"{name} = {value!r} is not one of {allowed}")
    return value


def check_device(width: float, length: float, kind: str = "device") -> None:
    """Raise LayoutRuleError naming the rule a gate's width or length breaks."""
    check_width(f"{kind} width", width)
    check_length(f"{kind} length", length)


def contact_height() -> int:
    """The narrowest Activ that holds a contact: Cnt.a plus Cnt.c on both sides."""
    return rule_dbu("Cnt.a") + 2 * rule_dbu("Cnt.c")


def contact_column(bottom: int, top: int) -> list[int]:
    """Bottoms of as many contacts as fit between bottom and top, centred (Cnt.c inside)."""
    size, space, enclosure = rule_dbu("Cnt.a"), rule_dbu("Cnt.b"), rule_dbu("Cnt.c")
    room = top - bottom - 2 * enclosure
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    first = grid(bottom + enclosure + (room - used) // 2)
    return [first + i * (size + space) for i in range(count)]


@dataclass(frozen=True)
class RegionPlan:
    """How a region between two gates (widths in dbu, None at an end) is drawn: its
    height, the Gat.d necks toward narrower gates, the contact's distance from each
    side, the least length and the rule that sets it."""
    height: int
    neck_left: int
    neck_right: int
    off_left: int
    off_right: int
    minimum: int
    rule: str


def plan_region(region: Region, left_w: int | None, right_w: int | None) -> RegionPlan:
    cnt_a, cnt_f, cnt_c = rule_dbu("Cnt.a"), rule_dbu("Cnt.f"), rule_dbu("Cnt.c")
    gat_d, gat_b = rule_dbu("Gat.d"), rule_dbu("Gat.b")
    height = max(w for w in (left_w, right_w) if w is not None)
    if region.contact:
        height = max(height, contact_height())
    # a neck of Gat.d keeps a step in Activ away from a narrower gate's poly
    neck_left = gat_d if left_w is not None and left_w < height else 0
    neck_right = gat_d if right_w is not None and right_w < height else 0
    off_left = off_right = 0
    end = left_w is None or right_w is None
    if region.contact:
        # Cnt.f from a gate, or Cnt.c inside the wide part past a neck; Cnt.c at an end
        off_left = max(cnt_f, neck_left + cnt_c) if left_w is not None else cnt_c
        off_right = max(cnt_f, neck_right + cnt_c) if right_w is not None else cnt_c
        uses_f = cnt_f in (off_left, off_right)
        bounds = [(off_left + cnt_a + off_right, "Cnt.f" if uses_f else "Cnt.c")]
        if end:
            bounds.append((rule_dbu("Act.c"), "Act.c"))
    elif end:
        raise LayoutRuleError(f"region {region.net}: an end region must be contacted")
    else:
        bounds = [(gat_b, "Gat.b"), (neck_left + neck_right, "Gat.d")]
    minimum, rule_name = max(bounds)
    return RegionPlan(height, neck_left, neck_right, off_left, off_right, minimum, rule_name)


def draw_strip(cell: db.Cell, x0: int, y_edge: int, align: str, mos: str,
               segments: list, metal: bool = True) -> StripGeometry:
    """Draw a strip whose Activ starts at x0 and is aligned to y_edge.

    align: 'bottom' (y_edge is the bottom of every device) or 'top'.
    mos: 'n' or 'p' (only the check messages differ: implants and wells are the cell's).
    Returns the geometry; Activ, GatPoly (channel plus Gat.c end caps), Cont and, if
    `metal`, the Metal1 over each contact column (M1.c1 end caps above and below) are
    drawn into cell. A cell that routes Metal1 along the contacts passes metal=False.
    """
    if align not in ("bottom", "top"):
        raise ValueError(f"align must be 'bottom' or 'top', not {align!r}")
    if len(segments) < 3 or len(segments) % 2 == 0:
        raise ValueError("a strip is Region, Gate, Region, ...: an odd count of at least 3")
    regions = segments[0::2]
    gates = segments[1::2]
    if not all(isinstance(r, Region) for r in regions) or not all(isinstance(g, Gate) for g in gates):
        raise ValueError("a strip alternates Region and Gate, starting and ending with a Region")
    for gate in gates:
        check_device(gate.width, gate.length, f"{mos}mos {gate.net}")

    layout = cell.layout()
    layer = {name: layout.layer(*tech.LAYERS[name]) for name in ("Activ", "GatPoly", "Cont", "Metal1")}
    cnt_a, cnt_c, gat_c = rule_dbu("Cnt.a"), rule_dbu("Cnt.c"), rule_dbu("Gat.c")
    m1_endcap = rule_dbu("M1.c1")
    # shapes wait here until every region is planned: a refused strip draws nothing
    pending: list[tuple[int, db.Box]] = []

    widths = [tech.um(g.width) for g in gates]
    lengths = [tech.um(g.length) for g in gates]

    def span(height: int) -> tuple[int, int]:
        return (y_edge, y_edge + height) if align == "bottom" else (y_edge - height, y_edge)

    geo = StripGeometry()
    active = db.Region()
    x = x0
    for index, region in enumerate(regions):
        left_w = widths[index - 1] if index > 0 else None
        right_w = widths[index] if index < len(gates) else None
        plan = plan_region(region, left_w, right_w)
        height, neck_left, neck_right = plan.height, plan.neck_left, plan.neck_right
        off_left, off_right = plan.off_left, plan.off_right
        length = plan.minimum if region.length is None else tech.um(region.length)
        if length < plan.minimum:
            raise LayoutRuleError(
                f"region {region.net}: length {length / 1000:g} um is under {plan.minimum / 1000:g} um, "
                f"the least {plan.rule} allows")
        y0, y1 = span(height)
        wide_x0, wide_x1 = x + neck_left, x + length - neck_right
        active.insert(db.Box(wide_x0, y0, wide_x1, y1))
        if neck_left:
            active.insert(db.Box(x, span(left_w)[0], x + neck_left, span(left_w)[1]))
        if neck_right:
            active.insert(db.Box(x + length - neck_right, span(right_w)[0], x + length, span(right_w)[1]))
        geo.region_x.append((x, x + length))
        geo.region_y.append((y0, y1))
        if region.contact:
            if left_w is None:       # left end: contact sits against the gate on its right
                cx = x + length - off_right - cnt_a
            else:
                cx = x + off_left
            if region.contact_offset is not None:
                cx = x + tech.um(region.contact_offset)
                if not off_left <= cx - x <= length - off_right - cnt_a:
                    raise LayoutRuleError(f"region {region.net}: a contact {region.contact_offset:g} um into "
                                          f"it leaves {plan.rule} to its gates")
            window = (y0, y1)
            if region.contact_span is not None:
                window = (max(y0, tech.um(region.contact_span[0])), min(y1, tech.um(region.contact_span[1])))
            bottoms = contact_column(*window)
            if region.contact_at is not None:
                bottoms = [tech.um(y) for y in region.contact_at]
                low, high = y0 + cnt_c, y1 - cnt_c - cnt_a
                if any(not low <= y <= high for y in bottoms) or any(
                        b - a < cnt_a + rule_dbu("Cnt.b") for a, b in zip(bottoms, bottoms[1:])):
                    raise LayoutRuleError(f"region {region.net}: contacts at {region.contact_at} um "
                                          "leave its Activ (Cnt.c) or each other (Cnt.b)")
            if not bottoms:
                raise LayoutRuleError(f"region {region.net}: no room for a contact (Cnt.a + 2 Cnt.c)")
            for bottom in bottoms:
                pending.append((layer["Cont"], db.Box(cx, bottom, cx + cnt_a, bottom + cnt_a)))
            if metal:
                pending.append((layer["Metal1"],
                                db.Box(cx, bottoms[0] - m1_endcap, cx + cnt_a, bottoms[-1] + cnt_a + m1_endcap)))
            geo.contact_x.append(cx)
            geo.contact_y.append(bottoms)
        else:
            geo.contact_x.append(None)
            geo.contact_y.append([])
        x += length
        if index < len(gates):
            y0, y1 = span(widths[index])
            active.insert(db.Box(x, y0, x + lengths[index], y1))
            pending.append((layer["GatPoly"], db.Box(x, y0 - gat_c, x + lengths[index], y1 + gat_c)))
            geo.gate_x.append(x)
            geo.gate_y.append((y0, y1))
            x += lengths[index]
    active.merge()
    cell.shapes(layer["Activ"]).insert(active)
    for index, shape in pending:
        cell.shapes(index).insert(shape)
    geo.active = active
    geo.right = x
    return geo


def gate_contact(cell: db.Cell, cont_x: int, cont_y: int) -> db.Box:
    """A contact on GatPoly at (cont_x, cont_y) (its lower-left), with the Cnt.d poly
    pad under it. Returns the poly pad; the caller joins it to the gate and draws Metal1."""
    layout = cell.layout()
    cnt_a, cnt_d = rule_dbu("Cnt.a"), rule_dbu("Cnt.d")
    pad = db.Box(cont_x - cnt_d, cont_y - cnt_d, cont_x + cnt_a + cnt_d, cont_y + cnt_a + cnt_d)
    cell.shapes(layout.layer(*tech.LAYERS["GatPoly"])).insert(pad)
    cell.shapes(layout.layer(*tech.LAYERS["Cont"])).insert(db.Box(cont_x, cont_y, cont_x + cnt_a, cont_y + cnt_a))
    return pad


def box(cell: db.Cell, layer_name: str, x0: int, y0: int, x1: int, y1: int) -> None:
    layout = cell.layout()
    cell.shapes(layout.layer(*tech.LAYERS[layer_name])).insert(
        db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
