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

from elkeep import tech
from elkeep.cells import domino, frame
from elkeep.cells.description import Domino, DominoSizes, KitGate, SpeedTargets, StaticReference
from elkeep.cells.domino import Canvas, Levels, r
from elkeep.pcells import devices
from elkeep.pcells.geometry import Gate, LayoutRuleError, Region, draw_strip
from elkeep.tech import um


class Dand2Layout:
    """The AND2's layout as named steps; `anchors` names shapes the damage tests break."""

    INPUT_FINGERS = 2
    FOOT_FINGERS = 4
    INVERTER_PMOS_FINGERS = 2

    def __init__(self, cell: Domino):
        self.cell = cell
        sizes = cell.sizes
        for name, fingers, need in (("input", sizes.input_fingers, self.INPUT_FINGERS),
                                    ("foot", sizes.foot_fingers, self.FOOT_FINGERS),
                                    ("inverter PMOS", sizes.inverter_pmos_fingers, self.INVERTER_PMOS_FINGERS)):
            if fingers != need:
                raise LayoutRuleError(f"{cell.name}: this floor plan draws {need} {name} fingers, "
                                      f"the sizes ask for {fingers}")
        self.w_in = sizes.finger(sizes.input_width, sizes.input_fingers)
        self.w_foot = sizes.finger(sizes.foot_width, sizes.foot_fingers)
        self.w_invp = sizes.finger(sizes.inverter_pmos_width, sizes.inverter_pmos_fingers)
        self.lv = Levels.of(um(max(self.w_in, self.w_foot, sizes.inverter_nmos_width)))
        self.p_height = um(max(self.w_invp, sizes.precharge_width, sizes.keeper_width))
        self.L = um(devices.min_length())
        self.anchors: dict[str, db.Box] = {}
        self.pins: dict[str, db.Box] = {}

    # ------------------------------------------------------------------ steps
    def draw(self, layout: db.Layout) -> db.Cell:
        self.canvas = Canvas(layout.create_cell(self.cell.name))
        self.band_levels()
        self.place_devices()
        self.route_stack()
        self.route_dynamic_node()
        self.route_output()
        self.route_clock()
        self.rails()
        domino.finish(self.canvas, self.width, self.pins)
        return self.canvas.cell

    def band_levels(self) -> None:
        """The levels between the rows, bottom up, each from the rule that spaces it from
        the one below; the PMOS row must start above the highest."""
        lv, L = self.lv, self.L
        cnt, m1_b, gat_b, pad = r("Cnt.a"), r("M1.b"), r("Gat.b"), r("Cnt.d")
        self.t2 = lv.n_high + cnt + m1_b                       # just over the N-high lines
        self.bridge_a = (lv.n_top + r("Gat.d"), lv.n_top + r("Gat.d") + L)
        pad_poly_top = lv.g1 + cnt + pad
        self.bridge_b = (pad_poly_top + gat_b, pad_poly_top + gat_b + L)
        self.pad_length = domino.pad_length(cnt + 2 * r("M1.c1"))
        b_pin_top = lv.g1 - (r("V1.a") + 2 * r("V1.c") - cnt) // 2 + self.pad_length
        self.g3 = max(self.t2 + cnt + m1_b, b_pin_top + m1_b)
        need = max(self.g3 + cnt + r("Cnt.e"), self.bridge_b[1] + r("Gat.d"),
                   um(frame.NWELL_BOTTOM) + r("NW.c"))
        self.p_bottom, self.p_low, self.p_high = lv.p_levels(self.p_height)
        if self.p_bottom < need:
            raise LayoutRuleError(
                f"{self.cell.name}: the PMOS row ({self.p_height / 1000:g} um: inverter finger "
                f"{self.w_invp:g}, precharge, keeper) reaches below {need / 1000:g} um, where the "
                f"band's levels end (Cnt.e over the G3 contacts, Gat.d over B's bridge)")

    def place_devices(self) -> None:
        """The inverter's NMOS alone at the left, the folded stack right of it (Act.b
        apart); the PMOS row with the inverter's first finger over its NMOS."""
        lv, s, L = self.lv, self.cell.sizes, devices.min_length()
        low = Levels.span(lv.n_low)
        x0 = domino.margin()
        cell = self.canvas.cell
        self.inv_n = draw_strip(cell, x0, lv.n_bottom, "bottom", "n", [
            Region("Y"), Gate("DYN", s.inverter_nmos_width, L), Region("VSS", contact_span=low)], metal=False)
        ph = Levels.span(self.p_high)
        self.pmos = draw_strip(cell, x0, lv.p_top, "top", "p", [
            Region("VDD", contact_span=ph, length=(self.inv_n.gate_x[0] - x0) / 1000),
            Gate("DYN", self.w_invp, L), Region("Y"), Gate("DYN", self.w_invp, L),
            Region("VDD", contact_span=ph), Gate("Y", s.keeper_width, L), Region("DYN"),
            Gate("CLK", s.precharge_width, L), Region("VDD", contact_span=ph)], metal=False)
        # the clock's contact on G3 keeps its Metal1 end cap M1.b right of the DYN drain
        # strap; n2a is long enough that B's poly (and its bridge) keeps Gat.b from its pad
        cnt = r("Cnt.a")
        self.clock_contact = self.pmos.contact_x[3] + cnt + r("M1.b") + r("M1.c1")
        stack_x = self.inv_n.right + r("Act.b")
        w, f = self.w_in, self.w_foot
        scratch = db.Layout()
        probe = draw_strip(scratch.create_cell("probe"), stack_x, lv.n_bottom, "bottom", "n",
                           self._chain(w, f, None), metal=False)
        b_left = self.clock_contact + cnt + r("Cnt.d") + r("Gat.b")
        n2a = max(probe.region_x[2][1] - probe.region_x[2][0], b_left - (probe.gate_x[1] + um(L)))
        self.stack = draw_strip(cell, stack_x, lv.n_bottom, "bottom", "n", self._chain(w, f, n2a / 1000),
                                metal=False)
        self.width = domino.site_width(self.stack.right)
        if self.pmos.right > self.width:
            raise LayoutRuleError(f"{self.cell.name}: the PMOS row is wider than the NMOS row")

    def _chain(self, w: float, f: float, n2a: float | None) -> list:
        """The folded stack, left to right (see the module docstring)."""
        lv, L = self.lv, devices.min_length()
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

    def route_stack(self) -> None:
        """n2 of each half joined along the N-high contacts; sources to VSS; A's fingers
        joined by a poly bridge just over the row, B's by one Gat.b over the pin pads; A's
        and B's pins right of the dynamic node."""
        c, lv, st, L = self.canvas, self.lv, self.stack, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        for first, second in ((0, 2), (6, 8)):          # n2 | CLK | VSS | CLK | n2 of each half
            c.m1(st.contact_x[first] - end, lv.n_high, st.contact_x[second] + cnt + end, lv.n_high + cnt)
        for region in (1, 7):
            self._to_rail(st.contact_x[region], lv.n_low, down=True)
        self._to_rail(self.inv_n.contact_x[1], lv.n_low, down=True)
        g = st.gate_x                                   # CLK CLK B A A B CLK CLK
        a_left, a_right, b_left, b_right = g[3], g[4], g[2], g[5]
        c.poly(a_left, self.bridge_a[0], a_right + L, self.bridge_a[1])
        c.poly(a_left, lv.n_top, a_left + L, self.bridge_a[1])
        # A's pin hangs from its contact over n1 (nothing else is drawn there)
        dyn_strap = st.contact_x[4] + cnt
        a_contact = dyn_strap + r("M1.b") + end
        self.pins["A"], self.anchors["contact_A"] = self._pin(a_right, a_contact, up=False)
        for gate in (b_left, b_right):
            c.poly(gate, lv.n_top, gate + L, self.bridge_b[1])
        c.poly(b_left, self.bridge_b[0], b_right + L, self.bridge_b[1])
        # B's pin stands on its contact (its poly pad flush with B's left edge): the n2
        # line right of B runs along the row's top
        b_contact = b_right + r("Cnt.d")
        self.pins["B"], self.anchors["contact_B"] = self._pin(b_right, b_contact, up=True)

    def route_dynamic_node(self) -> None:
        """DYN rises from the middle of the stack to T2, which runs left to the precharge
        and keeper drain and to the inverter's gate (a contact on its second PMOS finger,
        the fingers joined in poly on T2; the first finger straight over the NMOS)."""
        c, lv, st, p, L = self.canvas, self.lv, self.stack, self.pmos, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        t2 = self.t2
        dyn_x = st.contact_x[4]
        c.m1(dyn_x, st.contact_y[4][0] - end, dyn_x + cnt, t2 + cnt)
        first, second = p.gate_x[0], p.gate_x[1]
        c.poly(first, self.inv_n.gate_y[0][1], first + L, self.p_bottom)
        c.poly(first, t2, second + L, t2 + L)
        c.poly(second, t2, second + L, self.p_bottom)
        # the contact's pad flush with the gate's right edge, or Gat.d short of the stack
        inv_cont = second + L - r("Cnt.d") - cnt
        if t2 - r("Cnt.d") < lv.n_top + r("Gat.d"):
            inv_cont = min(inv_cont, st.region_x[0][0] - r("Gat.d") - r("Cnt.d") - cnt)
        if inv_cont + cnt + r("Cnt.d") <= second:
            raise LayoutRuleError(f"{self.cell.name}: the inverter's gate contact cannot reach its gate")
        c.poly_contact(inv_cont, t2)
        drain_x, drain_y = p.contact_x[3], p.contact_y[3]
        c.m1(drain_x, t2, drain_x + cnt, drain_y[-1] + cnt + end)
        c.m1(inv_cont - end, t2, dyn_x + cnt, t2 + cnt)
        self.anchors["dyn_wire"] = db.Box(drain_x + cnt, t2, dyn_x, t2 + cnt)

    def route_output(self) -> None:
        """Y: the inverter's drains and the keeper's gate on G3; the pin on the NMOS
        drain's strap, widened left, away from the inverter's gate."""
        c, lv, p, L = self.canvas, self.lv, self.pmos, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        g3 = self.g3
        keeper = p.gate_x[2]
        # the keeper's contact ends Y's level: its M1.c1 end cap keeps M1.b from the
        # drain strap of the precharge and keeper; its pad still reaches the gate
        self.keep_cont = min(keeper + L - r("Cnt.d") - cnt, p.contact_x[3] - r("M1.b") - end - cnt)
        if self.keep_cont + cnt + r("Cnt.d") <= keeper:
            raise LayoutRuleError(f"{self.cell.name}: the keeper's gate contact cannot reach its gate")
        pad = c.poly_contact(self.keep_cont, g3)
        c.poly(keeper, pad.bottom, keeper + L, p.gate_y[2][0])
        n_drain = self.inv_n.contact_x[0]
        c.m1(n_drain, self.inv_n.contact_y[0][0] - end, n_drain + cnt, g3 + cnt)
        c.m1(n_drain, g3, self.keep_cont + cnt + end, g3 + cnt)
        p_drain = p.contact_x[1]
        c.m1(p_drain, g3, p_drain + cnt, p.contact_y[1][-1] + cnt + end)
        width = r("V1.a") + 2 * r("V1.c")
        self.pins["Y"] = c.m1(n_drain + cnt - width, lv.g1, n_drain + cnt,
                              lv.g1 + domino.pad_length(width))
        channel = p.gate_y[2]
        self.anchors["keeper_channel"] = db.Box(keeper, channel[0], keeper + L, channel[1])

    def route_clock(self) -> None:
        """Foot fingers pairwise in poly under the row; the left pair's inner finger rises
        into the precharge's gate; G3 joins that column to the right pair's inner finger
        above the dynamic node's Metal1; the pin on G3, widened up where the PMOS row is empty."""
        c, lv, st, p, L = self.canvas, self.lv, self.stack, self.pmos, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        g = st.gate_x
        strap = (lv.n_bottom - r("Gat.d") - L, lv.n_bottom - r("Gat.d"))
        if strap[0] < frame.tie_half_height() + r("Gat.d"):
            raise LayoutRuleError(f"{self.cell.name}: no room for the foot's poly strap over the tie (Gat.d)")
        for left, right in ((g[0], g[1]), (g[6], g[7])):
            c.poly(left, strap[0], right + L, strap[1])
            for gate in (left, right):
                c.poly(gate, strap[0], gate + L, lv.n_bottom)
        # the left pair's inner finger and the precharge's gate meet at the clock's contact
        pre = p.gate_x[3]
        left_cont = self.clock_contact
        pad = c.poly_contact(left_cont, self.g3)
        for gate in (g[1], pre):
            if gate + L <= pad.left or gate >= pad.right:
                raise LayoutRuleError(f"{self.cell.name}: the clock's contact does not reach the "
                                      "precharge and the left foot pair")
        c.poly(g[1], lv.n_top, g[1] + L, pad.top)
        c.poly(pre, pad.bottom, pre + L, p.gate_y[3][0])
        right_cont = g[6] + L // 2 - cnt // 2
        pad = c.poly_contact(right_cont, self.g3)
        c.poly(g[6], lv.n_top, g[6] + L, pad.top)
        c.m1(left_cont - end, self.g3, right_cont + cnt + end, self.g3 + cnt)
        # the pin: the line widened up over the empty PMOS row right of the precharge
        width = domino.pin_pad()[0]
        right = right_cont - r("M1.b")
        left = max(p.region_x[4][1] + r("M1.b"), right - width)
        self.pins["CLK"] = c.m1(left, self.g3, right, self.g3 + domino.pad_length(right - left))
        self.anchors["contact_CLK"] = db.Box(right_cont, self.g3, right_cont + cnt, self.g3 + cnt)

    def rails(self) -> None:
        """VDD regions up to the VDD rail."""
        p = self.pmos
        for region in (0, 2, 4):
            self._to_rail(p.contact_x[region], p.contact_y[region][0], down=False)

    # ------------------------------------------------------------------ helpers
    def _to_rail(self, x: int, contact_y: int, down: bool) -> None:
        cnt, end = r("Cnt.a"), r("M1.c1")
        rail = um(tech.RAIL_WIDTH) // 2
        if down:
            self.canvas.m1(x, rail, x + cnt, contact_y + cnt + end)
        else:
            self.canvas.m1(x, contact_y - end, x + cnt, um(tech.CELL_HEIGHT) - rail)

    def _pin(self, gate_x: int, cont_x: int, up: bool) -> tuple[db.Box, db.Box]:
        """A contact on level G1 at cont_x (its poly pad reaches the gate at gate_x) and an
        upright pin pad: M1.c1 end caps left and right of the contact (wider than a Via1
        with V1.c), as long as M1.d wants, hanging from the contact's top over the row or
        standing on the G1 level. Returns the pad and the contact."""
        c, lv, L = self.canvas, self.lv, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        pad = c.poly_contact(cont_x, lv.g1)
        if pad.right <= gate_x or pad.left >= gate_x + L:
            raise LayoutRuleError(f"{self.cell.name}: a gate pad at x {cont_x} misses its gate")
        c.poly(gate_x, lv.n_top, gate_x + L, pad.top)
        width = cnt + 2 * end
        if width < r("V1.a") + 2 * r("V1.c"):
            raise LayoutRuleError("a pin pad of Cnt.a + 2 M1.c1 holds no Via1 (V1.a + 2 V1.c)")
        bottom = lv.g1 - (r("V1.a") + 2 * r("V1.c") - cnt) // 2 if up else lv.g1 + cnt - self.pad_length
        shape = c.m1(cont_x - end, bottom, cont_x - end + width, bottom + self.pad_length)
        return shape, db.Box(cont_x, lv.g1, cont_x + cnt, lv.g1 + cnt)


