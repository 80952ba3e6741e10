"""A lone PCell device in a tied frame: a p+ substrate tie under it and an n+ tie in its
well, if it has one (LU.a / LU.b want a tie near every device; cells carry their own, a
device placed alone gets them here). The ties carry labels so the device can go through
LVS with its body as a net of its own."""
from __future__ import annotations

import klayout.db as db

from elkeep import tech
from elkeep.pcells.geometry import box, grid
from elkeep.pcells.library import label
from elkeep.tech import rule_dbu, um

SUBSTRATE_TIE = "B"            # the body net of an NMOS (the substrate)
WELL_TIE = "BW"                # the body net of a PMOS (its NWell)


def with_ties(top: db.Cell, device: db.Cell, x: int, y: int = 0) -> db.Box:
    """Place device at (x, y) in top, with its ties; returns the frame's bounding box (dbu)."""
    layout = top.layout()
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
    bbox = device.bbox().moved(x, y)
    well = device.bbox_per_layer(layout.layer(*tech.LAYERS["NWell"])).moved(x, y)
    psd = device.bbox_per_layer(layout.layer(*tech.LAYERS["pSD"])).moved(x, y)
    tie = rule_dbu("Cnt.a") + 2 * rule_dbu("Cnt.c")
    enclosure, cnt = rule_dbu("Cnt.c"), rule_dbu("Cnt.a")
    frame = db.Box(bbox)

    def tie_strip(strip: db.Box, net: str) -> None:
        """A tie along a strip, a contact at each end and at most LU.d apart (LU.d and
        LU.d1 bound the tie's Activ beyond a contact), joined in Metal1."""
        box(top, "Activ", strip.left, strip.bottom, strip.right, strip.top)
        along = strip.width() >= strip.height()
        low, high = (strip.left, strip.right) if along else (strip.bottom, strip.top)
        first, last = low + enclosure, high - enclosure - cnt
        steps = max(1, -(-(last - first) // rule_dbu("LU.d")))
        spots = sorted({grid(first + (last - first) * i // steps) for i in range(steps)} | {last})
        if len(spots) == 2 and spots[1] - spots[0] < cnt + rule_dbu("Cnt.b"):
            spots = spots[:1]
        across = (strip.bottom if along else strip.left) + enclosure
        contacts = [db.Box(spot, across, spot + cnt, across + cnt) if along
                    else db.Box(across, spot, across + cnt, spot + cnt) for spot in spots]
        for contact in contacts:
            box(top, "Cont", contact.left, contact.bottom, contact.right, contact.top)
        metal = (contacts[0] + contacts[-1]).enlarged(rule_dbu("M1.c1"), rule_dbu("M1.c1"))
        box(top, "Metal1", metal.left, metal.bottom, metal.right, metal.top)
        label(top, net, contacts[0])

    y0 = bbox.bottom - rule_dbu("pSD.j") - rule_dbu("pSD.c1") - tie - um(0.5)
    tie_strip(db.Box(bbox.left, y0, bbox.right, y0 + tie), SUBSTRATE_TIE)
    c1 = rule_dbu("pSD.c1")
    box(top, "pSD", bbox.left - c1, y0 - c1, bbox.right + c1, y0 + tie + c1)
    frame += db.Box(bbox.left - c1, y0 - c1, bbox.right + c1, y0 + tie + c1)
    if not well.empty():
        # a well tie over the device and one down its left side: LU.a wants one within
        # reach of every PMOS, however tall
        clear = rule_dbu("pSD.d1") + rule_dbu("Act.b")
        ytop = max(psd.top, bbox.top) + clear
        tie_strip(db.Box(bbox.left, ytop, bbox.right, ytop + tie), WELL_TIE)
        nw_e = rule_dbu("NW.e")
        x_side = min(psd.left, bbox.left) - clear - tie
        tie_strip(db.Box(x_side, well.bottom + nw_e, x_side + tie, ytop - rule_dbu("Act.b")), WELL_TIE)
        nwell = db.Box(x_side - nw_e, well.bottom, max(well.right, bbox.right + nw_e), ytop + tie + nw_e)
        box(top, "NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
        frame += nwell
    return frame


def static(top: db.Cell) -> db.Layout:
    """The cell's layout with its PCell variants flattened into it: a layout a test keeps
    must not keep a variant alive in the library, where KLayout would hand it to a later
    create_cell of equal parameter values (2.0 for 2) instead of producing one."""
    top.flatten(True)
    return top.layout()
