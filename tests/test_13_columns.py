"""Level 1: the column-plan generator: the plan notation read (a plan that contradicts
itself refused, naming the group or token), the plan compared with a hand schematic, the
placement (on the site grid; a jog's and a wide region long enough for their rules), the
router (a plan it can route gets every net joined; one it cannot is refused naming the
net; the rounds are a count) and a strip's contact placed where a region asks (just
inside its rule drawn, one grid step past refused naming the rule). The flops drawn from
their plans are signed off in tests/test_24_flop_signoff.py."""
from __future__ import annotations

from dataclasses import replace

import klayout.db as db
import pytest

from elkeep import cells, tech
from elkeep.cells import columns, route
from elkeep.cells.columns import ColumnPlan, Jog, PlanError
from elkeep.pcells.geometry import Gate, LayoutRuleError, Region, draw_strip, plan_region

# a NAND2: Y joins both rows at the left end and the P row again at the right
NAND2 = ColumnPlan(p="Y [A] VDD [B] Y", n="Y [A] a [B] VSS")
NAND2_CDL = """.SUBCKT nand2 A B Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 Y A a VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 a B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
"""


def test_rows_read():
    rows = NAND2.rows()
    assert [(c.p, c.n) for c in rows.columns] == [("A", "A"), ("B", "B")]
    assert rows.p_regions == ["Y", "VDD", "Y"] and rows.n_regions == ["Y", "a", "VSS"]
    assert not columns.contacted(rows, "N", 1)          # the stack's inner node
    assert columns.contacted(rows, "P", 1)


@pytest.mark.parametrize("p,n,message", [
    ("Y [A] VDD || VDD [B] Z", "Y [A] VSS", "the P row has 2 groups, the N row 1"),
    ("Y [A] VDD [B] Y", "Y [A] VSS", "group 0: 2 P gates over 1 N gates"),
    ("Y A VDD", "Y [A] VSS", "'A' is not a gate"),
    ("Y [A] VDD [B]", "Y [A] a [B] VSS", "not `net [gate] net ... net`"),
])
def test_a_plan_that_contradicts_itself_is_refused(p, n, message):
    with pytest.raises(PlanError, match=message.replace("[", r"\[").replace("]", r"\]")):
        ColumnPlan(p=p, n=n).rows()


def test_the_plan_is_compared_with_the_schematic():
    pins = ("A", "B", "Y", "VDD", "VSS")
    assert columns.same_circuit(NAND2, "nand2", pins, NAND2_CDL) == []
    # one gate net changed, or one width one grid step off: not the same circuit
    assert columns.same_circuit(replace(NAND2, p="Y [A] VDD [A] Y"), "nand2", pins, NAND2_CDL)
    for width in ("0.425u", "0.415u"):                        # one grid step over and under
        assert columns.same_circuit(NAND2, "nand2", pins, NAND2_CDL.replace("w=0.42u l=0.13u\nMP2",
                                                                              f"w={width} l=0.13u\nMP2"))


def test_placement_on_the_grid_and_regions_long_enough():
    plan = ColumnPlan(p="x [cp] m [cn] y", n="x [cn] m [cp] y", jogs=(Jog("cp", 0, 1, 4, 0),))
    rows = plan.rows()
    placed = columns.place(rows, plan)
    assert placed.width % tech.um(tech.SITE_WIDTH) == 0
    jog_region = placed.region_span[1]
    # each neighbour's contact pad Gat.b from the jog's poly in the middle
    assert jog_region[1] - jog_region[0] >= 2 * (columns.pad_reach() + tech.rule_dbu("Gat.b"))
    plain = columns.place(rows, ColumnPlan(p=plan.p, n=plan.n)).region_span[1]
    wide = columns.place(rows, ColumnPlan(p=plan.p, n=plan.n, wide=(1,))).region_span[1]
    assert wide[1] - wide[0] > plain[1] - plain[0]


def test_the_router_joins_a_plan_it_can():
    routed = route.route(NAND2)
    assert set(routed.m1) == {"Y"} and routed.metal2_cells() == 0
    again = route.route(NAND2)
    assert again.m1 == routed.m1 and again.pads == routed.pads      # a fixed seed, no clock
    # this small plan has no slot within reach of a Metal2 track: its pins are refused
    with pytest.raises(PlanError, match="no pin landing for A"):
        route.route(NAND2, pins=("A",))


def test_a_plan_without_room_is_refused_naming_the_net():
    # rows so wide that no gate contact keeps Cnt.e between them
    with pytest.raises(PlanError, match="net Y cannot reach all its terminals"):
        route.route(ColumnPlan(p=NAND2.p, n=NAND2.n, p_width=1.4, n_width=1.2))


def test_the_rounds_are_a_count():
    # a and b cross: each joins its rows at opposite ends, a wall the other cannot pass in Metal1
    crossed = ColumnPlan(p="a [g] VDD [h] b", n="b [g] VSS [h] a")
    with pytest.raises(PlanError, match="no routing in 1 rounds"):
        route.route(crossed, rounds=1)


@pytest.mark.parametrize("name", sorted(cells.flops()))
def test_a_flop_plan_differing_from_its_schematic_is_refused(name):
    flop = cells.flop(name)
    changed = replace(flop, plan=replace(flop.plan, p=flop.plan.p.replace("[RESET_B]", "[D]", 1)))
    with pytest.raises(PlanError, match=f"{name}: the plan's devices are not the hand schematic's"):
        changed.draw(changed, db.Layout())


def _strip(offset: float) -> None:
    layout = db.Layout()
    layout.dbu = tech.DBU
    draw_strip(layout.create_cell("s"), 0, 0, "bottom", "n",
               [Region("a"), Gate("g", 0.42, 0.13), Region("b", length=0.8, contact_offset=offset),
                Gate("h", 0.42, 0.13), Region("c")])


def test_a_region_contact_where_asked():
    least = plan_region(Region("b"), 420, 420)
    _strip(least.off_left / 1000)                                   # just inside: Cnt.f
    _strip((800 - least.off_right - tech.rule_dbu("Cnt.a")) / 1000)
    step = tech.rule("grid")
    with pytest.raises(LayoutRuleError, match="Cnt.f"):
        _strip(least.off_left / 1000 - step)                        # one grid step past
    with pytest.raises(LayoutRuleError, match="Cnt.f"):
        _strip((800 - least.off_right - tech.rule_dbu("Cnt.a")) / 1000 + step)


def test_the_route_command(capsys):
    """`python -m elkeep.cells.route`: an unknown cell is refused naming it; for a flop it
    prints one line per seed (here one round: no routing, said as such) and leaves the
    router's costs as they were."""
    before = dict(route.COST)
    with pytest.raises(SystemExit) as stopped:
        route.main(["--cell", "nokit_cell"])
    assert stopped.value.code == 2 and "unknown flop 'nokit_cell'" in capsys.readouterr().err
    for name in sorted(cells.flops()):
        assert route.main(["--cell", name, "--seeds", "1", "--rounds", "1"]) == 0
        assert capsys.readouterr().out.startswith("seed 1: no routing in 1 rounds")
    assert route.COST == before
