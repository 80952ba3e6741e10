"""Level 2: every cell is clean in the kit's DRC alone and in an abutment array (beside
itself, mirrored, the other cells and kit cells, rows mirrored to share rails); its
outline sits on the library grid; a Metal1 spacing one grid step under M1.b is caught."""
from __future__ import annotations

import klayout.db as db
import pytest

from elkeep import cells, tech
from elkeep.cells import write_gds
from elkeep.signoff import abutment, damage
from elkeep.signoff.drc import run_drc

from conftest import BUILD, CELLS


@pytest.mark.parametrize("name", CELLS)
def test_drc_cell_alone(name, signoff):
    gds, _ = signoff(name)
    result = run_drc(gds, name, BUILD / "tests" / "drc" / name)
    assert result.count == 0, result.summary()


def test_drc_abutment_array(signoff):
    gds = [signoff(name)[0] for name in CELLS]
    layout = abutment.abutment_layout(gds, CELLS)
    top = layout.cell("abut")
    per_row = 2 * len(abutment.KIT_NEIGHBOURS) + 3 * len(CELLS)
    assert len(list(top.each_inst())) == 3 * per_row
    array = write_gds(layout, BUILD / "tests" / "drc" / "abut.gds")
    result = run_drc(array, "abut", BUILD / "tests" / "drc" / "abut")
    assert result.count == 0, result.summary()


@pytest.mark.parametrize("name", CELLS)
def test_outline_on_the_grid(name, signoff):
    gds, _ = signoff(name)
    layout = db.Layout()
    layout.read(str(gds))
    outline = layout.cell(name).bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    assert outline.height() == tech.um(tech.CELL_HEIGHT)
    assert outline.width() % tech.um(tech.SITE_WIDTH) == 0
    assert (outline.left, outline.bottom) == (0, 0)
    area = outline.width() * outline.height() * 1e-6
    limit = cells.description(name).max_area
    assert limit is None or area <= limit, f"{name}: {area:.2f} um2 > {limit} um2"


@pytest.mark.parametrize("name", CELLS)
def test_damage_spacing_is_caught(name):
    """Metal1 one grid step closer to its neighbour than M1.b: caught, and only there."""
    folder = BUILD / "tests" / "drc" / f"damage_spacing_{name}"
    gds = write_gds(damage.damaged_layout(name, "spacing"), folder / f"{name}.gds")
    result = run_drc(gds, name, folder)
    assert set(result.violations) == {"M1.b"}, result.summary()
