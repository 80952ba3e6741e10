"""What every footed domino gate's layout shares: the drawing canvas, the heights of the
NMOS row and its contact levels (from the kit's rules by name), pin pads, the shared upper
half of the gate (DominoLayout) and the closing steps (frame, rails, labels). A gate's
class (dand2.py, dor8.py) adds its evaluation network. Coordinates are integers in
database units (1 nm).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from elkeep import tech
from elkeep.cells import frame
from elkeep.pcells.geometry import Gate, LayoutRuleError, Region, draw_strip, grid_up, on_grid, pad_length
from elkeep.tech import rule_dbu, um


def r(name: str) -> int:
    """A rule in database units."""
    return rule_dbu(name)


def rule_text(name: str) -> str:
    """A kit rule by DRM name with its value, as refusals quote it."""
    if name == "grid":
        return f"the {tech.rule('grid'):g} um grid (rule 'grid')"
    return f"{name} ({tech.rule(name):g} um)"


def counts_text(allowed: tuple[int, ...]) -> str:
    """Finger counts as a floor plan's refusal lists them: '2', '1 or 2', '2 to 12'."""
    if len(allowed) > 2 and list(allowed) == list(range(allowed[0], allowed[-1] + 1)):
        return f"{allowed[0]} to {allowed[-1]}"
    return " or ".join(map(str, allowed))


class SizingError(LayoutRuleError):
    """DominoSizes the floor plan does not draw. Names the one field (`field`, its `value`)
    and the one kit rule (`rule`, by DRM name, or 'grid') it breaks, with the rule's value;
    `rule` is None for a finger count the floor plan has no place for (no kit rule)."""

    def __init__(self, cell: str, field: str, value, rule: str | None, detail: str):
        self.field, self.value, self.rule = field, value, rule
        # widths as they read (1.9, not 1.9000000000000001); a count or a stray type as given
        number = type(value) in (int, float) and not field.endswith("_fingers")
        super().__init__(f"{cell}: {field} = {format(value, 'g') if number else repr(value)}: {detail}")


