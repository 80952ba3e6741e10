"""Not a kit cell: our cell's Activ, GatPoly and Metal1 against every kit cell, by XOR.

A kit cell counts as equal when the XOR is empty on all three layers, after both are
moved so the lower-left corner of their Activ+GatPoly+Metal1 is at the origin, in any of
the eight Manhattan orientations (a mirrored or rotated copy is still a copy).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from elkeep import tech

COMPARED_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = {
    "r0": db.Trans.R0, "r90": db.Trans.R90, "r180": db.Trans.R180, "r270": db.Trans.R270,
    "m0": db.Trans.M0, "m45": db.Trans.M45, "m90": db.Trans.M90, "m135": db.Trans.M135,
}


class NotKitError(ValueError):
    """The cell to compare cannot be read."""


Shapes = dict[str, db.Region]


def cell_layers(layout: db.Layout, cell: db.Cell) -> Shapes:
    """The compared layers of a cell, flattened and merged."""
    regions = {}
    for name in COMPARED_LAYERS:
        index = layout.find_layer(*tech.LAYERS[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def at_origin(regions: Shapes, orientation: str = "r0") -> Shapes:
    """Regions turned to `orientation`, then moved so their joint lower-left is (0, 0)."""
    turned = {name: region.transformed(ORIENTATIONS[orientation])
              for name, region in regions.items()}
    box = db.Box()
    for region in turned.values():
        box += region.bbox()
    if box.empty():
        return turned
    shift = db.Trans(-box.left, -box.bottom)
    return {name: region.transformed(shift) for name, region in turned.items()}


def xor_empty(ours: Shapes, theirs: Shapes) -> bool:
    return all((ours[name] ^ theirs[name]).is_empty() for name in COMPARED_LAYERS)


def read_cell(gds: Path, cell: str) -> Shapes:
    if not Path(gds).is_file():
        raise NotKitError(f"GDS file {gds} does not exist")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise NotKitError(f"cell {cell} is not in {gds}")
    regions = cell_layers(layout, layout.cell(cell))
    if all(region.is_empty() for region in regions.values()):
        raise NotKitError(f"{cell} in {gds} has no {', '.join(COMPARED_LAYERS)} shapes")
    return regions


def equal_kit_cells(gds: Path, cell: str, kit_gds: Path | None = None) -> list[str]:
    """Kit cells (as `name orientation`) whose three layers XOR empty with the cell's."""
    ours = at_origin(read_cell(gds, cell))
    kit_layout = db.Layout()
    kit_layout.read(str(kit_gds or tech.kit_path(tech.KIT_GDS)))
    equal = []
    for kit_cell in sorted(kit_layout.each_cell(), key=lambda c: c.name):
        theirs = cell_layers(kit_layout, kit_cell)
        for orientation in ORIENTATIONS:
            if xor_empty(ours, at_origin(theirs, orientation)):
                equal.append(f"{kit_cell.name} {orientation}")
    return equal


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkeep.signoff.notkit",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        equal = equal_kit_cells(args.gds, args.cell)
    except NotKitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for match in equal:
        print(f"{args.cell} equals kit cell {match} on {', '.join(COMPARED_LAYERS)}")
    if not equal:
        print(f"{args.cell}: no kit cell equal on {', '.join(COMPARED_LAYERS)}")
    return 1 if equal else 0


if __name__ == "__main__":
    sys.exit(main())