def draw(cell: Domino, layout: db.Layout) -> tuple[db.Cell, dict[str, db.Box]]:
    drawer = Dand2Layout(cell)
    return drawer.draw(layout), drawer.anchors


AND2 = StaticReference("sg13g2_and2_1", (KitGate("sg13g2_and2_1", {"A": "A", "B": "B", "X": "Y"}),),
                       inputs=("A", "B"), output="Y", timed="A", non_controlling=1)

CELLS = (
    Domino(
        name="ek_dand2_r4_1", data_pins=("A", "B"), function="A&B", topmost=("A",),
        sizes=DominoSizes(input_width=1.9, input_fingers=2, foot_width=3.8, foot_fingers=4,
                          precharge_width=0.30, keeper_width=0.15, inverter_nmos_width=0.46,
                          inverter_ratio=4.0, inverter_pmos_fingers=2),
        plan=("NMOS: Y [inv] VSS | n2 [CLK] VSS [CLK] n2 [B] n1 [A] DYN [A] n1 [B] n2 [CLK] VSS [CLK] n2; "
              "PMOS: VDD [inv] Y [inv] VDD [keeper] DYN [precharge] VDD"),
        draw=draw, reference=AND2,
        targets=SpeedTargets(evaluation=(0.90, 0.80, 0.75), data=0.90), max_area=21.8,
        footprint="ek_dand2", evaluation_state=(1, 1),
        notes="A is the topmost input (at the dynamic node), B the middle, CLK the foot."),
)
