"""Not a kit cell: XOR of Activ, GatPoly, Metal1 against every kit cell finds no equal;
the check does find a kit cell equal to itself, also moved and mirrored."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from elkeep import tech
from elkeep.signoff import notkit

from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]


def kit_copy(run_dir: Path, name: str, trans: db.Trans, edit_metal1: bool = False) -> Path:
    """A flat copy of a kit cell (read from the kit at test time) under a new name, transformed."""
    kit = db.Layout()
    kit.read(str(tech.kit_path(tech.KIT_GDS)))
    source = kit.cell("sg13g2_inv_1")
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
    gds = run_dir / f"{name}.gds"
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("name", CELLS)
def test_our_cell_equals_no_kit_cell(name, signoff) -> None:
    gds, _ = signoff(name)
    assert notkit.equal_kit_cells(gds, name) == []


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
