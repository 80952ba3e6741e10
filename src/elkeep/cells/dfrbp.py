"""The rising-edge D flop with active-low asynchronous reset (Q and Q_N), on the column-plan
generator (elkeep.cells.columns). Transistor level: schematics/<name>.cdl."""
from __future__ import annotations

from elkeep.cells.description import Flop, KitFlop


def draw(cell: Flop, layout):
    from elkeep.cells import columns
    return columns.draw_flop(cell, layout)


KIT_PINS = {"CLK": "CLK", "D": "D", "RESET_B": "RESET_B", "Q": "Q", "Q_N": "Q_N"}

FLOPS = (
    Flop(
        name="ek_dfrbp_1", clock="CLK", inputs=("D", "RESET_B"), outputs={"Q": "IQ", "Q_N": "IQN"},
        next_state="D", clear="!RESET_B", plan=None, draw=draw,
        kit_flops=(KitFlop("sg13g2_dfrbp_1", KIT_PINS),
                   KitFlop("sg13g2_dfrbpq_1", {k: v for k, v in KIT_PINS.items() if k != "Q_N"})),
        max_area=52.62, footprint="ek_dfrbp", storage=("m", "s"),
        notes="Transmission-gate master and slave, clocked keepers; RESET_B clears both "
              "through the master's pull-up and the slave's NAND."),
)