# the DominoSizes width fields and the finger count of each (the keeper is one finger)
WIDTH_FINGERS = (("input_width", "input_fingers"), ("foot_width", "foot_fingers"),
                 ("precharge_width", "precharge_fingers"), ("keeper_width", None),
                 ("inverter_nmos_width", "inverter_nmos_fingers"))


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
        # a line along N-high passes over N-low contacts whose Metal1 drops to VSS (its
        # M1.c1 end cap above the contact)
        if n_high - n_low < cnt + r("M1.c1") + r("M1.b"):
            raise LayoutRuleError(f"NMOS row {n_height / 1000:g} um holds no two Metal1 lines along "
                                  f"its contacts {rule_text('M1.b')} apart")
        if frame.NWELL_BOTTOM * 1000 - n_top < r("NW.d"):
            raise LayoutRuleError(f"NMOS row {n_height / 1000:g} um reaches {rule_text('NW.d')} "
                                  "of the NWell")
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
    A subclass sets INPUT_FINGERS, FOOT_FINGERS (and FULL_ROW, SECOND_PRECHARGE_OVER_BRIDGE
    where its network needs them) and implements place_network (sets self.stack,
    self.width, self.dyn_exit, self.clock_column, self.clock_right, self.foot_straps),
    route_network, and pin_top / poly_top (what G3 and the PMOS row must clear).

    Sizes are checked before anything is drawn (check_sizes, band_levels): every width
    positive, on the grid, its fingers on the grid and at least Act.a; finger counts the
    plan draws; the NMOS row (its widest finger) between M1.b's and NW.d's limits, with
    FULL_ROW fields as wide as it; the inverter's NMOS Cnt.e under its gate contact on T2;
    the PMOS row (its widest finger) above the band's levels; two precharge fingers wide
    enough for M1.b (and short enough for Gat.b over a bridge). A refusal is a SizingError
    naming the field and the rule; a cell that fails while drawing is deleted again.
    """

    # the finger counts the floor plan can draw
    INPUT_FINGERS: tuple[int, ...] = ()
    FOOT_FINGERS: tuple[int, ...] = ()
    INVERTER_PMOS_FINGERS: tuple[int, ...] = (2, 3)
    INVERTER_NMOS_FINGERS: tuple[int, ...] = (1,)
    PRECHARGE_FINGERS: tuple[int, ...] = (1, 2)
    # NMOS width fields whose fingers must be as wide as the row: the network contacts
    # regions beside them on N-high, which a narrower finger's Activ does not reach
    FULL_ROW: tuple[str, ...] = ()
    # a second precharge finger stands over the network's highest poly bridge (poly_top):
    # its end cap (Gat.c under its channel) must keep Gat.b from it
    SECOND_PRECHARGE_OVER_BRIDGE = False

    def __init__(self, cell):
        self.cell = cell
        self.L = um(tech.rule("Gat.a"))
        self.pad_length = pad_length(r("Cnt.a") + 2 * r("M1.c1"))
        self.check_sizes()
        sizes = cell.sizes
        self.w_in = sizes.finger(sizes.input_width, sizes.input_fingers)
        self.w_foot = sizes.finger(sizes.foot_width, sizes.foot_fingers)
        self.w_invp = sizes.finger(sizes.inverter_pmos_width, sizes.inverter_pmos_fingers)
        self.w_pre = sizes.finger(sizes.precharge_width, sizes.precharge_fingers)
        self.lv = Levels.of(um(max(self.w_in, self.w_foot, sizes.inverter_nmos_width)))
        self.p_height = um(max(self.w_invp, self.w_pre, sizes.keeper_width))
        self.band_levels()
        self.anchors: dict[str, db.Box] = {}
        self.pins: dict[str, db.Box] = {}

    # ------------------------------------------------------------------ sizes
    def refuse(self, field: str, rule: str | None, detail: str):
        raise SizingError(self.cell.name, field, getattr(self.cell.sizes, field), rule, detail)

    def nmos_fingers(self) -> dict[str, int]:
        """NMOS width field -> its finger width (dbu)."""
        s = self.cell.sizes
        return {"input_width": um(s.input_width / s.input_fingers),
                "foot_width": um(s.foot_width / s.foot_fingers),
                "inverter_nmos_width": um(s.inverter_nmos_width / s.inverter_nmos_fingers)}

    def pmos_fingers(self) -> dict[str, int]:
        """PMOS size field -> its finger width (dbu); the inverter's PMOS is the ratio's."""
        s = self.cell.sizes
        return {"inverter_ratio": um(s.inverter_pmos_width / s.inverter_pmos_fingers),
                "precharge_width": um(s.precharge_width / s.precharge_fingers),
                "keeper_width": um(s.keeper_width)}

    @staticmethod
    def nmos_row_limits() -> tuple[int, int]:
        """The lowest and highest NMOS row (dbu): a line along the N-high contacts M1.b
        over an N-low contact's Metal1 (with its M1.c1 end cap), and NW.d under the NWell."""
        low = 2 * (r("Cnt.c") + r("Cnt.a")) + r("M1.c1") + r("M1.b")
        return low, um(frame.NWELL_BOTTOM) - r("NW.d") - frame.nmos_bottom()

    def check_sizes(self) -> None:
        """Refuse, before anything is drawn, sizes this floor plan cannot draw clean: a
        SizingError names the field and the one kit rule it breaks, with both values."""
        s = self.cell.sizes
        for field, allowed in (("input_fingers", self.INPUT_FINGERS), ("foot_fingers", self.FOOT_FINGERS),
                               ("inverter_pmos_fingers", self.INVERTER_PMOS_FINGERS),
                               ("inverter_nmos_fingers", self.INVERTER_NMOS_FINGERS),
                               ("precharge_fingers", self.PRECHARGE_FINGERS)):
            count = getattr(s, field)
            if isinstance(count, bool) or not isinstance(count, int):
                self.refuse(field, None, "no whole count of fingers")
            if count not in allowed:
                self.refuse(field, None, f"this floor plan draws {counts_text(allowed)} "
                                         "(a floor plan limit, no kit rule)")
        act_a = tech.rule("Act.a")
        for field in [width for width, _ in WIDTH_FINGERS] + ["inverter_ratio"]:
            value = getattr(s, field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                self.refuse(field, "Act.a", f"no width: a device is at least {rule_text('Act.a')} wide")
            if value <= 0:
                what = "the inverter's PMOS would have no width" if field == "inverter_ratio" else "no width"
                self.refuse(field, "Act.a", f"{what}: a device is at least {rule_text('Act.a')} wide")

        for field, count_field in WIDTH_FINGERS:
            total = getattr(s, field)
            count = getattr(s, count_field) if count_field else 1
            if not on_grid(total):
                self.refuse(field, "grid", f"off {rule_text('grid')}")
            if not on_grid(total / count):
                self.refuse(field, "grid", f"its {count} fingers of {total / count:g} um are off "
                                           f"{rule_text('grid')}")
            if total / count < act_a - 1e-9:
                self.refuse(field, "Act.a", f"its {'fingers are' if count > 1 else 'device is'} "
                                            f"{total / count:g} um wide, under {rule_text('Act.a')}")
        invp = s.inverter_pmos_width / s.inverter_pmos_fingers
        if invp < act_a - 1e-9:
            self.refuse("inverter_ratio", "Act.a",
                        f"the inverter's PMOS fingers ({s.inverter_nmos_width:g} x {s.inverter_ratio:g} / "
                        f"{s.inverter_pmos_fingers}, snapped) are {invp:g} um, under {rule_text('Act.a')}")
        # the NMOS row is as tall as its widest finger
        nmos = self.nmos_fingers()
        row_field = max(nmos, key=nmos.get)
        row = nmos[row_field]
        low, high = self.nmos_row_limits()
        if row > high:
            self.refuse(row_field, "NW.d", f"its {row / 1000:g} um fingers set the NMOS row, whose top "
                                           f"then reaches {rule_text('NW.d')} of the NWell (largest "
                                           f"finger {high / 1000:g} um)")
        if row < low:
            self.refuse(row_field, "M1.b", f"its {row / 1000:g} um fingers set the NMOS row, which then "
                                           f"holds no two Metal1 lines along its contacts "
                                           f"{rule_text('M1.b')} apart (a finger of "
                                           f"{low / 1000:g} um must set it)")
        for field in self.FULL_ROW:
            if nmos[field] < row:
                self.refuse(field, "Cnt.c", f"its {nmos[field] / 1000:g} um fingers are narrower than the "
                                            f"NMOS row ({row / 1000:g} um, set by {row_field}): the "
                                            "network's N-high contacts beside them would leave their "
                                            f"Activ ({rule_text('Cnt.c')} inside)")

    def band_levels(self) -> None:
        """T2 just over the N-high lines, G3 M1.b over T2 and over the pins, the PMOS row
        Cnt.e over G3's contacts and Gat.d over the bridges: the tallest PMOS finger must
        leave it room (a SizingError names it otherwise)."""
        lv, s = self.lv, self.cell.sizes
        cnt, m1_b = r("Cnt.a"), r("M1.b")
        self.t2 = lv.n_high + cnt + m1_b
        self.g3 = max(self.t2 + cnt + m1_b, self.pin_top() + m1_b)
        # the inverter's gate contact sits on T2 over its NMOS: Cnt.e above that Activ, and
        # its Cnt.d pad Gat.d above it
        clear = {"Cnt.e": r("Cnt.e"), "Gat.d": r("Cnt.d") + r("Gat.d")}
        rule = max(clear, key=clear.get)
        most = self.t2 - clear[rule] - lv.n_bottom
        if um(s.inverter_nmos_width) > most:
            self.refuse("inverter_nmos_width", rule,
                        f"its top reaches within {rule_text(rule)} of the inverter's gate contact on T2, "
                        f"{self.t2 / 1000:g} um (with an NMOS row of {(lv.n_top - lv.n_bottom) / 1000:g} um "
                        f"the inverter's NMOS is at most {most / 1000:g} um)")
        floors = {"Cnt.e": self.g3 + cnt + r("Cnt.e"), "Gat.d": self.poly_top() + r("Gat.d"),
                  "NW.c": um(frame.NWELL_BOTTOM) + r("NW.c")}
        binding = max(floors, key=floors.get)
        need = floors[binding]
        self.p_bottom, self.p_low, self.p_high = lv.p_levels(self.p_height)
        pmos = self.pmos_fingers()
        tallest = max(pmos, key=pmos.get)
        if self.p_bottom < need:
            where = {"Cnt.e": "over the contacts on G3", "Gat.d": "over the poly bridges",
                     "NW.c": "inside the NWell"}[binding]
            self.refuse(tallest, binding,
                        f"its {pmos[tallest] / 1000:g} um PMOS fingers set the PMOS row, which then reaches "
                        f"below {need / 1000:g} um, {rule_text(binding)} {where} (with an NMOS row of "
                        f"{(lv.n_top - lv.n_bottom) / 1000:g} um the largest PMOS finger is "
                        f"{(lv.p_top - need) / 1000:g} um)")
        if s.precharge_fingers == 2 and self.SECOND_PRECHARGE_OVER_BRIDGE:
            most = lv.p_top - r("Gat.c") - r("Gat.b") - self.poly_top()
            if um(self.w_pre) > most:
                self.refuse("precharge_width", "Gat.b",
                            f"its fingers of {self.w_pre:g} um reach, with their Gat.c end caps, within "
                            f"{rule_text('Gat.b')} of the network's poly bridge under the second one "
                            f"(with an NMOS row of {(lv.n_top - lv.n_bottom) / 1000:g} um each finger "
                            f"is at most {most / 1000:g} um)")
        # a second precharge finger's DYN joins the first at the fingers' lowest contact,
        # M1.b under the VDD region's (on P-high, its end cap below)
        self.pre_link = lv.p_top - um(self.w_pre) + r("Cnt.c")
        if s.precharge_fingers == 2 and self.pre_link + cnt + m1_b > self.p_high - r("M1.c1"):
            least = lv.p_top - self.p_high + r("M1.c1") + m1_b + cnt + r("Cnt.c")
            self.refuse("precharge_width", "M1.b",
                        f"its fingers of {self.w_pre:g} um leave no {rule_text('M1.b')} between the DYN "
                        f"link along their bottom contacts and the VDD contact between them (each "
                        f"finger at least {least / 1000:g} um)")

    # ------------------------------------------------------------------ steps
    def draw(self, layout: db.Layout) -> db.Cell:
        """The cell, drawn into layout; on any error it is deleted again, so nothing half
        drawn is left (the sizes were checked before: see check_sizes)."""
        self.canvas = Canvas(layout.create_cell(self.cell.name))
        try:
            self.place_head()
            self.place_network()
            if self.pmos.right + margin() > self.width:
                raise LayoutRuleError(f"{self.cell.name}: the PMOS row reaches the right margin "
                                      f"(half {rule_text('Act.b')}) of the NMOS row's outline")
            self.route_network()
            self.route_dynamic_node()
            self.route_output()
            self.route_clock()
            self.rails()
            finish(self.canvas, self.width, self.pins)
        except BaseException:
            layout.delete_cell(self.canvas.cell.cell_index())
            raise
        return self.canvas.cell

    def pin_top(self) -> int:
        """The top of the highest pin pad G3 runs over."""
        raise NotImplementedError

    def poly_top(self) -> int:
        """The top of the highest poly bridge under the PMOS row."""
        raise NotImplementedError

    def place_head(self) -> None:
        """The inverter's NMOS at the left edge, the PMOS row over it; the clock's contact
        on G3 M1.b (with its end cap) right of the precharge and keeper drain's strap."""
        lv, s, L = self.lv, self.cell.sizes, tech.rule("Gat.a")
        x0, cell = margin(), self.canvas.cell
        # the inverter's fingers share their drains and sources: Y [inv] VDD [inv] Y ... VDD,
        # starting with Y over the NMOS's Y when the count is odd
        fingers = s.inverter_pmos_fingers
        ph = Levels.span(self.p_high)
        nets = ["VDD", "Y"] if fingers % 2 == 0 else ["Y", "VDD"]

        def pmos_segments(first: float | None, before_keeper: float | None = None,
                          between: float | None = None) -> list:
            segments: list = [Region(nets[0], contact_span=ph if nets[0] == "VDD" else None, length=first)]
            for finger in range(fingers):
                net = nets[(finger + 1) % 2]
                segments += [Gate("DYN", self.w_invp, L),
                             Region(net, contact_span=ph if net == "VDD" else None,
                                    length=before_keeper if finger == fingers - 1 else None)]
            segments += [Gate("Y", s.keeper_width, L), Region("DYN"), Gate("CLK", self.w_pre, L),
                         Region("VDD", contact_span=ph, length=between)]
            if s.precharge_fingers == 2:
                segments += [Gate("CLK", self.w_pre, L),
                             Region("DYN", contact_span=Levels.span(self.pre_link))]
            return segments

        def nmos_segments(first: float | None) -> list:
            return [Region("Y", length=first), Gate("DYN", s.inverter_nmos_width, L),
                    Region("VSS", contact_span=Levels.span(lv.n_low))]

        # the first PMOS finger straight over the NMOS: both left regions as long as the
        # longer needs (a finger narrower than a contact's Activ needs a Gat.d neck there)
        probe_layout = db.Layout()
        scratch = probe_layout.create_cell("probe")
        first = max(
            draw_strip(scratch, x0, lv.n_bottom, "bottom", "n", nmos_segments(None), metal=False).gate_x[0],
            draw_strip(scratch, x0, lv.p_top, "top", "p", pmos_segments(None), metal=False).gate_x[0])
        self.inv_n = draw_strip(cell, x0, lv.n_bottom, "bottom", "n", nmos_segments((first - x0) / 1000),
                                metal=False)
        self.keeper_gate, self.precharge_gate = fingers, fingers + 1
        self.drain_region = fingers + 1
        cnt, pad_top = r("Cnt.a"), self.g3 + r("Cnt.a") + r("Cnt.d")       # of the pads on G3
        # the keeper's contact pad on G3 keeps Gat.b from the last inverter finger, whose poly
        # rises past G3 from T2: the region between them grows if need be
        lengths = {"first": (first - x0) / 1000}
        probe = draw_strip(scratch, x0, lv.p_top, "top", "p", pmos_segments(**lengths), metal=False)
        pad_left = self.keeper_contact_at(probe.gate_x[self.keeper_gate],
                                          probe.contact_x[self.drain_region]) - r("Cnt.d")
        last = probe.gate_x[self.keeper_gate - 1] + self.L
        apart = r("Gat.b")
        if pad_left - last < apart:
            region = probe.region_x[self.keeper_gate]
            lengths["before_keeper"] = (region[1] - region[0] + apart - (pad_left - last)) / 1000
            probe = draw_strip(scratch, x0, lv.p_top, "top", "p", pmos_segments(**lengths), metal=False)
        if s.precharge_fingers == 2:
            # and the clock's contact pad keeps Gat.b from the second precharge finger's
            pad_right = self.clock_contact_at(probe.contact_x[self.drain_region]) + cnt + r("Cnt.d")
            apart = self.end_cap_apart(lv.p_top - um(self.w_pre) - r("Gat.c") - pad_top)
            second = probe.gate_x[self.precharge_gate + 1]
            if second - pad_right < apart:
                region = probe.region_x[self.precharge_gate + 1]
                lengths["between"] = (region[1] - region[0] + apart - (second - pad_right)) / 1000
        segments = pmos_segments(**lengths)
        self.pmos = draw_strip(cell, x0, lv.p_top, "top", "p", segments, metal=False)
        self.p_nets = [segment.net for segment in segments[0::2]]
        self.clock_contact = self.clock_contact_at(self.pmos.contact_x[self.drain_region])
        self.network_x = self.inv_n.right + r("Act.b")

    @staticmethod
    def end_cap_apart(rise: int) -> int:
        """How far (dbu, on the grid) a gate's poly must stay beside a contact pad whose top
        its end cap clears by `rise` (negative: reaches below it), for Gat.b at the corner."""
        gat_b = r("Gat.b")
        return 0 if rise >= gat_b else grid_up(math.sqrt(gat_b ** 2 - max(rise, 0) ** 2))

    @staticmethod
    def keeper_contact_at(keeper_x: int, drain_x: int) -> int:
        """The keeper's contact on G3: flush with its gate's right edge, or short enough that
        its M1.c1 end cap keeps M1.b from the precharge and keeper drain's strap at drain_x."""
        return min(keeper_x + um(tech.rule("Gat.a")) - r("Cnt.d") - r("Cnt.a"),
                   drain_x - r("M1.b") - r("M1.c1") - r("Cnt.a"))

    @staticmethod
    def clock_contact_at(drain_x: int) -> int:
        """The clock's contact on G3: M1.b (with its end cap) right of the precharge and
        keeper drain's strap at drain_x."""
        return drain_x + r("Cnt.a") + r("M1.b") + r("M1.c1")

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
        # each finger's poly up to its own channel (narrower than the row, it ends higher)
        bottoms = p.gate_y[:self.keeper_gate]
        c.poly(first, self.inv_n.gate_y[0][1], first + L, bottoms[0][0])
        c.poly(first, t2, second + L, t2 + L)
        for finger, channel in zip(fingers[1:], bottoms[1:]):
            c.poly(finger, t2, finger + L, channel[0])
        # the contact's pad flush with the last finger's right edge, or Gat.d short of the network
        inv_cont = second + L - r("Cnt.d") - cnt
        if t2 - r("Cnt.d") < lv.n_top + r("Gat.d"):
            inv_cont = min(inv_cont, self.stack.region_x[0][0] - r("Gat.d") - r("Cnt.d") - cnt)
        if inv_cont + cnt + r("Cnt.d") <= second:
            raise LayoutRuleError(f"{self.cell.name}: the inverter's gate contact, kept {rule_text('Gat.d')} "
                                  "from the network's Activ, cannot reach its last PMOS finger")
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
        keep_cont = self.keeper_contact_at(keeper, p.contact_x[self.drain_region])
        if keep_cont + cnt + r("Cnt.d") <= keeper:
            raise LayoutRuleError(f"{self.cell.name}: the keeper's gate contact, kept {rule_text('M1.b')} "
                                  "from the precharge and keeper drain's strap, cannot reach its gate")
        pad = c.poly_contact(keep_cont, g3)
        c.poly(keeper, pad.bottom, keeper + L, p.gate_y[self.keeper_gate][0])
        n_drain = self.inv_n.contact_x[0]
        top = g3 + cnt
        if self.p_nets[0] == "Y":                   # the PMOS's Y over the NMOS's
            top = p.contact_y[0][-1] + cnt + end
            if p.contact_x[0] != n_drain:
                # a Gat.d neck on one side only sets the two contacts apart: a column of
                # its own from the pin pad up, beside the NMOS's (no notch between them)
                c.m1(p.contact_x[0], lv.g1, p.contact_x[0] + cnt, top)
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
            raise LayoutRuleError(f"{self.cell.name}: no room for the foot's poly strap {rule_text('Gat.d')} "
                                  "over the tie")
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
            c.poly(gate, self.channel_top(gate), gate + L, pad.top)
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
        c.poly(self.clock_right, self.channel_top(self.clock_right), self.clock_right + L, right_pad.top)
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

    def channel_top(self, gate_x: int) -> int:
        """The top of the network's channel whose gate starts at gate_x: a finger narrower
        than the row ends below it, and its poly rises from there."""
        return self.stack.gate_y[self.stack.gate_x.index(gate_x)][1]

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
            c.poly(gate_x, self.channel_top(gate_x), gate_x + L, pad.top)
        width = cnt + 2 * end
        if width < r("V1.a") + 2 * r("V1.c"):
            raise LayoutRuleError("a pin pad of Cnt.a + 2 M1.c1 holds no Via1 (V1.a + 2 V1.c)")
        bottom = self.standing_pin_top() - self.pad_length if up else lv.g1 + cnt - self.pad_length
        shape = c.m1(cont_x - end, bottom, cont_x - end + width, bottom + self.pad_length)
        return shape, db.Box(cont_x, lv.g1, cont_x + cnt, lv.g1 + cnt)
