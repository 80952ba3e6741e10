"""Elkeep's PCells, registered as the KLayout library "Elkeep".

In the KLayout GUI: `KLAYOUT_PYTHONPATH=src klayout -rm src/elkeep/pcells/library.py`,
then place MosStack, Precharge, Keeper or SkewedInverter from the library browser.
Each PCell draws one device alone with its gate contacts, implant and well; a bad
parameter raises LayoutRuleError naming the kit rule it breaks.
"""
from __future__ import annotations

import klayout.db as db

from elkeep import tech
from elkeep.pcells import devices
from elkeep.pcells.geometry import box, draw_strip, gate_contact, grid
from elkeep.tech import rule_dbu, um

LIBRARY_NAME = "Elkeep"


def _gate_contacts(cell: db.Cell, geo, mos: str) -> None:
    """A contact on every gate, on the side away from the channel's aligned edge
    (above an NMOS, below a PMOS), Cnt.e clear of the Activ."""
    cnt, m1_end = rule_dbu("Cnt.a"), rule_dbu("M1.c1")
    # Cnt.e from the Activ, and the pad's Metal1 M1.b from the diffusion contacts' Metal1
    clearance = max(rule_dbu("Cnt.e"), rule_dbu("M1.b") - rule_dbu("Cnt.c") + 2 * m1_end)
    top = geo.active.bbox().top
    bottom = geo.active.bbox().bottom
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
        m1_length = max(cnt + 2 * m1_end, m1_min_length())
        y_m1 = cont_y - m1_end if mos == "n" else cont_y + cnt + m1_end - m1_length
        box(cell, "Metal1", cont_x, y_m1, cont_x + cnt, y_m1 + m1_length)


def geo_length(geo, x: int) -> int:
    index = geo.gate_x.index(x)
    return geo.region_x[index + 1][0] - x


def m1_min_length() -> int:
    """Length of a Cnt.a-wide Metal1 strip that meets M1.d (minimum area)."""
    cnt = rule_dbu("Cnt.a")
    return grid(-(-round(tech.rule("M1.d") * 1e6) // cnt) + rule_dbu("grid") - 1)


def _diffusion_metal_area(cell: db.Cell, geo, mos: str) -> None:
    """Stretch each contact column's Metal1 to M1.d (one contact alone is too small),
    away from the gate contacts: down under an NMOS, up over a PMOS."""
    cnt, m1_end = rule_dbu("Cnt.a"), rule_dbu("M1.c1")
    need = m1_min_length()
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


def draw_device(cell: db.Cell, segments: list, mos: str) -> None:
    geo = draw_strip(cell, 0, 0, "bottom", mos, segments)
    _gate_contacts(cell, geo, mos)
    _diffusion_metal_area(cell, geo, mos)
    _implants(cell, geo.active, mos)


class MosStack(db.PCellDeclarationHelper):
    """Series stack of straight gates sharing diffusion; the two ends are contacted."""

    def __init__(self):
        super().__init__()
        self.param("mos", self.TypeString, "n or p", default="n", choices=[["NMOS", "n"], ["PMOS", "p"]])
        self.param("count", self.TypeInt, "Series devices", default=2)
        self.param("width", self.TypeDouble, "Width (um)", default=0.5)
        self.param("length", self.TypeDouble, "Length (um)", default=tech.rule("Gat.a"))

    def display_text_impl(self):
        return f"MosStack({self.mos}, {self.count}x W={self.width} L={self.length})"

    def produce_impl(self):
        draw_device(self.cell, devices.mos_stack(self.count, self.width, self.length), self.mos)


class Precharge(db.PCellDeclarationHelper):
    """PMOS that precharges the dynamic node: VDD | CLK | DYN."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width (um)", default=0.5)
        self.param("length", self.TypeDouble, "Length (um)", default=tech.rule("Gat.a"))

    def display_text_impl(self):
        return f"Precharge(W={self.width} L={self.length})"

    def produce_impl(self):
        draw_device(self.cell, devices.precharge(self.width, self.length), "p")


class Keeper(db.PCellDeclarationHelper):
    """PMOS keeper gated by the output: DYN | Y | VDD; narrow ones get dog-bone contacts."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width (um)", default=tech.rule("Act.a"))
        self.param("length", self.TypeDouble, "Length (um)", default=tech.rule("Gat.a"))

    def display_text_impl(self):
        return f"Keeper(W={self.width} L={self.length})"

    def produce_impl(self):
        draw_device(self.cell, devices.keeper(self.width, self.length), "p")


class SkewedInverter(db.PCellDeclarationHelper):
    """High-skew output inverter: NMOS width and P:N ratio (by width), one shared gate."""

    def __init__(self):
        super().__init__()
        self.param("nmos_width", self.TypeDouble, "NMOS width (um)", default=0.3)
        self.param("ratio", self.TypeDouble, "P:N width ratio", default=4.0)
        self.param("length", self.TypeDouble, "Length (um)", default=tech.rule("Gat.a"))

    def display_text_impl(self):
        return f"SkewedInverter(Wn={self.nmos_width} P:N={self.ratio})"

    def produce_impl(self):
        nmos, pmos = devices.skewed_inverter(self.nmos_width, self.ratio, self.length)
        cell = self.cell
        n = draw_strip(cell, 0, 0, "bottom", "n", nmos)
        cnt, m1_end, m1_space = rule_dbu("Cnt.a"), rule_dbu("M1.c1"), rule_dbu("M1.b")
        pad_length = m1_min_length()
        # the gap holds the well edge (NW.c + NW.d) and the gate contact's Metal1, M1.b
        # clear of the diffusion contacts' Metal1 (which ends Cnt.c - M1.c1 inside Activ)
        edge_metal = rule_dbu("Cnt.c") - m1_end
        gap = max(rule_dbu("NW.c") + rule_dbu("NW.d"), pad_length + 2 * (m1_space - edge_metal))
        n_top = n.active.bbox().top
        p_bottom = n_top + gap
        pmos_width = um(devices.snap(self.nmos_width * self.ratio))
        p = draw_strip(cell, 0, p_bottom + pmos_width, "top", "p", pmos)
        gate_x, length = n.gate_x[0], um(self.length)
        box(cell, "GatPoly", gate_x, n.gate_y[0][1], gate_x + length, p.gate_y[0][0])
        # gate contact M1.b right of the output strap, centred in the gap
        y_x = n.contact_x[0]
        cont_x = y_x + cnt + m1_space
        cont_y = grid((n_top + p_bottom - cnt) // 2)
        gate_contact(cell, cont_x, cont_y)
        pad_bottom = grid((n_top + p_bottom - pad_length) // 2)
        box(cell, "Metal1", cont_x, pad_bottom, cont_x + cnt, pad_bottom + pad_length)
        # the output strap joins the two drains
        box(cell, "Metal1", y_x, n.contact_y[0][0] - m1_end, y_x + cnt, p.contact_y[0][-1] + cnt + m1_end)
        _diffusion_metal_area(cell, n, "n")
        _diffusion_metal_area(cell, p, "p")
        _implants(cell, p.active, "p")


class ElkeepLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Elkeep domino devices (IHP SG13G2)"
        for name, declaration in (("MosStack", MosStack), ("Precharge", Precharge),
                                  ("Keeper", Keeper), ("SkewedInverter", SkewedInverter)):
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_library: ElkeepLibrary | None = None


def register() -> ElkeepLibrary:
    """Register the library once per process (KLayout keeps it by name)."""
    global _library
    if _library is None:
        _library = ElkeepLibrary()
    return _library


if __name__ == "__main__":
    register()
