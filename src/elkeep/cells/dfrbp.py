"""The rising-edge D flop with active-low asynchronous reset (Q and Q_N), on the column-plan
generator (elkeep.cells.columns). Transistor level: schematics/<name>.cdl."""
from __future__ import annotations

from elkeep.cells.columns import ColumnPlan, Jog
from elkeep.cells.description import Flop, KitFlop


def draw(cell: Flop, layout):
    from elkeep.cells import columns
    return columns.draw_flop(cell, layout)


# The plan of ../shared/KIT-NOTES.md "Flop column plans" (DFF-R, Q and Q_N) with the hand
# schematic's widths: local clock, NAND(D, RESET_B) into the master transmission gate, the
# master's clocked keeper, mb, the slave transmission gate and keeper, sn = NAND(s,
# RESET_B); then Q_N = !s and Q = !Q_N, one output inverter fewer than the notes' q1, Q,
# Q_N. Each transmission gate and its keeper share a split pair of columns (cp over cn,
# then cn over cp); a poly jog carries cp across each pair. The wide regions and the seed
# are the first the router joined every net with (tried over seeds and wide sets).
PLAN = ColumnPlan(
    p=("cn [CLK:0.64] VDD [cn:0.64] cp || Db [RESET_B] VDD [D] Db [cp] m [cn] k1 [mb] VDD [RESET_B] m || "
       "VDD [m] mb [cn] s [cp] k4 [sn] VDD [RESET_B] sn [s] VDD || "
       "Q [Q_N:1.12] VDD [s:1.12] Q_N"),
    n=("cn [CLK] VSS [cn] cp || VSS [RESET_B] a1 [D] Db [cn] m [cp] k2 [mb] k3 [RESET_B] VSS || "
       "VSS [m] mb [cp] s [cn] k5 [sn] VSS [RESET_B] a2 [s] sn || "
       "Q [Q_N:0.74] VSS [s:0.74] Q_N"),
    jogs=(Jog("cp", 4, 5, 4, 0), Jog("cp", 10, 9, 4, 0)),
    wide=(0, 2, 3, 5, 9, 11, 16, 17),
    seed=4,
)


KIT_PINS = {"CLK": "CLK", "D": "D", "RESET_B": "RESET_B", "Q": "Q", "Q_N": "Q_N"}

FLOPS = (
    Flop(
        name="ek_dfrbp_1", clock="CLK", inputs=("D", "RESET_B"), outputs={"Q": "IQ", "Q_N": "IQN"},
        next_state="D", clear="!RESET_B", plan=PLAN, draw=draw,
        kit_flops=(KitFlop("sg13g2_dfrbp_1", KIT_PINS),
                   KitFlop("sg13g2_dfrbpq_1", {k: v for k, v in KIT_PINS.items() if k != "Q_N"})),
        max_area=52.62, area_aim_ratio=0.9, footprint="ek_dfrbp", storage=("m", "s"),
        keeper_gates=("mb", "sn"),
        notes="Transmission-gate master and slave, clocked keepers; RESET_B clears both "
              "through the master's pull-up and the slave's NAND."),
)
