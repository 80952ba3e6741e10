"""The footed domino AND2 with a 4:1 (P:N) output inverter and a PMOS keeper.

    Y = CLK & A & B; Y = 0 while CLK = 0 (precharge).

The evaluation stack is folded into two halves that share the dynamic node in the middle
of the NMOS row; each half is A (topmost) over B over two CLK foot fingers:

    NMOS:  Y [inv] VSS | n2 [CLK] VSS [CLK] n2 [B] n1 [A] DYN [A] n1 [B] n2 [CLK] VSS [CLK] n2
    PMOS:  VDD [inv] Y [inv] VDD [keeper] DYN [precharge] VDD

Nothing may cross the dynamic node's Metal1, which rises from the middle of the row, below
its own level, so what joins the halves crosses it in poly (A's fingers just over the row,
B's higher) or in Metal1 above it (the clock). The two n2 of a half join along the row's
top contacts, a foot pair in poly under the row. Levels in the band, bottom up:

    T2   Metal1: the dynamic node, from the middle of the row left to the inverter's gate
         and the precharge and keeper drain
    G1   NMOS gate contacts: A's and B's pins, right of the dynamic node
    G3   Metal1: Y (inverter drains to the keeper's gate) on the left; the clock (the left
         foot pair with the precharge's gate, to the right foot pair) on the right
"""
from __future__ import annotations

import klayout.db as db

from elkeep.cells.description import Domino, DominoSizes, KitGate, SpeedTargets, StaticReference
from elkeep.cells.domino import DominoLayout, Levels, r, site_width
from elkeep.pcells import devices
from elkeep.pcells.geometry import Gate, Region, draw_strip
from elkeep.tech import um


class Dand2Layout(DominoLayout):
    """The AND2's network: the folded stack right of the inverter (Act.b apart)."""

    INPUT_FINGERS = (2,)
    FOOT_FINGERS = (4,)
    INVERTER_PMOS_FINGERS = (2,)       # a third finger would put the keeper over the clock's column
    FULL_ROW = ("foot_width",)         # n2 is contacted on N-high beside the foot's fingers
    SECOND_PRECHARGE_OVER_BRIDGE = True    # Gat.b right of the clock's pad, like B's left finger

    def pin_top(self) -> int:
        return self.standing_pin_top()              # B's pin stands on G1

    def poly_top(self) -> int:
        return self.bridge_b()[1]

    def bridge_a(self) -> tuple[int, int]:
        """A's fingers join just over the row (Gat.d)."""
        bottom = self.lv.n_top + r("Gat.d")
        return bottom, bottom + self.L

    def bridge_b(self) -> tuple[int, int]:
        """B's fingers join Gat.b over the G1 gate pads."""
        bottom = self.lv.g1 + r("Cnt.a") + r("Cnt.d") + r("Gat.b")
        return bottom, bottom + self.L

    def place_network(self) -> None:
        """The stack; n2 between the left foot pair and B is long enough that B's poly
        (and its bridge) keeps Gat.b from the clock's contact pad on G3."""
        lv, L = self.lv, self.L
        scratch = db.Layout()
        probe = draw_strip(scratch.create_cell("probe"), self.network_x, lv.n_bottom, "bottom", "n",
                           self._chain(None), metal=False)
        # the left pair's inner finger rises into the clock's contact pad: where Gat.d necks
        # in the PMOS row put the pad past it, the stack moves right under the pad
        pad_left, x = self.clock_contact - r("Cnt.d"), self.network_x
        if probe.gate_x[1] + L <= pad_left:
            x += pad_left - probe.gate_x[1]
            probe = draw_strip(scratch.create_cell("probe"), x, lv.n_bottom, "bottom", "n",
                               self._chain(None), metal=False)
        b_left = self.clock_contact + r("Cnt.a") + r("Cnt.d") + r("Gat.b")
        n2a = max(probe.region_x[2][1] - probe.region_x[2][0], b_left - (probe.gate_x[1] + L))
        self.stack = draw_strip(self.canvas.cell, x, lv.n_bottom, "bottom", "n",
                                self._chain(n2a / 1000), metal=False)
        self.width = site_width(self.stack.right)
        st = self.stack
        g = st.gate_x                                   # CLK CLK B A A B CLK CLK
        self.dyn_exit = (st.contact_x[4], st.contact_y[4][0] - r("M1.c1"))
        self.clock_column = [g[1]]                      # the left pair's inner finger
        self.clock_right = g[6]                         # the right pair's inner finger
        self.foot_straps = [(g[0], g[1]), (g[6], g[7])]

    def _chain(self, n2a: float | None) -> list:
        """The folded stack, left to right (see the module docstring)."""
        lv, L, w, f = self.lv, devices.min_length(), self.w_in, self.w_foot
        low, high = Levels.span(lv.n_low), Levels.span(lv.n_high)
        both = ((lv.n_low - r("Cnt.c")) / 1000, (lv.n_high + r("Cnt.a") + r("Cnt.c")) / 1000)
        return [Region("n2a", contact_span=high), Gate("CLK", f, L), Region("VSS", contact_span=low),
                Gate("CLK", f, L), Region("n2a", contact_span=high, length=n2a), Gate("B", w, L),
                Region("n1a", contact=False), Gate("A", w, L),
                Region("DYN", contact_span=both), Gate("A", w, L),
                Region("n1b", contact=False, length=self.n1b_length() / 1000), Gate("B", w, L),
                Region("n2b", contact_span=high), Gate("CLK", f, L), Region("VSS", contact_span=low),
                Gate("CLK", f, L), Region("n2b", contact_span=high)]

    @staticmethod
    def n1b_length() -> int:
        """n1 right of the dynamic node holds A's pin pad: A's contact keeps its Metal1 end
        cap M1.b from the dynamic node's contact (Cnt.f left of A's gate), and B's gate
        keeps Gat.b from A's poly pad."""
        a_contact = -r("Cnt.f") + r("M1.b") + r("M1.c1")          # from A's left edge
        a_pad_right = a_contact + r("Cnt.a") + r("Cnt.d")
        return a_pad_right + r("Gat.b") - um(devices.min_length())

    def route_network(self) -> None:
        """n2 of each half joined along the N-high contacts; sources to VSS; A's fingers
        joined by a poly bridge just over the row, B's by one Gat.b over the pin pads; A's
        and B's pins right of the dynamic node."""
        c, lv, st, L = self.canvas, self.lv, self.stack, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        for first, second in ((0, 2), (6, 8)):          # n2 | CLK | VSS | CLK | n2 of each half
            c.m1(st.contact_x[first] - end, lv.n_high, st.contact_x[second] + cnt + end, lv.n_high + cnt)
        for region in (1, 7):
            self.to_rail(st.contact_x[region], lv.n_low, down=True)
        self.to_rail(self.inv_n.contact_x[1], lv.n_low, down=True)
        g = st.gate_x
        a_left, a_right, b_left, b_right = g[3], g[4], g[2], g[5]
        bridge_a, bridge_b = self.bridge_a(), self.bridge_b()
        c.poly(a_left, bridge_a[0], a_right + L, bridge_a[1])
        c.poly(a_left, self.channel_top(a_left), a_left + L, bridge_a[1])
        # A's pin hangs from its contact over n1 (nothing else is drawn there)
        a_contact = st.contact_x[4] + cnt + r("M1.b") + end
        self.pins["A"], self.anchors["contact_A"] = self.pin(a_right, a_contact, up=False)
        for gate in (b_left, b_right):
            c.poly(gate, self.channel_top(gate), gate + L, bridge_b[1])
        c.poly(b_left, bridge_b[0], b_right + L, bridge_b[1])
        # B's pin stands on its contact (its poly pad flush with B's left edge): the n2
        # line right of B runs along the row's top
        self.pins["B"], self.anchors["contact_B"] = self.pin(b_right, b_right + r("Cnt.d"), up=True)


