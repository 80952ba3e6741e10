"""The footed domino OR8 with a 4:1 (P:N) output inverter and a PMOS keeper.

    Y = CLK & (A|B|C|D|E|F|G|H); Y = 0 while CLK = 0 (precharge).

Eight NMOS from the dynamic node DYN to the common node X, one CLK foot from X to VSS; all
eight inputs sit at the dynamic node: all are topmost. Each input is two fingers around a
DYN region; neighbouring inputs share an X region, and the last X is the foot's drain:

    NMOS:  Y [inv] VSS | X [A] DYN [A] X [B] DYN [B] X ... [H] DYN [H] X [CLK] VSS [CLK] X ...
    PMOS:  VDD [inv] Y [inv] VDD [keeper] DYN [precharge] VDD [precharge] DYN

Along the inputs DYN runs on the N-high contacts and X on the N-low ones; over the foot X
runs on the N-high contacts over the sources, which drop to VSS. An input's fingers join
in poly just over the row, with its pin on G1 over its DYN region. DYN rises at the left
end of the row (which starts far enough right that T2 clears the first pin); the clock
runs on G3 over the pins from the precharge's gate to the foot, whose fingers join in
poly under the row.
"""
from __future__ import annotations

import klayout.db as db

from elkeep.cells.description import Domino, DominoSizes, KitGate, SpeedTargets, StaticReference
from elkeep.cells.domino import DominoLayout, r, site_width
from elkeep.pcells import devices
from elkeep.pcells.geometry import Gate, Region, draw_strip

INPUTS = ("A", "B", "C", "D", "E", "F", "G", "H")


class Dor8Layout(DominoLayout):
    """The OR8's network: the inputs, then the foot, in one strip."""

    INPUT_FINGERS = (2,)
    FOOT_FINGERS = tuple(range(2, 13))
    FULL_ROW = ("input_width", "foot_width")   # DYN and the foot's X are contacted on N-high

    def pin_top(self) -> int:
        return self.standing_pin_top()              # the inputs' pins stand on G1

    def poly_top(self) -> int:
        return self.bridge()[1]

    def bridge(self) -> tuple[int, int]:
        """An input's fingers join just over the row (Gat.d)."""
        bottom = self.lv.n_top + r("Gat.d")
        return bottom, bottom + self.L

    def place_network(self) -> None:
        """The strip starts where T2 (which reaches the precharge and keeper drain and
        DYN's riser over the first X) keeps M1.b from the first pin."""
        lv, cnt, end = self.lv, r("Cnt.a"), r("M1.c1")
        segments = self._strip()
        scratch = db.Layout()
        probe = draw_strip(scratch.create_cell("probe"), 0, lv.n_bottom, "bottom", "n", segments, metal=False)
        first_pin = self._pin_contact(probe, 0) - end
        drain_right = self.pmos.contact_x[self.drain_region] + cnt
        riser_right = probe.contact_x[0] + cnt
        shift = max(drain_right + r("M1.b") - first_pin, riser_right + r("M1.b") - first_pin)
        self.stack = draw_strip(self.canvas.cell, max(self.network_x, shift), lv.n_bottom, "bottom", "n",
                                segments, metal=False)
        self.width = site_width(self.stack.right)
        gates = self.stack.gate_x
        foot = gates[2 * len(INPUTS):]
        self.dyn_exit = (self.stack.contact_x[0], lv.n_high)     # over the first X's contact
        self.clock_column = []
        self.clock_right = foot[0]
        self.foot_straps = [(foot[0], foot[-1])]

    def _strip(self) -> list:
        lv, L, w, f = self.lv, devices.min_length(), self.w_in, self.w_foot
        high, low = (lv.n_high / 1000,), (lv.n_low / 1000,)
        segments: list = [Region("X", contact_at=low)]
        for index, pin in enumerate(INPUTS):
            last = index == len(INPUTS) - 1
            segments += [Gate(pin, w, L), Region("DYN", contact_at=high), Gate(pin, w, L),
                         Region("X", contact_at=low + high if last else low)]
        for finger in range(self.cell.sizes.foot_fingers):
            source = finger % 2 == 0
            segments += [Gate("CLK", f, L), Region("VSS" if source else "X", contact_at=low if source else high)]
        return segments

    @staticmethod
    def _pin_contact(strip, index: int) -> int:
        """The contact of input `index`'s pin: centred over its DYN region."""
        left, right = strip.region_x[2 * index + 1]
        return (left + right) // 2 - r("Cnt.a") // 2

    def route_network(self) -> None:
        """DYN along the N-high contacts (out to its riser over the first X) and X along
        the N-low ones over the inputs; X along the N-high contacts over the foot; sources
        to VSS; each input's fingers joined by a bridge, its pin standing on G1."""
        c, lv, st, L = self.canvas, self.lv, self.stack, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        nets = [segment.net for segment in self._strip()[0::2]]
        boundary = 2 * len(INPUTS)                  # the last input's X, the foot's drain
        c.m1(st.contact_x[0] - end, lv.n_high, st.contact_x[boundary - 1] + cnt + end, lv.n_high + cnt)
        c.m1(st.contact_x[0] - end, lv.n_low, st.contact_x[boundary] + cnt + end, lv.n_low + cnt)
        foot_x = [i for i, net in enumerate(nets) if net == "X" and i >= boundary]
        c.m1(st.contact_x[foot_x[0]] - end, lv.n_high, st.contact_x[foot_x[-1]] + cnt + end, lv.n_high + cnt)
        for region, net in enumerate(nets):
            if net == "VSS":
                self.to_rail(st.contact_x[region], lv.n_low, down=True)
        self.to_rail(self.inv_n.contact_x[1], lv.n_low, down=True)
        bridge = self.bridge()
        for index, pin in enumerate(INPUTS):
            first, second = st.gate_x[2 * index], st.gate_x[2 * index + 1]
            c.poly(first, bridge[0], second + L, bridge[1])
            for gate in (first, second):
                c.poly(gate, self.channel_top(gate), gate + L, bridge[1])
            self.pins[pin], self.anchors[f"contact_{pin}"] = self.pin(
                first, self._pin_contact(st, index), up=True, bridged=True)
        self.anchors["dyn_line"] = db.Box(st.contact_x[0], lv.n_high, st.contact_x[boundary - 1] + cnt,
                                          lv.n_high + cnt)


