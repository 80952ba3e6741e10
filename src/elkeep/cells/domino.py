"""What every footed domino gate's layout shares: the drawing canvas, the heights of the
NMOS row and its contact levels (from the kit's rules by name), pin pads, the shared upper
half of the gate (DominoLayout) and the closing steps (frame, rails, labels). A gate's
class (dand2.py, dor8.py) adds its evaluation network. Coordinates are integers in
database units (1 nm).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from elkeep import tech
from elkeep.cells import frame
from elkeep.pcells.geometry import Gate, LayoutRuleError, Region, draw_strip
from elkeep.tech import rule_dbu, um


def r(name: str) -> int:
    """A rule in database units."""
    return rule_dbu(name)


class Canvas:
    """Shapes into one cell, by layer name, in database units."""

    def __init__(self, cell: db.Cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*tech.LAYERS[layer])).insert(shape)
        return shape

    def m1(self, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        return self.box("Metal1", x0, y0, x1, y1)

    def poly(self, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        return self.box("GatPoly", x0, y0, x1, y1)

    def contact(self, x: int, y: int) -> db.Box:
        cnt = r("Cnt.a")
        return self.box("Cont", x, y, x + cnt, y + cnt)

    def poly_contact(self, x: int, y: int) -> db.Box:
        """A Cont on GatPoly with its lower-left at (x, y) and the Cnt.d pad under it;
        returns the pad (the caller joins it to a gate and covers the Cont with Metal1)."""
        self.contact(x, y)
        d, cnt = r("Cnt.d"), r("Cnt.a")
        return self.poly(x - d, y - d, x + cnt + d, y + cnt + d)


@dataclass(frozen=True)
class Levels:
    """The y of the NMOS row, its contact levels and the NMOS gate contacts (dbu); the
    levels above (Metal1 tracks, poly bridges, the PMOS row) are the gate's: see its class."""
    n_bottom: int
    n_top: int
    n_low: int        # bottom of an N-low contact (Cnt.c above the row's bottom)
    n_high: int       # bottom of an N-high contact (Cnt.c under the row's top)
    g1: int           # bottom of an NMOS gate contact (Cnt.e over the row)
    p_top: int

    @staticmethod
    def of(n_height: int) -> "Levels":
        cnt, cnt_c = r("Cnt.a"), r("Cnt.c")
        n_bottom = frame.nmos_bottom()
        n_top = n_bottom + n_height
        n_low, n_high = n_bottom + cnt_c, n_top - cnt_c - cnt
        if n_high - n_low < cnt + r("M1.b"):
            raise LayoutRuleError(f"NMOS row {n_height / 1000:g} um holds no two Metal1 lines along "
                                  f"its contacts (Cnt.a + M1.b + Cnt.a + 2 Cnt.c)")
        if frame.NWELL_BOTTOM * 1000 - n_top < r("NW.d"):
            raise LayoutRuleError(f"NMOS row {n_height / 1000:g} um reaches NW.d "
                                  f"({r('NW.d') / 1000:g} um) of the NWell")
        return Levels(n_bottom, n_top, n_low, n_high, n_top + r("Cnt.e"), frame.pmos_top())

    @staticmethod
    def span(bottom: int) -> tuple[float, float]:
        """A contact_span (um) that holds exactly one contact at `bottom`."""
        cnt_c = r("Cnt.c")
        return ((bottom - cnt_c) / 1000, (bottom + r("Cnt.a") + cnt_c) / 1000)

    def p_levels(self, p_height: int) -> tuple[int, int, int]:
        """(PMOS row bottom, P-low contact bottom, P-high contact bottom)."""
        p_bottom = self.p_top - p_height
        cnt_c = r("Cnt.c")
        return p_bottom, p_bottom + cnt_c, self.p_top - cnt_c - r("Cnt.a")


