"""Not a kit cell: XOR of Activ, GatPoly, Metal1 against every kit cell finds no equal,
for the domino cells and the flops (each flop also against each kit flop its description
sets it beside, in every orientation, layer by layer); the check does find a kit cell
equal to itself, also moved and mirrored, and a kit flop copied under a flop's name; a
copy that differs from the kit cell on one of the three layers alone (the other two equal)
is not equal, for each layer."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from elkeep import cells, tech
from elkeep.signoff import notkit

from conftest import CELLS

FLOPS = list(cells.flops())

ROOT = Path(__file__).resolve().parents[1]


def free_spot(region: db.Region, inside: db.Box, size: int = 160) -> db.Box:
    """The first square (by x, then y, in 10 nm steps) of `size` dbu inside `inside` that
    neither overlaps nor touches `region`: a shape added there changes that layer alone
    and leaves the cell's joint bounding box (and so its origin) as it is."""
    for x in range(inside.left, inside.right - size, 10):
        for y in range(inside.bottom, inside.top - size, 10):
            spot = db.Box(x, y, x + size, y + size)
            if not region.interacting(db.Region(spot.enlarged(1, 1))).count():
                return spot
    raise AssertionError(f"no free {size} dbu square inside {inside}")


def kit_copy(run_dir: Path, name: str, trans: db.Trans, edit_metal1: bool = False,
             edit: str | None = None, kit_cell: str = "sg13g2_inv_1") -> Path:
    """A flat copy of a kit cell (read from the kit at test time) under a new name,
    transformed; `edit` a compared layer: one square added on that layer alone, where
    the cell has none of it."""
    kit = db.Layout()
    kit.read(str(tech.kit_path(tech.KIT_GDS)))
    source = kit.cell(kit_cell)
    layout = db.Layout()
    layout.dbu = kit.dbu
    copy = layout.create_cell(name)
    for index in kit.layer_indexes():
        info = kit.get_info(index)
        target = copy.shapes(layout.layer(info.layer, info.datatype))
        target.insert(db.Region(source.begin_shapes_rec(index)).transformed(trans))
    if edit_metal1:
        copy.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(
            db.Box(0, 0, 160, 160).transformed(trans * db.Trans(1200, 1500)))
    if edit is not None:
        regions = notkit.cell_layers(layout, copy)
        joint = db.Box()
        for region in regions.values():
            joint += region.bbox()
        copy.shapes(layout.layer(*tech.LAYERS[edit])).insert(free_spot(regions[edit], joint))
    gds = run_dir / f"{name}.gds"
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("name", CELLS)
def test_our_cell_equals_no_kit_cell(name, signoff) -> None:
    gds, _ = signoff(name)
    assert notkit.equal_kit_cells(gds, name) == []


@pytest.mark.parametrize("name", FLOPS)
def test_our_flop_equals_no_kit_cell(name: str, run_dir: Path) -> None:
    """The flop drawn now: no kit cell equal; against each kit flop of its description, in
    each of the eight orientations, at least one layer's XOR is not empty."""
    gds = cells.build_gds(name, run_dir)
    assert notkit.equal_kit_cells(gds, name) == []
    ours = notkit.at_origin(notkit.read_cell(gds, name))
    kit_flops = [kit.cell for kit in cells.flop(name).kit_flops]
    assert kit_flops, f"{name}: its description names no kit flop"
    for kit_cell in kit_flops:
        theirs = notkit.read_cell(tech.kit_path(tech.KIT_GDS), kit_cell)
        for orientation in notkit.ORIENTATIONS:
            turned = notkit.at_origin(theirs, orientation)
            differing = [layer for layer in notkit.COMPARED_LAYERS if not (ours[layer] ^ turned[layer]).is_empty()]
            assert differing, (kit_cell, orientation)


@pytest.mark.parametrize("name", FLOPS)
def test_a_kit_flop_copied_under_a_flops_name_is_caught(name: str, run_dir: Path) -> None:
    """Each kit flop of the description, copied flat under our flop's name and mirrored:
    found equal to that kit flop."""
    for kit_cell in [kit.cell for kit in cells.flop(name).kit_flops]:
        gds = kit_copy(run_dir, name, db.Trans(db.Trans.M90, 0, 0), kit_cell=kit_cell)
        assert f"{kit_cell} m90" in notkit.equal_kit_cells(gds, name), kit_cell


def test_a_kit_cell_is_reported_equal_to_itself() -> None:
    equal = notkit.equal_kit_cells(tech.kit_path(tech.KIT_GDS), "sg13g2_inv_1")
    assert "sg13g2_inv_1 r0" in equal


def test_a_moved_mirrored_renamed_copy_is_caught(run_dir: Path) -> None:
    gds = kit_copy(run_dir, "renamed_inverter", db.Trans(db.Trans.M90, 5000, -700))
    assert notkit.equal_kit_cells(gds, "renamed_inverter") == ["sg13g2_inv_1 m90"]


def test_one_metal1_change_makes_it_unequal(run_dir: Path) -> None:
    gds = kit_copy(run_dir, "edited_inverter", db.Trans(), edit_metal1=True)
    assert notkit.equal_kit_cells(gds, "edited_inverter") == []


def test_bad_input_names_its_cause(run_dir: Path) -> None:
    with pytest.raises(notkit.NotKitError, match="does not exist"):
        notkit.equal_kit_cells(run_dir / "none.gds", CELLS[0])
    with pytest.raises(notkit.NotKitError, match="is not in"):
        notkit.equal_kit_cells(tech.kit_path(tech.KIT_GDS), "no_such_cell")


@pytest.mark.parametrize("layer", notkit.COMPARED_LAYERS)
def test_one_layer_alone_differs(layer: str, run_dir: Path) -> None:
    """A copy of a kit cell with a square added on `layer` alone: that layer's XOR is not
    empty, the other two layers' are, and the cell equals no kit cell (each term of the
    verdict caught alone). The unedited copy equals the kit cell."""
    plain = kit_copy(run_dir, "plain_inverter", db.Trans())
    assert notkit.equal_kit_cells(plain, "plain_inverter") == ["sg13g2_inv_1 r0"]
    gds = kit_copy(run_dir, "edited_inverter", db.Trans(), edit=layer)
    ours = notkit.at_origin(notkit.read_cell(gds, "edited_inverter"))
    theirs = notkit.at_origin(notkit.read_cell(plain, "plain_inverter"))
    differing = [name for name in notkit.COMPARED_LAYERS if not (ours[name] ^ theirs[name]).is_empty()]
    assert differing == [layer]
    assert notkit.equal_kit_cells(gds, "edited_inverter") == []
