"""Level 1: the PCells and device functions: rule errors, geometry, DRC with ties."""
import klayout.db as db
import pytest

from elkeep import tech
from elkeep.pcells import devices
from elkeep.pcells.geometry import LayoutRuleError
from elkeep.pcells.library import LIBRARY_NAME, Keeper, place, register
from elkeep.signoff.batch import DrcItem, LvsItem
from elkeep.tech import um
from pcell_frame import static, with_ties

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


def _pcells_layout() -> db.Layout:
    """Each PCell in a tied frame, side by side."""
    register()
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("pcells")
    x = 0
    for name, params in [("MosStack", {"mos": "n", "count": 3, "width": 0.5}),
                         ("MosStack", {"mos": "p", "count": 2, "width": 0.8}),
                         ("Precharge", {"width": 0.5}), ("Keeper", {"width": 0.15}),
                         ("Keeper", {"width": 0.4}), ("SkewedInverter", {"nmos_width": 0.3, "ratio": 4.0})]:
        x = with_ties(top, layout.create_cell(name, LIBRARY_NAME, params), x, 0).right + um(3)
    return static(top)


def test_pcells_drc_clean(stage_signoff):
    result = stage_signoff.drc["pcells"]
    assert result.count == 0, result.summary()


# Each PCell in a tied frame against a netlist written from its terminals' names: the
# labels name the nets, the ties the bodies (pcell_frame).
LABELLED = [
    ("MosStack", {"mos": "n", "count": 1, "width": 0.5}, ["D G S B sg13_lv_nmos w=0.5u l=0.13u"]),
    ("MosStack", {"mos": "n", "count": 3, "width": 0.5},
     ["S G1 N1 B sg13_lv_nmos w=0.5u l=0.13u", "N1 G2 N2 B sg13_lv_nmos w=0.5u l=0.13u",
      "N2 G3 D B sg13_lv_nmos w=0.5u l=0.13u"]),
    ("MosStack", {"mos": "p", "count": 2, "width": 0.8, "length": 0.2},
     ["S G1 N1 BW sg13_lv_pmos w=0.8u l=0.2u", "N1 G2 D BW sg13_lv_pmos w=0.8u l=0.2u"]),
    ("Precharge", {"width": 0.5}, ["DYN CLK VDD BW sg13_lv_pmos w=0.5u l=0.13u"]),
    ("Keeper", {"width": 0.15}, ["DYN Y VDD BW sg13_lv_pmos w=0.15u l=0.13u"]),
    ("SkewedInverter", {"nmos_width": 0.3, "ratio": 4.0},
     ["Y A VSS B sg13_lv_nmos w=0.3u l=0.13u", "Y A VDD BW sg13_lv_pmos w=1.2u l=0.13u"]),
]


def _device_netlist(devices_: list[str], first: str | None = None) -> tuple[str, list[str]]:
    """(netlist, ports) of `.SUBCKT device` with one M line per device, the first
    replaced by `first` when given."""
    nets = sorted({net for line in devices_ for net in line.split()[:4]} - {"N1", "N2"})
    lines = [f"M{i} {line}" for i, line in enumerate(devices_)]
    if first is not None:
        lines[0] = f"M0 {first}"
    return "\n".join([f".SUBCKT device {' '.join(nets)}", *lines, ".ENDS", ""]), nets


def _labelled_device(name: str, params: dict) -> db.Layout:
    register()
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("device")
    with_ties(top, place(layout, name, **params), 0, 0)
    return static(top)


def signoff_items() -> tuple[list[DrcItem], list[LvsItem]]:
    """This module's items for the stage's runs: the PCells in their frames (DRC); each
    labelled device against its netlist and against the netlist with its first device's
    drain and gate swapped (LVS)."""
    lvs_items = []
    for number, (name, params, devices_) in enumerate(LABELLED):
        first = devices_[0].split()
        swapped = " ".join([first[1], first[0]] + first[2:])
        for case, first_line in (("", None), ("_swapped", swapped)):
            text, nets = _device_netlist(devices_, first_line)
            lvs_items.append(LvsItem(f"device_{name}_{number}{case}", _labelled_device(name, params), "device",
                                     text, ports=nets))
    return [DrcItem("pcells", _pcells_layout(), "pcells")], lvs_items


@pytest.mark.parametrize("name,params,devices_", LABELLED, ids=[f"{n}-{i}" for i, (n, _, _) in enumerate(LABELLED)])
def test_pcell_labels_pass_lvs(name, params, devices_, stage_signoff):
    """A device placed by hand goes through the kit's LVS by its terminal labels; the same
    netlist with the first device's drain and gate swapped does not match (a label on the
    wrong terminal would)."""
    number = next(i for i, entry in enumerate(LABELLED) if entry == (name, params, devices_))
    result = stage_signoff.lvs[f"device_{name}_{number}"]
    assert result.match, result.summary()
    swapped = stage_signoff.lvs[f"device_{name}_{number}_swapped"]
    assert swapped.error is None and not swapped.match, swapped.summary()
