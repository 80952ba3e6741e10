"""Elkeep's PCells, registered as the KLayout library "Elkeep".

In the KLayout GUI (the macro klayout/pymacros/elkeep.lym imports this module and registers
the library; see the README):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -e
then place MosStack, Precharge, Keeper or SkewedInverter, or one of the built cells (static
cells of the same library), from the library browser. Each PCell draws one device alone
with its gate contacts, implant and well, and a label on every terminal it contacts (its
net names: S, G, D of a stack; VDD, CLK, DYN of a precharge; ...) so that a device placed
by hand can be checked by LVS; the body is the substrate or the NWell, which the user ties.

Every parameter set inside the kit's rules draws a DRC-clean device; any other is refused
with a LayoutRuleError naming the parameter and the rule (or the type or choice) it
breaks, both values: KLayout's parameter page marks that parameter with the rule, and the
variant is left empty with the rule (no traceback) as its error text. KLayout keeps that error
to itself, so a script places PCells with `place()`, which checks the parameters the same way
and raises:

    cell = place(layout, "MosStack", mos="n", count=2, width=0.5)
"""
from __future__ import annotations

from typing import Callable

import klayout.db as db

from elkeep import tech
from elkeep.pcells import devices
from elkeep.pcells.geometry import (LayoutRuleError, box, check_choice, contact_height, draw_strip,
                                    gate_contact, grid, grid_up, pad_length)
from elkeep.tech import rule_dbu, um

LIBRARY_NAME = "Elkeep"
MOS_CHOICES = {"n": "NMOS", "p": "PMOS"}


