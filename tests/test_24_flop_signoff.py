"""Level 2 for the flops: each flop is clean in the kit's DRC alone and in an abutment array
(beside itself, mirrored, beside the domino cells and kit cells, rows mirrored to share
rails); its outline sits on the library grid within its area limit; it matches its hand
schematic in the kit's LVS, port names and the .SUBCKT order included. Damaged copies are
caught: in DRC a Metal1 spacing one grid step under M1.b; in LVS a lone contact removed,
two inputs swapped, the master or the slave storage node cut, a keeper halved, and copies
of the hand schematic with two .SUBCKT ports swapped or one device's W or L one grid step
over or under. Every layout here is an item of the stage's one DRC and one LVS run
(conftest.stage_signoff)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from elkeep import cells, tech
import damage
from elkeep.signoff import abutment
from elkeep.signoff.batch import DrcItem, LvsItem

from conftest import BUILD

FLOPS = sorted(cells.flops())
LVS_DAMAGES = ("contact", "swap_inputs", "inner_cut_master", "inner_cut_slave", "keeper_half")

_built: dict[str, Path] = {}


def flop_gds(name: str) -> Path:
    """The flop built from its description into build/signoff/<name>/gds, once per session."""
    if name not in _built:
        _built[name] = cells.build_gds(name, BUILD / "signoff" / name / "gds")
    return _built[name]


def _read(gds: Path) -> db.Layout:
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def schematic_changes(name: str) -> dict[str, str]:
    """Case -> a copy of the flop's hand schematic changed in one place: the first two .SUBCKT
    ports swapped (body unchanged); for each device of damage.flop_device_lines, its W one
    grid step (rule 'grid') over and under, and its L one step over and under."""
    step = tech.rule("grid")
    changes = {"ports_swapped": damage.swapped_subckt_ports(cells.flop(name).schematic.read_text(), name)}
    for device in damage.flop_device_lines(name):
        for parameter in ("w", "l"):
            for sign, change in (("over", step), ("under", -step)):
                changes[f"{device}_{parameter.upper()}_{sign}"] = damage.resized_device(name, device, parameter,
                                                                                        change)
    return changes


def signoff_items() -> tuple[list[DrcItem], list[LvsItem]]:
    drc, lvs = [], []
    domino = list(cells.descriptions())
    from conftest import signed_off
    for name in FLOPS:
        flop = cells.flop(name)
        drc.append(DrcItem(f"flop_{name}", _read(flop_gds(name)), name, owner=name))
        drc.append(DrcItem(f"flop_damage_spacing_{name}", damage.damaged_flop(name, "spacing"), name, owner=name))
        schematic = flop.schematic.read_text()
        lvs.append(LvsItem(f"flop_exact_{name}", _read(flop_gds(name)), name, schematic, owner=name))
        lvs += [LvsItem(f"flop_damage_{kind}_{name}", damage.damaged_flop(name, kind), name, schematic, owner=name) for kind in LVS_DAMAGES]
        lvs += [LvsItem(f"flop_schematic_{case}_{name}", _read(flop_gds(name)), name, text, owner=name) for case, text in schematic_changes(name).items()]
    if FLOPS:
        members = FLOPS + domino
        gds = [flop_gds(name) for name in FLOPS] + [signed_off(name)[0] for name in domino]
        drc.append(DrcItem("flop_abutment", abutment.abutment_layout(gds, members, top="flop_abut"), "flop_abut"))
    return drc, lvs


@pytest.mark.parametrize("name", FLOPS)
def test_flop_drc_alone(name, stage_signoff):
    result = stage_signoff.drc[f"flop_{name}"]
    assert result.count == 0, result.summary()


def test_flop_abutment_array(stage_signoff):
    """Each flop x2 and mirrored, beside the domino cells and the kit's neighbours, three rows."""
    layout = next(item.layout for item in stage_signoff.drc_items if item.name == "flop_abutment")
    per_row = 2 * len(abutment.KIT_NEIGHBOURS) + 3 * (len(FLOPS) + len(cells.descriptions()))
    assert len(list(layout.cell("flop_abut").each_inst())) == 3 * per_row
    result = stage_signoff.drc["flop_abutment"]
    assert result.count == 0, result.summary()


@pytest.mark.parametrize("name", FLOPS)
def test_flop_outline_and_area(name):
    layout = _read(flop_gds(name))
    outline = layout.cell(name).bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    assert outline.height() == tech.um(tech.CELL_HEIGHT)
    assert outline.width() % tech.um(tech.SITE_WIDTH) == 0 and (outline.left, outline.bottom) == (0, 0)
    area = outline.width() * outline.height() * 1e-6
    limit = cells.flop(name).max_area
    assert limit is not None and area <= limit, f"{name}: {area:.2f} um2 > {limit} um2"


@pytest.mark.parametrize("name", FLOPS)
def test_flop_damage_spacing_is_caught(name, stage_signoff):
    """Metal1 one grid step closer to its neighbour than M1.b: caught as M1.b."""
    result = stage_signoff.drc[f"flop_damage_spacing_{name}"]
    assert result.count > 0 and "M1.b" in result.rules, result.summary()
    assert stage_signoff.drc[f"flop_{name}"].count == 0


@pytest.mark.parametrize("name", FLOPS)
def test_flop_lvs_matches_hand_schematic(name, stage_signoff):
    result = stage_signoff.lvs[f"flop_exact_{name}"]
    assert result.match, result.summary()
    assert result.ports == "the description's order", result.summary()


@pytest.mark.parametrize("name,kind", [(name, kind) for name in FLOPS for kind in LVS_DAMAGES])
def test_flop_lvs_catches_damage(name, kind, stage_signoff):
    result = stage_signoff.lvs[f"flop_damage_{kind}_{name}"]
    assert result.error is None and not result.match, f"{kind} not caught:\n{result.summary()}"
    assert stage_signoff.lvs[f"flop_exact_{name}"].match


@pytest.mark.parametrize("name", FLOPS)
def test_flop_lvs_catches_each_schematic_change(name, stage_signoff):
    changes = schematic_changes(name)
    assert len(changes) == 1 + 4 * len(damage.flop_device_lines(name))
    missed = [case for case in changes if stage_signoff.lvs[f"flop_schematic_{case}_{name}"].match]
    assert not missed, f"{name}: schematic changes not caught: {missed}"
    swapped = stage_signoff.lvs[f"flop_schematic_ports_swapped_{name}"]
    first, second = cells.flop(name).pins[:2]
    assert first in swapped.summary() and second in swapped.summary(), swapped.summary()


@pytest.mark.parametrize("name", FLOPS)
def test_flop_schematic_pins_are_the_descriptions(name):
    from elkeep.signoff.pex import subckt_pins
    from elkeep.views.lef import pin_directions_from_cdl
    flop = cells.flop(name)
    text = flop.schematic.read_text()
    assert subckt_pins(text, name) == list(flop.pins)
    lef_direction = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
    assert pin_directions_from_cdl(text, name) == {pin: lef_direction[d] for pin, d in flop.directions.items()}