def draw(cell: Domino, layout: db.Layout) -> tuple[db.Cell, dict[str, db.Box]]:
    drawer = Dor8Layout(cell)
    return drawer.draw(layout), drawer.anchors


# The fastest static OR8 of kit cells: four NOR2 into a NAND4 (KIT-NOTES, issue 5).
STATIC_OR8 = StaticReference(
    "sg13g2_nor2_1 x4 + sg13g2_nand4_1",
    tuple(KitGate("sg13g2_nor2_1", {"A": INPUTS[2 * i], "B": INPUTS[2 * i + 1], "Y": f"n{i}"})
          for i in range(4)) + (KitGate("sg13g2_nand4_1", {"A": "n0", "B": "n1", "C": "n2", "D": "n3", "Y": "Y"}),),
    inputs=INPUTS, output="Y", timed="A", non_controlling=0)
# The cell the user names: a 4-input OR (inputs E-H unused, tied low by the bench).
OR4 = StaticReference("sg13g2_or4_1", (KitGate("sg13g2_or4_1", {"A": "A", "B": "B", "C": "C", "D": "D", "X": "Y"}),),
                      inputs=INPUTS, output="Y", timed="A", non_controlling=0)

CELLS = (
    Domino(
        name="ek_dor8_r4_1", data_pins=INPUTS, function="|".join(INPUTS), topmost=INPUTS,
        # the precharge recharges DYN and, after a cycle with every input at 1 (the inputs
        # still at 1 early in the precharge), X with all sixteen input fingers' diffusions:
        # Y under 10 % VDD 0.85 ns into a 500 MHz precharge at slow with Y's rated load
        # takes two fingers (one of 0.90 um, the most the row holds, leaves Y at 0.36 V)
        sizes=DominoSizes(input_width=1.9, input_fingers=2, foot_width=7.6, foot_fingers=8,
                          precharge_width=1.40, precharge_fingers=2, keeper_width=0.15,
                          inverter_nmos_width=0.46, inverter_ratio=4.0, inverter_pmos_fingers=2),
        plan=("NMOS: Y [inv] VSS | X [A] DYN [A] X [B] DYN [B] X ... [H] DYN [H] X [CLK] VSS [CLK] X ...; "
              "PMOS: VDD [inv] Y [inv] VDD [keeper] DYN [precharge] VDD [precharge] DYN"),
        draw=draw, reference=STATIC_OR8, beside=(OR4,),
        targets=SpeedTargets(evaluation=(0.90, 0.75, 0.70), data=0.90), max_area=55.9,
        footprint="ek_dor8", evaluation_state=(1, 0, 0, 0, 0, 0, 0, 0), interchangeable=(INPUTS,),
        notes="All eight inputs sit at the dynamic node over one CLK foot."),
)