def pin_pad() -> tuple[int, int]:
    """Width and height of a pin's Metal1 pad lying along the G1 level: V1.c around a
    Via1 above and below (so it fits between the levels), as long as M1.d wants (which
    leaves room for a Via1 with its V1.c1 end caps), so the router can drop onto it."""
    height = r("V1.a") + 2 * r("V1.c")
    return max(r("V1.a") + 2 * r("V1.c1"), pad_length(height)), height


def site_width(cells_right: int) -> int:
    """The narrowest multiple of CoreSite that holds `cells_right` dbu and the right
    margin (the left one is the caller's)."""
    site = um(tech.SITE_WIDTH)
    return -(-(cells_right + margin()) // site) * site


def margin() -> int:
    """Activ's distance from the left and right cell edges: half of Act.b, so two cells
    abutted keep Act.b between their diffusions, and pSD.c inside the frame's pSD (which
    ends frame.PSD_OVERHANG past the edge, as the kit's does)."""
    step = r("grid")
    half = -(-r("Act.b") // (2 * step)) * step
    return max(half, r("pSD.c") - um(frame.PSD_OVERHANG))


def pad_length(across: int) -> int:
    """The length a Metal1 pad `across` wide needs for M1.d (minimum area), on the grid."""
    step = r("grid")
    need = -(-round(tech.rule("M1.d") * 1e6) // across)
    return -(-need // step) * step


def finish(canvas: Canvas, width: int, pins: dict[str, db.Box]) -> None:
    """Outline, rails, ties, wells, implants; the supply labels and each pin's label."""
    frame.draw_frame(canvas.cell, width)
    frame.rails_and_labels(canvas.cell, width)
    for name, shape in pins.items():
        frame.label(canvas.cell, name, shape)


class DominoLayout:
    """The steps every footed domino gate shares, as OpenRAM's gates read: place the
    devices, route the evaluation network (the gate's own), the dynamic node, the output,
    the clock, the rails; then the frame.

    Shared floor plan: the inverter's NMOS alone at the left of the NMOS row (Y [inv] VSS),
    the gate's evaluation network right of it; the PMOS row over the inverter:

        PMOS:  VDD [inv] Y [inv] VDD [keeper] DYN [precharge] VDD
    or, with a precharge of two fingers,
        PMOS:  VDD [inv] Y [inv] VDD [keeper] DYN [precharge] VDD [precharge] DYN

    the inverter's first finger straight over its NMOS. A second precharge finger's DYN is
    contacted along the fingers' bottom and joined to the first DYN there, under the VDD
    region (contacted on P-high); its gate joins the first finger's in poly over the row.
    Levels in the band, bottom up:
        T2   Metal1, N-high contacts + M1.b: the dynamic node, from where the network
             hands it up (`dyn_exit`) left to the precharge and keeper drain and the
             inverter's gate (a contact on its second PMOS finger; the fingers join in
             poly on T2)
        G1   NMOS gate contacts (Cnt.e over the row): the network's pins and bridges
        G3   Metal1 over T2 and over every pin pad: Y on the left (inverter drains to the
             keeper's gate), the clock on the right (the precharge's gate and the foot)
    A subclass sets INPUT_FINGERS, FOOT_FINGERS and implements place_network (sets
    self.stack, self.width, self.dyn_exit, self.clock_column, self.clock_right,
    self.foot_straps), route_network, and pin_top / poly_top (what G3 and the PMOS row
    must clear).
    """

    # the finger counts the floor plan can draw
    INPUT_FINGERS: tuple[int, ...] = ()
    FOOT_FINGERS: tuple[int, ...] = ()
    INVERTER_PMOS_FINGERS: tuple[int, ...] = (2, 3)
    PRECHARGE_FINGERS: tuple[int, ...] = (1, 2)

    def __init__(self, cell):
        self.cell = cell
        sizes = cell.sizes
        for name, fingers, allowed in (("input", sizes.input_fingers, self.INPUT_FINGERS),
                                       ("foot", sizes.foot_fingers, self.FOOT_FINGERS),
                                       ("inverter PMOS", sizes.inverter_pmos_fingers,
                                        self.INVERTER_PMOS_FINGERS),
                                       ("precharge", sizes.precharge_fingers, self.PRECHARGE_FINGERS)):
            if fingers not in allowed:
                raise LayoutRuleError(f"{cell.name}: this floor plan draws {' or '.join(map(str, allowed))} "
                                      f"{name} fingers, the sizes ask for {fingers}")
        self.w_in = sizes.finger(sizes.input_width, sizes.input_fingers)
        self.w_foot = sizes.finger(sizes.foot_width, sizes.foot_fingers)
        self.w_invp = sizes.finger(sizes.inverter_pmos_width, sizes.inverter_pmos_fingers)
        self.w_pre = sizes.finger(sizes.precharge_width, sizes.precharge_fingers)
        self.lv = Levels.of(um(max(self.w_in, self.w_foot, sizes.inverter_nmos_width)))
        self.p_height = um(max(self.w_invp, self.w_pre, sizes.keeper_width))
        self.L = um(tech.rule("Gat.a"))
        self.pad_length = pad_length(r("Cnt.a") + 2 * r("M1.c1"))
        self.anchors: dict[str, db.Box] = {}
        self.pins: dict[str, db.Box] = {}

    # ------------------------------------------------------------------ steps
    def draw(self, layout: db.Layout) -> db.Cell:
        self.canvas = Canvas(layout.create_cell(self.cell.name))
        self.band_levels()
        self.place_head()
        self.place_network()
        if self.pmos.right > self.width:
            raise LayoutRuleError(f"{self.cell.name}: the PMOS row is wider than the NMOS row")
        self.route_network()
        self.route_dynamic_node()
        self.route_output()
        self.route_clock()
        self.rails()
        finish(self.canvas, self.width, self.pins)
        return self.canvas.cell

    def pin_top(self) -> int:
        """The top of the highest pin pad G3 runs over."""
        raise NotImplementedError

    def poly_top(self) -> int:
        """The top of the highest poly bridge under the PMOS row."""
        raise NotImplementedError

    def band_levels(self) -> None:
        """T2 just over the N-high lines, G3 M1.b over T2 and over the pins, the PMOS row
        Cnt.e over G3's contacts and Gat.d over the bridges; the sizes must leave it room."""
        lv = self.lv
        cnt, m1_b = r("Cnt.a"), r("M1.b")
        self.t2 = lv.n_high + cnt + m1_b
        self.g3 = max(self.t2 + cnt + m1_b, self.pin_top() + m1_b)
        need = max(self.g3 + cnt + r("Cnt.e"), self.poly_top() + r("Gat.d"),
                   um(frame.NWELL_BOTTOM) + r("NW.c"))
        self.p_bottom, self.p_low, self.p_high = lv.p_levels(self.p_height)
        # a second precharge finger's DYN joins the first at the fingers' lowest contact,
        # M1.b under the VDD region's (on P-high, its end cap below)
        self.pre_link = lv.p_top - um(self.w_pre) + r("Cnt.c")
        if (self.cell.sizes.precharge_fingers == 2
                and self.pre_link + r("Cnt.a") + r("M1.b") > self.p_high - r("M1.c1")):
            raise LayoutRuleError(
                f"{self.cell.name}: precharge fingers of {self.w_pre:g} um leave no M1.b "
                f"({tech.rule('M1.b'):g} um) between the DYN link along their bottom contacts and "
                "the VDD contact between them")
        if self.p_bottom < need:
            raise LayoutRuleError(
                f"{self.cell.name}: the PMOS row ({self.p_height / 1000:g} um: inverter finger "
                f"{self.w_invp:g}, precharge, keeper) reaches below {need / 1000:g} um, where the "
                f"band's levels end (Cnt.e over the G3 contacts, Gat.d over the bridges)")

    def place_head(self) -> None:
        """The inverter's NMOS at the left edge, the PMOS row over it; the clock's contact
        on G3 M1.b (with its end cap) right of the precharge and keeper drain's strap."""
        lv, s, L = self.lv, self.cell.sizes, tech.rule("Gat.a")
        x0, cell = margin(), self.canvas.cell
        self.inv_n = draw_strip(cell, x0, lv.n_bottom, "bottom", "n", [
            Region("Y"), Gate("DYN", s.inverter_nmos_width, L),
            Region("VSS", contact_span=Levels.span(lv.n_low))], metal=False)
        # the inverter's fingers share their drains and sources: Y [inv] VDD [inv] Y ... VDD,
        # starting with Y over the NMOS's Y when the count is odd
        fingers = s.inverter_pmos_fingers
        ph = Levels.span(self.p_high)
        nets = ["VDD", "Y"] if fingers % 2 == 0 else ["Y", "VDD"]
        segments: list = [Region(nets[0], contact_span=ph if nets[0] == "VDD" else None,
                                 length=(self.inv_n.gate_x[0] - x0) / 1000)]
        for finger in range(fingers):
            net = nets[(finger + 1) % 2]
            segments += [Gate("DYN", self.w_invp, L), Region(net, contact_span=ph if net == "VDD" else None)]
        segments += [Gate("Y", s.keeper_width, L), Region("DYN"), Gate("CLK", self.w_pre, L),
                     Region("VDD", contact_span=ph)]
        if s.precharge_fingers == 2:
            segments += [Gate("CLK", self.w_pre, L), Region("DYN", contact_span=Levels.span(self.pre_link))]
        self.pmos = draw_strip(cell, x0, lv.p_top, "top", "p", segments, metal=False)
        self.p_nets = [segment.net for segment in segments[0::2]]
        self.keeper_gate, self.precharge_gate = fingers, fingers + 1
        self.drain_region = fingers + 1
        self.clock_contact = self.pmos.contact_x[self.drain_region] + r("Cnt.a") + r("M1.b") + r("M1.c1")
        self.network_x = self.inv_n.right + r("Act.b")

    def place_network(self) -> None:
        raise NotImplementedError

    def route_network(self) -> None:
        raise NotImplementedError

    def route_dynamic_node(self) -> None:
        """DYN rises from `dyn_exit` to T2, which runs left to the precharge and keeper
        drain and to the inverter's gate."""
        c, lv, p, L = self.canvas, self.lv, self.pmos, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        t2 = self.t2
        exit_x, exit_bottom = self.dyn_exit
        c.m1(exit_x, exit_bottom, exit_x + cnt, t2 + cnt)
        fingers = p.gate_x[:self.keeper_gate]
        first, second = fingers[0], fingers[-1]
        c.poly(first, self.inv_n.gate_y[0][1], first + L, self.p_bottom)
        c.poly(first, t2, second + L, t2 + L)
        for finger in fingers[1:]:
            c.poly(finger, t2, finger + L, self.p_bottom)
        # the contact's pad flush with the last finger's right edge, or Gat.d short of the network
        inv_cont = second + L - r("Cnt.d") - cnt
        if t2 - r("Cnt.d") < lv.n_top + r("Gat.d"):
            inv_cont = min(inv_cont, self.stack.region_x[0][0] - r("Gat.d") - r("Cnt.d") - cnt)
        if inv_cont + cnt + r("Cnt.d") <= second:
            raise LayoutRuleError(f"{self.cell.name}: the inverter's gate contact cannot reach its gate")
        c.poly_contact(inv_cont, t2)
        drain_x, drain_y = p.contact_x[self.drain_region], p.contact_y[self.drain_region]
        c.m1(drain_x, t2, drain_x + cnt, drain_y[-1] + cnt + end)
        right = max(exit_x, drain_x) + cnt
        c.m1(inv_cont - end, t2, right, t2 + cnt)
        self.anchors["dyn_wire"] = db.Box(inv_cont + cnt, t2, drain_x, t2 + cnt)
        if self.cell.sizes.precharge_fingers == 2:
            # the second finger's DYN, along the fingers' bottom under the VDD region between them
            far = len(self.p_nets) - 1
            c.m1(drain_x - end, self.pre_link, p.contact_x[far] + cnt + end, self.pre_link + cnt)

    def route_output(self) -> None:
        """Y: the inverter's drains and the keeper's gate on G3; the pin on the NMOS
        drain's strap, widened left, away from the inverter's gate."""
        c, lv, p, L = self.canvas, self.lv, self.pmos, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        g3 = self.g3
        keeper = p.gate_x[self.keeper_gate]
        # the keeper's contact ends Y's level: its M1.c1 end cap keeps M1.b from the
        # drain strap of the precharge and keeper; its pad still reaches the gate
        keep_cont = min(keeper + L - r("Cnt.d") - cnt,
                        p.contact_x[self.drain_region] - r("M1.b") - end - cnt)
        if keep_cont + cnt + r("Cnt.d") <= keeper:
            raise LayoutRuleError(f"{self.cell.name}: the keeper's gate contact cannot reach its gate")
        pad = c.poly_contact(keep_cont, g3)
        c.poly(keeper, pad.bottom, keeper + L, p.gate_y[self.keeper_gate][0])
        n_drain = self.inv_n.contact_x[0]
        top = g3 + cnt
        if self.p_nets[0] == "Y":                   # the PMOS's Y straight over the NMOS's
            if p.contact_x[0] != n_drain:
                raise LayoutRuleError(f"{self.cell.name}: the inverter's drains do not line up")
            top = p.contact_y[0][-1] + cnt + end
        c.m1(n_drain, self.inv_n.contact_y[0][0] - end, n_drain + cnt, top)
        c.m1(n_drain, g3, keep_cont + cnt + end, g3 + cnt)
        for region, net in enumerate(self.p_nets[:self.keeper_gate + 1]):
            if net == "Y" and region > 0:
                x = p.contact_x[region]
                c.m1(x, g3, x + cnt, p.contact_y[region][-1] + cnt + end)
        width = r("V1.a") + 2 * r("V1.c")
        self.pins["Y"] = c.m1(n_drain + cnt - width, lv.g1, n_drain + cnt, lv.g1 + pad_length(width))
        channel = p.gate_y[self.keeper_gate]
        self.anchors["keeper_channel"] = db.Box(keeper, channel[0], keeper + L, channel[1])

    def route_clock(self) -> None:
        """Foot fingers joined in poly under the row (`foot_straps`); the precharge's gate
        and the fingers of `clock_column` meet at the clock's contact on G3, which runs right
        to a contact on the finger `clock_right`; the pin on G3, widened up where the PMOS
        row is empty."""
        c, lv, p, L = self.canvas, self.lv, self.pmos, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        strap = (lv.n_bottom - r("Gat.d") - L, lv.n_bottom - r("Gat.d"))
        if strap[0] < frame.tie_half_height() + r("Gat.d"):
            raise LayoutRuleError(f"{self.cell.name}: no room for the foot's poly strap over the tie (Gat.d)")
        for left, right in self.foot_straps:
            c.poly(left, strap[0], right + L, strap[1])
            for gate in self.stack.gate_x:
                if left <= gate <= right:
                    c.poly(gate, strap[0], gate + L, lv.n_bottom)
        pre = p.gate_x[self.precharge_gate]
        pad = c.poly_contact(self.clock_contact, self.g3)
        for gate in self.clock_column + [pre]:
            if gate + L <= pad.left or gate >= pad.right:
                raise LayoutRuleError(f"{self.cell.name}: the clock's contact does not reach the "
                                      "precharge and the foot under it")
        for gate in self.clock_column:
            c.poly(gate, lv.n_top, gate + L, pad.top)
        c.poly(pre, pad.bottom, pre + L, p.gate_y[self.precharge_gate][0])
        if self.cell.sizes.precharge_fingers == 2:
            # the fingers join in poly over the row, Gat.d above its Activ
            top = p.gate_y[self.precharge_gate][1]
            second = p.gate_x[self.precharge_gate + 1]
            bridge = (top + r("Gat.d"), top + r("Gat.d") + L)
            for gate in (pre, second):
                c.poly(gate, top, gate + L, bridge[1])
            c.poly(pre, bridge[0], second + L, bridge[1])
        right_cont = self.clock_right + L // 2 - cnt // 2
        right_pad = c.poly_contact(right_cont, self.g3)
        c.poly(self.clock_right, lv.n_top, self.clock_right + L, right_pad.top)
        c.m1(self.clock_contact - end, self.g3, right_cont + cnt + end, self.g3 + cnt)
        # the pin: the line widened up over the empty PMOS row right of the precharge
        width = pin_pad()[0]
        right = right_cont - r("M1.b")
        left = max(p.region_x[-1][1] + r("M1.b"), right - width)
        self.pins["CLK"] = c.m1(left, self.g3, right, self.g3 + pad_length(right - left))
        self.anchors["contact_CLK"] = db.Box(right_cont, self.g3, right_cont + cnt, self.g3 + cnt)

    def rails(self) -> None:
        """VDD regions up to the VDD rail."""
        p = self.pmos
        for region, net in enumerate(self.p_nets):
            if net == "VDD":
                self.to_rail(p.contact_x[region], p.contact_y[region][0], down=False)

    # ------------------------------------------------------------------ helpers
    def to_rail(self, x: int, contact_y: int, down: bool) -> None:
        """A contact column's Metal1 down to the VSS rail or up to the VDD rail."""
        cnt, end = r("Cnt.a"), r("M1.c1")
        rail = um(tech.RAIL_WIDTH) // 2
        if down:
            self.canvas.m1(x, rail, x + cnt, contact_y + cnt + end)
        else:
            self.canvas.m1(x, contact_y - end, x + cnt, um(tech.CELL_HEIGHT) - rail)

    def standing_pin_top(self) -> int:
        return self.lv.g1 - (r("V1.a") + 2 * r("V1.c") - r("Cnt.a")) // 2 + self.pad_length

    def pin(self, gate_x: int, cont_x: int, up: bool, bridged: bool = False) -> tuple[db.Box, db.Box]:
        """A contact on level G1 at cont_x (its poly pad reaches the gate at gate_x, or, if
        `bridged`, the poly bridge under it) and an upright pin pad: M1.c1 end caps left and
        right of the contact (wider than a Via1 with V1.c), as long as M1.d wants, hanging
        from the contact's top over the row or standing on the G1 level. Returns the pad
        and the contact."""
        c, lv, L = self.canvas, self.lv, self.L
        cnt, end = r("Cnt.a"), r("M1.c1")
        pad = c.poly_contact(cont_x, lv.g1)
        if not bridged:
            if pad.right <= gate_x or pad.left >= gate_x + L:
                raise LayoutRuleError(f"{self.cell.name}: a gate pad at x {cont_x} misses its gate")
            c.poly(gate_x, lv.n_top, gate_x + L, pad.top)
        width = cnt + 2 * end
        if width < r("V1.a") + 2 * r("V1.c"):
            raise LayoutRuleError("a pin pad of Cnt.a + 2 M1.c1 holds no Via1 (V1.a + 2 V1.c)")
        bottom = self.standing_pin_top() - self.pad_length if up else lv.g1 + cnt - self.pad_length
        shape = c.m1(cont_x - end, bottom, cont_x - end + width, bottom + self.pad_length)
        return shape, db.Box(cont_x, lv.g1, cont_x + cnt, lv.g1 + cnt)
