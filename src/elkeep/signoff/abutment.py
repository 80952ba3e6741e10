"""Abutment arrays: the cell beside itself, mirrored, and beside kit cells, in rows that
share rails. DRC on these proves a cell abuts; the kit cells are read from the kit's GDS
at run time (nothing of the kit is copied into the repository)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from elkeep import tech
from elkeep.tech import um

KIT_NEIGHBOUR = "sg13g2_inv_1"


def abutment_layout(cell_gds: Path, cell: str, copies: int = 3, neighbour: str = KIT_NEIGHBOUR) -> db.Layout:
    """Top cell 'abut_<cell>': three rows (the middle one upright, the others mirrored to
    share its VSS and VDD rails), each row: kit neighbour | cell x copies | the cell
    mirrored left-right | kit neighbour."""
    layout = db.Layout()
    layout.read(str(cell_gds))
    layout.read(str(tech.kit_path(tech.KIT_GDS)))
    ours = layout.cell(cell)
    kit = layout.cell(neighbour)
    if ours is None or kit is None:
        raise KeyError(f"missing cell {cell if ours is None else neighbour}")
    top = layout.create_cell(f"abut_{cell}")
    height = um(tech.CELL_HEIGHT)
    width = ours.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"])).width()
    kit_width = kit.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"])).width()
    row = [(kit, kit_width, False)] + [(ours, width, False)] * copies + [(ours, width, True), (kit, kit_width, False)]
    for y, mirrored_row in ((0, False), (2 * height, True), (0, True)):
        x = 0
        for member, member_width, flipped in row:
            if not mirrored_row:
                trans = db.Trans(db.Trans.M90, x + member_width, y) if flipped else db.Trans(x, y)
            else:
                # mirrored about the x axis: y=2H shares the VDD rail at H, y=0 the VSS rail at 0
                trans = (db.Trans(db.Trans.R180, x + member_width, y) if flipped
                         else db.Trans(db.Trans.M0, x, y))
            top.insert(db.CellInstArray(member.cell_index(), trans))
            x += member_width
    # keep only what the array uses
    for other in list(layout.top_cells()):
        if other.cell_index() != top.cell_index():
            layout.prune_cell(other.cell_index(), -1)
    return layout
