"""Level 1: the PCells and device functions: rule errors, geometry, DRC with ties."""
from pathlib import Path

import klayout.db as db
import pytest

from elkeep import tech
from elkeep.cells import write_gds
from elkeep.pcells import devices
from elkeep.pcells.geometry import LayoutRuleError, box
from elkeep.pcells.library import LIBRARY_NAME, Keeper, register
from elkeep.signoff.drc import run_drc
from elkeep.tech import rule_dbu, um

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "pcells"


def test_width_under_act_a_names_the_rule():
    with pytest.raises(LayoutRuleError, match=r"Act\.a"):
        devices.keeper(tech.rule("Act.a") - tech.rule("grid"))


def test_length_under_gat_a_names_the_rule():
    with pytest.raises(LayoutRuleError, match=r"Gat\.a"):
        devices.precharge(0.5, tech.rule("Gat.a") - tech.rule("grid"))


def test_off_grid_width_names_the_grid():
    with pytest.raises(LayoutRuleError, match="grid"):
        devices.mos_stack(2, 0.5012)


def test_pcell_produce_raises_the_rule():
    """The PCell's produce raises the rule error; KLayout shows it for a GUI placement."""
    layout = db.Layout()
    with pytest.raises(LayoutRuleError, match=r"Act\.a"):
        Keeper().produce(layout, [], [0.1, tech.rule("Gat.a")], layout.create_cell("bad"))


def _gates(cell: db.Cell) -> list[tuple[int, int]]:
    """(width, length) of every channel: Activ under GatPoly."""
    layout = cell.layout()
    active = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Activ"])))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["GatPoly"])))
    channels = (active & poly).merged()
    return sorted((c.bbox().height(), c.bbox().width()) for c in channels.each())


@pytest.mark.parametrize("name,params,expected", [
    ("MosStack", {"mos": "n", "count": 3, "width": 0.5}, [(500, 130)] * 3),
    ("MosStack", {"mos": "p", "count": 2, "width": 0.8, "length": 0.2}, [(800, 200)] * 2),
    ("Precharge", {"width": 0.5}, [(500, 130)]),
    ("Keeper", {"width": 0.15}, [(150, 130)]),
    ("SkewedInverter", {"nmos_width": 0.3, "ratio": 4.0}, [(300, 130), (1200, 130)]),
])
def test_pcell_channels(name, params, expected):
    register()
    layout = db.Layout()
    cell = layout.create_cell(name, LIBRARY_NAME, params)
    assert _gates(cell) == expected


def _with_ties(layout: db.Layout, top: db.Cell, device: db.Cell, x: int) -> int:
    """Place a device with a p+ tie below it and an n+ tie in its well, if it has one
    (LU.a/LU.b want ties near every device; cells carry their own, a lone device gets
    them here). Returns the next free x."""
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 0)))
    bbox = device.bbox().moved(x, 0)
    well = device.bbox_per_layer(layout.layer(*tech.LAYERS["NWell"])).moved(x, 0)
    psd = device.bbox_per_layer(layout.layer(*tech.LAYERS["pSD"])).moved(x, 0)
    tie = rule_dbu("Cnt.a") + 2 * rule_dbu("Cnt.c")
    enclosure, cnt = rule_dbu("Cnt.c"), rule_dbu("Cnt.a")

    def tie_strip(y: int) -> None:
        box(top, "Activ", bbox.left, y, bbox.right, y + tie)
        box(top, "Cont", bbox.left + enclosure, y + enclosure, bbox.left + enclosure + cnt, y + enclosure + cnt)
        box(top, "Metal1", bbox.left + enclosure, y, bbox.left + enclosure + cnt, y + tie + 300)

    y = bbox.bottom - rule_dbu("pSD.j") - rule_dbu("pSD.c1") - tie - um(0.5)
    tie_strip(y)
    c1 = rule_dbu("pSD.c1")
    box(top, "pSD", bbox.left - c1, y - c1, bbox.right + c1, y + tie + c1)
    if not well.empty():
        ytop = max(psd.top, bbox.top) + rule_dbu("pSD.d1") + rule_dbu("Act.b")
        tie_strip(ytop)
        nw_e = rule_dbu("NW.e")
        box(top, "NWell", min(well.left, bbox.left - nw_e), well.bottom,
            max(well.right, bbox.right + nw_e), ytop + tie + nw_e)
    return bbox.right + um(3)


def test_pcells_drc_clean():
    register()
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("pcells")
    x = 0
    for name, params in [("MosStack", {"mos": "n", "count": 3, "width": 0.5}),
                         ("MosStack", {"mos": "p", "count": 2, "width": 0.8}),
                         ("Precharge", {"width": 0.5}), ("Keeper", {"width": 0.15}),
                         ("Keeper", {"width": 0.4}), ("SkewedInverter", {"nmos_width": 0.3, "ratio": 4.0})]:
        x = _with_ties(layout, top, layout.create_cell(name, LIBRARY_NAME, params), x)
    gds = write_gds(layout, BUILD / "pcells.gds")
    result = run_drc(gds, "pcells", BUILD / "drc")
    assert result.count == 0, result.summary()
