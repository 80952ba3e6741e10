"""The part every Elkeep cell shares with the kit's rows: outline, rails, ties, well, implants.

Rails: Metal1, tech.RAIL_WIDTH wide, centred on the top and bottom edges. Ties: a p+
strip under VSS and an n+ strip under VDD along the whole width (the kit has no tap
cells), contacted on the CoreSite pitch so abutting cells line their contacts up.
NWell and pSD overhang the outline like the kit's cells, so neighbours merge.
"""
from __future__ import annotations

import klayout.db as db

from elkeep import tech
from elkeep.pcells.geometry import box, contact_height, grid
from elkeep.tech import rule_dbu, um

# The well and implant edges of the kit's rows (interface numbers, like the rails):
# matching them keeps a row of mixed Elkeep and kit cells free of steps.
NWELL_BOTTOM = 1.75
PSD_BOTTOM = 1.76
PSD_OVERHANG = 0.07   # pSD past the left and right edges


def tie_half_height() -> int:
    return contact_height() // 2


def nmos_bottom() -> int:
    """Lowest NFET gate edge: pSD.j away from the p+ tie's implant (tie + pSD.c1)."""
    return tie_half_height() + rule_dbu("pSD.c1") + rule_dbu("pSD.j")


def pmos_top() -> int:
    """Highest PFET gate edge: pSD.i inside the pSD, which stops pSD.d1 short of the n+ tie."""
    return um(tech.CELL_HEIGHT) - tie_half_height() - rule_dbu("pSD.d1") - rule_dbu("pSD.i")


def draw_frame(cell: db.Cell, width: int) -> None:
    """Outline, rails, ties, NWell and pSD for a cell `width` dbu wide."""
    height = um(tech.CELL_HEIGHT)
    site = um(tech.SITE_WIDTH)
    if width % site:
        raise ValueError(f"cell width {width / 1000:g} um is not on the {tech.SITE_WIDTH} um CoreSite grid")
    rail = um(tech.RAIL_WIDTH) // 2
    tie = tie_half_height()
    overhang = um(PSD_OVERHANG)
    box(cell, "prBoundary", 0, 0, width, height)
    for y in (0, height):
        box(cell, "Metal1", 0, y - rail, width, y + rail)
        box(cell, "Activ", 0, y - tie, width, y + tie)
        # one contact centred in each site, so abutting cells keep the Cnt.b pitch
        cnt = rule_dbu("Cnt.a")
        for x_site in range(0, width, site):
            x = grid(x_site + (site - cnt) // 2)
            box(cell, "Cont", x, y - cnt // 2, x + cnt, y + cnt // 2)
    box(cell, "pSD", -overhang, -tie - rule_dbu("pSD.c1"), width + overhang, tie + rule_dbu("pSD.c1"))
    box(cell, "pSD", -overhang, um(PSD_BOTTOM), width + overhang, height - tie - rule_dbu("pSD.d1"))
    well = um(tech.NWELL_OVERHANG)
    box(cell, "NWell", -well, um(NWELL_BOTTOM), width + well, height + tie + rule_dbu("NW.e"))


def label(cell: db.Cell, name: str, shape: db.Box, pin: bool = True) -> None:
    """A net label (Metal1 text, what LVS reads) and, for a pin, its Metal1 pin shape."""
    layout = cell.layout()
    if pin:
        cell.shapes(layout.layer(*tech.LAYERS["Metal1.pin"])).insert(shape)
    text = db.Text(name, db.Trans(shape.center().x, shape.center().y))
    cell.shapes(layout.layer(*tech.LAYERS["Metal1.text"])).insert(text)


def rails_and_labels(cell: db.Cell, width: int) -> None:
    height = um(tech.CELL_HEIGHT)
    rail = um(tech.RAIL_WIDTH) // 2
    label(cell, "VSS", db.Box(0, -rail, width, rail))
    label(cell, "VDD", db.Box(0, height - rail, width, height + rail))