def draw(cell: Domino, layout: db.Layout) -> tuple[db.Cell, dict[str, db.Box]]:
    drawer = Dand2Layout(cell)
    return drawer.draw(layout), drawer.anchors


AND2 = StaticReference("sg13g2_and2_1", (KitGate("sg13g2_and2_1", {"A": "A", "B": "B", "X": "Y"}),),
                       inputs=("A", "B"), output="Y", timed="A", non_controlling=1)

CELLS = (
    # The precharge (0.40 um) brings Y under 10 % VDD 0.85 ns into a 500 MHz precharge at
    # slow with the specify point's load; the evaluation keeps its targets (reports/).
    Domino(
        name="ek_dand2_r4_1", data_pins=("A", "B"), function="A&B", topmost=("A",),
        sizes=DominoSizes(input_width=1.9, input_fingers=2, foot_width=3.8, foot_fingers=4,
                          precharge_width=0.40, keeper_width=0.15, inverter_nmos_width=0.46,
                          inverter_ratio=4.0, inverter_pmos_fingers=2),
        plan=("NMOS: Y [inv] VSS | n2 [CLK] VSS [CLK] n2 [B] n1 [A] DYN [A] n1 [B] n2 [CLK] VSS [CLK] n2; "
              "PMOS: VDD [inv] Y [inv] VDD [keeper] DYN [precharge] VDD"),
        draw=draw, reference=AND2,
        targets=SpeedTargets(evaluation=(0.90, 0.80, 0.75), data=0.90), max_area=21.8,
        footprint="ek_dand2", evaluation_state=(1, 1), interchangeable=(("A", "B"),),
        notes="A is the topmost input (at the dynamic node), B the middle, CLK the foot."),
)