def _gate_contacts(cell: db.Cell, geo, mos: str) -> list[db.Box]:
    """A contact on every gate, on the side away from the channel's aligned edge
    (above an NMOS, below a PMOS), Cnt.e clear of the Activ. Returns the contacts."""
    cnt, m1_end = rule_dbu("Cnt.a"), rule_dbu("M1.c1")
    # Cnt.e from the Activ, and the pad's Metal1 M1.b from the diffusion contacts' Metal1
    clearance = max(rule_dbu("Cnt.e"), rule_dbu("M1.b") - rule_dbu("Cnt.c") + 2 * m1_end)
    top = geo.active.bbox().top
    bottom = geo.active.bbox().bottom
    contacts = []
    for x, (y0, y1) in zip(geo.gate_x, geo.gate_y):
        length = geo_length(geo, x)
        cont_x = grid(x + length // 2 - cnt // 2)
        cont_y = top + clearance if mos == "n" else bottom - clearance - cnt
        pad = gate_contact(cell, cont_x, cont_y)
        if mos == "n":
            box(cell, "GatPoly", x, y1, x + length, pad.top)
        else:
            box(cell, "GatPoly", x, pad.bottom, x + length, y0)
        # Metal1 over the contact, long enough for M1.d (minimum area)
        m1_length = max(cnt + 2 * m1_end, pad_length(cnt))
        y_m1 = cont_y - m1_end if mos == "n" else cont_y + cnt + m1_end - m1_length
        box(cell, "Metal1", cont_x, y_m1, cont_x + cnt, y_m1 + m1_length)
        contacts.append(db.Box(cont_x, cont_y, cont_x + cnt, cont_y + cnt))
    return contacts


def geo_length(geo, x: int) -> int:
    index = geo.gate_x.index(x)
    return geo.region_x[index + 1][0] - x


def _diffusion_metal_area(cell: db.Cell, geo, mos: str) -> None:
    """Stretch each contact column's Metal1 to M1.d (one contact alone is too small),
    away from the gate contacts: down under an NMOS, up over a PMOS."""
    cnt, m1_end = rule_dbu("Cnt.a"), rule_dbu("M1.c1")
    need = pad_length(cnt)
    for x, bottoms in zip(geo.contact_x, geo.contact_y):
        if x is None:
            continue
        y0, y1 = bottoms[0] - m1_end, bottoms[-1] + cnt + m1_end
        if y1 - y0 < need:
            if mos == "n":
                box(cell, "Metal1", x, y1 - need, x + cnt, y1)
            else:
                box(cell, "Metal1", x, y0, x + cnt, y0 + need)


def _implants(cell: db.Cell, active: db.Region, mos: str) -> None:
    """pSD and NWell around a PMOS (pSD.i over the gate covers pSD.c), nothing for an NMOS."""
    if mos != "p":
        return
    bbox = active.bbox()
    psd = rule_dbu("pSD.i")
    box(cell, "pSD", bbox.left - psd, bbox.bottom - psd, bbox.right + psd, bbox.top + psd)
    well = rule_dbu("NW.c")
    box(cell, "NWell", bbox.left - well, bbox.bottom - well, bbox.right + well, bbox.top + well)


def label(cell: db.Cell, net: str, contact: db.Box) -> None:
    """The net's name on Metal1's text layer at a contact's centre (the kit's LVS names
    nets from it)."""
    layer = cell.layout().layer(*tech.LAYERS["Metal1.text"])
    cell.shapes(layer).insert(db.Text(net, db.Trans(contact.center().x, contact.center().y)))


def _diffusion_labels(cell: db.Cell, geo, segments: list) -> None:
    cnt = rule_dbu("Cnt.a")
    for region, x, bottoms in zip(segments[0::2], geo.contact_x, geo.contact_y):
        if x is not None:
            label(cell, region.net, db.Box(x, bottoms[0], x + cnt, bottoms[0] + cnt))


def draw_device(cell: db.Cell, segments: list, mos: str) -> None:
    """One strip drawn alone: gate contacts, Metal1 area, implants, terminal labels."""
    check_choice("mos", mos, MOS_CHOICES)
    geo = draw_strip(cell, 0, 0, "bottom", mos, segments)
    for gate, contact in zip(segments[1::2], _gate_contacts(cell, geo, mos)):
        label(cell, gate.net, contact)
    _diffusion_labels(cell, geo, segments)
    _diffusion_metal_area(cell, geo, mos)
    _implants(cell, geo.active, mos)


def draw_skewed_inverter(cell: db.Cell, nmos_width: float, ratio: float, length: float) -> None:
    """The NMOS at the bottom, the PMOS over it, their gates in one column of poly with the
    input's contact in the gap and the output's strap over both drains."""
    nmos, pmos = devices.skewed_inverter(nmos_width, ratio, length)
    n = draw_strip(cell, 0, 0, "bottom", "n", nmos)
    cnt, m1_end, m1_space = rule_dbu("Cnt.a"), rule_dbu("M1.c1"), rule_dbu("M1.b")
    pad_metal = pad_length(cnt)
    n_top = n.active.bbox().top
    # the gap between the two Activs (a device narrower than a contact has taller contact
    # regions, so the Activ's extent counts, not the gate's) holds the well edge (NW.c +
    # NW.d), the input's poly pad (Gat.d) and contact (Cnt.e) clear of both Activs, and its
    # Metal1 M1.b clear of the diffusion contacts' Metal1 (which ends Cnt.c - M1.c1 inside
    # the Activ)
    edge_metal = rule_dbu("Cnt.c") - m1_end
    gap = max(rule_dbu("NW.c") + rule_dbu("NW.d"),
              pad_metal + 2 * (m1_space - edge_metal),
              cnt + 2 * rule_dbu("Cnt.d") + 2 * rule_dbu("Gat.d"),
              cnt + 2 * rule_dbu("Cnt.e"))
    gap = grid_up(gap)
    p_bottom = n_top + gap
    pmos_width = um(pmos[1].width)
    p_top = p_bottom + max(pmos_width, contact_height())
    p = draw_strip(cell, 0, p_top, "top", "p", pmos)
    gate_x, gate_length = n.gate_x[0], um(length)
    if p.gate_x[0] != gate_x:
        raise LayoutRuleError("the inverter's gates do not line up")  # a bug, not a parameter
    box(cell, "GatPoly", gate_x, n.gate_y[0][1], gate_x + gate_length, p.gate_y[0][0])
    # the output strap covers both drains' contact columns (which differ in x where one
    # device needs a Gat.d neck); the input's contact M1.b right of it, centred in the gap
    strap_left = min(n.contact_x[0], p.contact_x[0])
    strap_right = max(n.contact_x[0], p.contact_x[0]) + cnt
    cont_x = strap_right + m1_space
    cont_y = grid((n_top + p_bottom - cnt) // 2)
    pad = gate_contact(cell, cont_x, cont_y)
    if pad.left >= gate_x + gate_length or pad.right <= gate_x:
        raise LayoutRuleError("the inverter's input contact misses its gate")  # a bug
    pad_bottom = grid((n_top + p_bottom - pad_metal) // 2)
    box(cell, "Metal1", cont_x, pad_bottom, cont_x + cnt, pad_bottom + pad_metal)
    box(cell, "Metal1", strap_left, n.contact_y[0][0] - m1_end, strap_right, p.contact_y[0][-1] + cnt + m1_end)
    label(cell, "A", db.Box(cont_x, cont_y, cont_x + cnt, cont_y + cnt))
    _diffusion_labels(cell, n, nmos)
    _diffusion_labels(cell, p, pmos)
    _diffusion_metal_area(cell, n, "n")
    _diffusion_metal_area(cell, p, "p")
    _implants(cell, p.active, "p")


class ElkeepPCell(db.PCellDeclarationHelper):
    """A PCell whose parameters are PARAMS (name, type, label, default, choices) and
    whose `plan(**values)` checks every one of them before anything is drawn and returns
    the drawing step. A refused PCell is left empty."""

    PARAMS: tuple = ()

    def __init__(self):
        super().__init__()
        for name, kind, text, default, choices in self.PARAMS:
            if choices:
                self.param(name, getattr(self, kind), text, default=default,
                           choices=[[meaning, value] for value, meaning in choices.items()])
            else:
                self.param(name, getattr(self, kind), text, default=default)

    @classmethod
    def defaults(cls) -> dict:
        return {name: default for name, _, _, default, _ in cls.PARAMS}

    @staticmethod
    def plan(**values) -> Callable[[db.Cell], None]:
        raise NotImplementedError

    def values(self) -> dict:
        return {name: getattr(self, name) for name, *_ in self.PARAMS}

    def callback_impl(self, name):
        """KLayout's parameter page (called on every edit): the refused parameter gets the
        error icon and the rule as its tooltip, the others none."""
        states = {param: getattr(self, param) for param, *_ in self.PARAMS}  # PCellParameterStates
        message = refused = ""
        try:
            self.plan(**{param: state.value for param, state in states.items()})
        except LayoutRuleError as error:
            message = str(error)
            # a refusal starts with the parameter's name ("width = 0.1 um is under ...")
            refused = message.split(" = ", 1)[0]
            refused = refused if refused in states else next(iter(states))
        for param, state in states.items():
            state.icon = db.PCellParameterState.ErrorIcon if param == refused else db.PCellParameterState.NoIcon
            state.tooltip = message if param == refused else ""

    def produce_impl(self):
        try:
            draw = self.plan(**self.values())
        except LayoutRuleError as error:
            if self.layout.library() is None:
                raise  # a caller's own produce()
            # KLayout evaluating one of the library's variants would draw the exception with
            # its traceback into the cell: the rule alone becomes the cell's error text instead
            self.cell.shapes(self.layout.error_layer()).insert(db.Text(str(error), db.Trans()))
            return
        try:
            draw(self.cell)
        except BaseException:
            self.cell.clear_shapes()
            raise


class MosStack(ElkeepPCell):
    """Series stack of straight gates sharing diffusion; the two ends are contacted."""

    PARAMS = (("mos", "TypeString", "n or p", "n", MOS_CHOICES),
              ("count", "TypeInt", "Series devices", 2, None),
              ("width", "TypeDouble", "Width (um)", 0.5, None),
              ("length", "TypeDouble", "Length (um)", tech.rule("Gat.a"), None))

    def display_text_impl(self):
        return f"MosStack({self.mos}, {self.count}x W={self.width} L={self.length})"

    @staticmethod
    def plan(mos, count, width, length):
        check_choice("mos", mos, MOS_CHOICES)
        segments = devices.mos_stack(count, width, length)
        return lambda cell: draw_device(cell, segments, mos)


class Precharge(ElkeepPCell):
    """PMOS that precharges the dynamic node: VDD | CLK | DYN."""

    PARAMS = (("width", "TypeDouble", "Width (um)", 0.5, None),
              ("length", "TypeDouble", "Length (um)", tech.rule("Gat.a"), None))

    def display_text_impl(self):
        return f"Precharge(W={self.width} L={self.length})"

    @staticmethod
    def plan(width, length):
        segments = devices.precharge(width, length)
        return lambda cell: draw_device(cell, segments, "p")


class Keeper(ElkeepPCell):
    """PMOS keeper gated by the output: DYN | Y | VDD; narrow ones get dog-bone contacts."""

    PARAMS = (("width", "TypeDouble", "Width (um)", tech.rule("Act.a"), None),
              ("length", "TypeDouble", "Length (um)", tech.rule("Gat.a"), None))

    def display_text_impl(self):
        return f"Keeper(W={self.width} L={self.length})"

    @staticmethod
    def plan(width, length):
        segments = devices.keeper(width, length)
        return lambda cell: draw_device(cell, segments, "p")


class SkewedInverter(ElkeepPCell):
    """High-skew output inverter: NMOS width and P:N ratio (by width; the PMOS width is
    nmos_width x ratio on the grid), one shared gate. Terminals A, Y, VDD, VSS."""

    PARAMS = (("nmos_width", "TypeDouble", "NMOS width (um)", 0.3, None),
              ("ratio", "TypeDouble", "P:N width ratio", 4.0, None),
              ("length", "TypeDouble", "Length (um)", tech.rule("Gat.a"), None))

    def display_text_impl(self):
        return f"SkewedInverter(Wn={self.nmos_width} P:N={self.ratio})"

    @staticmethod
    def plan(nmos_width, ratio, length):
        devices.skewed_inverter(nmos_width, ratio, length)
        return lambda cell: draw_skewed_inverter(cell, nmos_width, ratio, length)


PCELLS: dict[str, type[ElkeepPCell]] = {
    "MosStack": MosStack, "Precharge": Precharge, "Keeper": Keeper, "SkewedInverter": SkewedInverter}


def check(name: str, **params) -> dict:
    """The full parameter set of PCell `name` (its defaults, overridden by params), or a
    LayoutRuleError naming the parameter and the rule, type or choice it breaks."""
    if name not in PCELLS:
        raise LayoutRuleError(f"Elkeep has no PCell {name!r}; it has {sorted(PCELLS)}")
    declaration = PCELLS[name]
    values = declaration.defaults()
    unknown = sorted(set(params) - set(values))
    if unknown:
        raise LayoutRuleError(f"{name} has no parameter {unknown[0]!r}; it has {sorted(values)}")
    values.update(params)
    declaration.plan(**values)
    return values


def place(layout: db.Layout, name: str, **params) -> db.Cell:
    """The PCell `name` with these parameters in layout, or the LayoutRuleError (which
    layout.create_cell would only print)."""
    register()
    return layout.create_cell(name, LIBRARY_NAME, check(name, **params))


class ElkeepLibrary(db.Library):
    """The PCells, and every built cell (elkeep.cells) as a static cell, so the GUI places
    both from one library."""

    def __init__(self):
        from elkeep import cells  # the cells draw with this package's devices
        super().__init__()
        self.description = "Elkeep domino devices and cells (IHP SG13G2)"
        layout = self.layout()
        layout.dbu = tech.DBU
        for name, declaration in PCELLS.items():
            layout.register_pcell(name, declaration())
        for name in cells.descriptions():
            cells.draw(name, layout)
        self.register(LIBRARY_NAME)


_library: ElkeepLibrary | None = None


def register() -> ElkeepLibrary:
    """Register the library once per process (KLayout keeps it by name)."""
    global _library
    if _library is None:
        _library = ElkeepLibrary()
    return _library
