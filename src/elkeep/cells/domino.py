"""What every footed domino gate's layout shares: the drawing canvas, the heights of the
rows, contacts and routing levels (all from the kit's rules by name), pin pads and the
closing steps (frame, rails, labels).

A gate's class (dand2.py, dor8.py) reads as its named steps: place devices, route the
evaluation network, route the dynamic node, route the output, route the clock, pins,
frame. Coordinates are integers in database units (1 nm).

Heights of a gate, bottom to top (every one derived from a rule):
    VSS rail and p+ tie             frame
    NMOS row                        bottom at frame.nmos_bottom(), as tall as the widest finger
      N-low contacts                Cnt.c above the row's bottom: sources to VSS, lines
      N-high contacts               M1.b under the gate pads' Metal1: lines along the row
    gate pads of the NMOS (G1)      Cont on GatPoly Cnt.e above the NMOS Activ
    routing levels in the band      M1.b apart (the gate decides what runs where)
    gate pads of the PMOS (G3)      Cnt.e under the PMOS Activ
    PMOS row                        top at frame.pmos_top()
    VDD rail and n+ tie             frame
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from elkeep import tech
from elkeep.cells import frame
from elkeep.pcells.geometry import LayoutRuleError, grid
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
    """The narrowest multiple of CoreSite that holds `cells_right` dbu, Act.b / 2 spare
    at the right edge (the left margin is the caller's)."""
    site = um(tech.SITE_WIDTH)
    need = cells_right + (r("Act.b") + 1) // 2
    return -(-need // site) * site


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
