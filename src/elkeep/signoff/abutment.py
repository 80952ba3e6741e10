"""Abutment arrays: each cell beside itself, mirrored, beside the other cells and beside kit
cells at both ends, in rows that share rails. test_20 runs the kit's DRC on one such array
(every cell, two copies and one mirrored, between the KIT_NEIGHBOURS, three rows) and
expects no violation: that is what it checks of abutment; other neighbours and orders
are not run. The kit cells are read from the kit's GDS at run time (nothing of the kit
is copied into the repository)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from elkeep import tech
from elkeep.tech import um

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dfrbp_1")


def abutment_layout(gds: list[Path], names: list[str], copies: int = 2,
                    neighbours: tuple[str, ...] = KIT_NEIGHBOURS, top: str = "abut") -> db.Layout:
    """Top cell `top`: three rows (the middle one upright, the others mirrored to share its
    VSS and VDD rails), each row: kit neighbours | for each cell: cell x copies, the cell
    mirrored left-right | the kit neighbours again, reversed."""
    layout = db.Layout()
    for path in list(gds) + [tech.kit_path(tech.KIT_GDS)]:
        layout.read(str(path))
    boundary = layout.layer(*tech.LAYERS["prBoundary"])

    def member(name: str) -> tuple[db.Cell, int]:
        cell = layout.cell(name)
        if cell is None:
            raise KeyError(f"missing cell {name}")
        return cell, cell.bbox_per_layer(boundary).width()

    row: list[tuple[db.Cell, int, bool]] = [(*member(n), False) for n in neighbours]
    for name in names:
        cell, width = member(name)
        row += [(cell, width, False)] * copies + [(cell, width, True)]
    row += [(*member(n), True) for n in reversed(neighbours)]
    array = layout.create_cell(top)
    height = um(tech.CELL_HEIGHT)
    for y, mirrored_row in ((0, False), (2 * height, True), (0, True)):
        x = 0
        for cell, width, flipped in row:
            if not mirrored_row:
                trans = db.Trans(db.Trans.M90, x + width, y) if flipped else db.Trans(x, y)
            else:
                # mirrored about the x axis: y=2H shares the VDD rail at H, y=0 the VSS rail at 0
                trans = db.Trans(db.Trans.R180, x + width, y) if flipped else db.Trans(db.Trans.M0, x, y)
            array.insert(db.CellInstArray(cell.cell_index(), trans))
            x += width
    # keep only what the array uses
    for other in list(layout.top_cells()):
        if other.cell_index() != array.cell_index():
            layout.prune_cell(other.cell_index(), -1)
    return layout
