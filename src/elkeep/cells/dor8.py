"""The footed domino OR8 with a 4:1 (P:N) output inverter and a PMOS keeper.

    Y = CLK & (A|B|C|D|E|F|G|H); Y = 0 while CLK = 0 (precharge).

Eight NMOS from the dynamic node DYN to the common node X, one CLK foot from X to VSS.
All eight inputs sit at the dynamic node: all are topmost.
"""
from __future__ import annotations

import klayout.db as db

from elkeep.cells.description import Domino, DominoSizes, KitGate, SpeedTargets, StaticReference

INPUTS = ("A", "B", "C", "D", "E", "F", "G", "H")


def draw(cell: Domino, layout: db.Layout) -> tuple[db.Cell, dict[str, db.Box]]:
    raise NotImplementedError(f"{cell.name}: layout not drawn yet")


# The fastest static OR8 of kit cells: four NOR2 into a NAND4 (KIT-NOTES, issue 5).
STATIC_OR8 = StaticReference(
    "sg13g2_nor2_1 x4 + sg13g2_nand4_1",
    tuple(KitGate("sg13g2_nor2_1", {"A": INPUTS[2 * i], "B": INPUTS[2 * i + 1], "Y": f"n{i}"})
          for i in range(4)) + (KitGate("sg13g2_nand4_1", {"A": "n0", "B": "n1", "C": "n2", "D": "n3", "Y": "Y"}),),
    inputs=INPUTS, output="Y", timed="A", non_controlling=0)
# The cell the user names: a 4-input OR (inputs E-H unused, tied low by the bench).
OR4 = StaticReference("sg13g2_or4_1", (KitGate("sg13g2_or4_1", {"A": "A", "B": "B", "C": "C", "D": "D", "X": "Y"}),),
                      inputs=INPUTS, output="Y", timed="A", non_controlling=0)

PENDING = (
    Domino(
        name="ek_dor8_r4_1", data_pins=INPUTS, function="|".join(INPUTS), topmost=INPUTS,
        sizes=DominoSizes(input_width=1.6, input_fingers=2, foot_width=8.0, foot_fingers=10,
                          precharge_width=0.6, keeper_width=0.15, inverter_nmos_width=0.5,
                          inverter_ratio=4.0, inverter_pmos_fingers=2),
        plan="pending", draw=draw, reference=STATIC_OR8, beside=(OR4,),
        targets=SpeedTargets(evaluation=(0.90, 0.75, 0.70), data=0.90), max_area=55.9,
        footprint="ek_dor8", evaluation_state=(1, 0, 0, 0, 0, 0, 0, 0),
        notes="All eight inputs sit at the dynamic node over one CLK foot."),
)
CELLS: tuple[Domino, ...] = ()
