"""Level 2: ek_dand2_r4 is DRC clean alone and in abutment; a spacing cut is caught."""
from pathlib import Path

import klayout.db as db
import pytest

from elkeep import tech
from elkeep.cells import write_gds
from elkeep.signoff import abutment, damage
from elkeep.signoff.drc import run_drc

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "ek_dand2_r4"


def test_drc_cell_alone(dand2_gds):
    result = run_drc(dand2_gds, "ek_dand2_r4", BUILD / "drc")
    assert result.count == 0, result.summary()


def test_drc_abutment_array(dand2_gds):
    """In a row with itself, mirrored, between kit sg13g2_inv_1 cells, and with rows
    mirrored above and below sharing its rails."""
    layout = abutment.abutment_layout(dand2_gds, "ek_dand2_r4")
    top = layout.cell("abut_ek_dand2_r4")
    assert len(list(top.each_inst())) == 3 * 6
    gds = write_gds(layout, BUILD / "abut_ek_dand2_r4.gds")
    result = run_drc(gds, "abut_ek_dand2_r4", BUILD / "drc_abut")
    assert result.count == 0, result.summary()


def test_cell_outline_on_the_grid(dand2_gds):
    layout = db.Layout()
    layout.read(str(dand2_gds))
    outline = layout.top_cell().bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    assert outline.height() == tech.um(tech.CELL_HEIGHT)
    assert outline.width() % tech.um(tech.SITE_WIDTH) == 0
    assert (outline.left, outline.bottom) == (0, 0)


def test_damage_spacing_is_caught():
    """Metal1 of pin A one grid step closer to its neighbour than M1.b."""
    gds = write_gds(damage.damaged_layout("ek_dand2_r4", "spacing"), BUILD / "damage_spacing.gds")
    result = run_drc(gds, "ek_dand2_r4", BUILD / "drc_damage_spacing")
    assert "M1.b" in result.violations, result.summary()
