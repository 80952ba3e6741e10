"""The footed domino AND2 with a 4:1 (P:N) output inverter and a PMOS keeper.

    Y = CLK & A & B; Y = 0 while CLK = 0 (precharge).

Floor plan, left to right (one column per gate; P above, N below):
    PMOS:  Y | inverter (DYN) | VDD | keeper (Y) | DYN | precharge (CLK) | VDD
    NMOS:  Y | inverter (DYN) | VSS ............ | foot (CLK) | N2 | B | N1 | A | DYN
The inverter and the CLK gates cross the band between the rows; the keeper is a
PMOS-only column over the NMOS source, A and B are NMOS-only columns with no PMOS above.
Metal1: Y runs in the band's upper track to the keeper gate; DYN runs in the band's lower
track to the inverter gate and over the precharge to the stack's top drain at the right.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from elkeep import tech
from elkeep.cells import frame
from elkeep.cells.description import Domino, DominoSizes, KitGate, SpeedTargets, StaticReference
from elkeep.pcells import devices
from elkeep.pcells.geometry import Region, box, draw_strip, gate_contact, grid
from elkeep.tech import rule_dbu, um


@dataclass
class Dand2:
    """Device sizes (um). keeper_width is the narrowest that meets the noise rule on the
    extracted netlist (reports/keeper.md); the hand schematic carries the same values."""
    name: str
    stack_width: float
    precharge_width: float
    inverter_nmos_width: float
    inverter_ratio: float
    keeper_width: float
    input_pitch: float = 0.54      # gate pitch of the evaluation stack: room for pin pads
    sites: int = 7

    def draw(self, layout: db.Layout) -> db.Cell:
        """Draw the cell into layout; self.anchors then names key shapes (dbu boxes),
        which the damage tests use to break a copy in a known place."""
        cell = layout.create_cell(self.name)
        self.anchors: dict[str, db.Box] = {}
        L = tech.rule("Gat.a")
        cnt, m1_space, m1_end = rule_dbu("Cnt.a"), rule_dbu("M1.b"), rule_dbu("M1.c1")
        cnt_poly_to_active = rule_dbu("Cnt.e")
        width = self.sites * um(tech.SITE_WIDTH)
        pin_width = rule_dbu("V1.a") + 2 * rule_dbu("V1.c")   # a Via1 lands inside a pin pad
        pin_height = 500

        inv_n, inv_p = devices.skewed_inverter(self.inverter_nmos_width, self.inverter_ratio)
        inv_n = devices.rename(inv_n, A="DYN")
        inv_p = devices.rename(inv_p, A="DYN")
        pmos_segments = devices.join(inv_p, devices.reverse(devices.keeper(self.keeper_width)),
                                     devices.reverse(devices.precharge(self.precharge_width)))
        y_n, y_p = frame.nmos_bottom(), frame.pmos_top()

        # PMOS first: its minimum lengths fix the shared columns (inverter, CLK)
        probe_layout = db.Layout()
        probe_geo = draw_strip(probe_layout.create_cell("probe"), 0, y_p, "top", "p", pmos_segments)
        x_inv, x_keep, x_clk = probe_geo.gate_x
        pitch = um(self.input_pitch)
        stack = devices.mos_stack(3, self.stack_width, nets=["VSS", "N2", "N1", "DYN"],
                                  gates=["CLK", "B", "A"], inner_length=self.input_pitch - L)
        # the VSS contacts stay low: the DYN wire to the inverter gate crosses above them
        y_lo = y_n + um(self.stack_width) + cnt_poly_to_active
        stack[0] = Region("VSS", length=(x_clk - x_inv - um(L)) / 1000,
                          contact_span=(y_n / 1000, (y_lo - m1_space - m1_end) / 1000))
        nmos_segments = devices.join(inv_n, stack)
        nmos_span = probe_geo.gate_x[2] + 2 * pitch + um(L) + (
            rule_dbu("Cnt.f") + cnt + rule_dbu("Cnt.c"))
        x0 = grid((width - nmos_span) // 2)
        p = draw_strip(cell, x0, y_p, "top", "p", pmos_segments)
        n = draw_strip(cell, x0, y_n, "bottom", "n", nmos_segments)
        x_inv, x_keep, x_clk = p.gate_x
        _, x_clk_n, x_b, x_a = n.gate_x
        assert (x_inv, x_clk) == (n.gate_x[0], x_clk_n), "shared columns must line up"
        l_dbu = um(L)

        # --- Y: left strap joins the inverter drains; upper band track to the keeper gate
        y_strap = p.contact_x[0]
        box(cell, "Metal1", y_strap, n.contact_y[0][0] - m1_end, y_strap + cnt, p.contact_y[0][-1] + cnt + m1_end)
        inv_p_bottom = p.region_y[0][0]
        y_hi = inv_p_bottom - cnt_poly_to_active - cnt            # Cnt.e below the inverter PMOS
        dyn_strap = p.contact_x[2]
        keep_cont = dyn_strap - m1_space - cnt                   # M1.b left of the DYN strap
        pad = gate_contact(cell, keep_cont, y_hi)
        box(cell, "GatPoly", x_keep, pad.top, x_keep + l_dbu, p.gate_y[1][0])
        box(cell, "Metal1", y_strap, y_hi, keep_cont + cnt, y_hi + cnt)
        box(cell, "Metal1", keep_cont, y_hi - m1_end, keep_cont + cnt, y_hi + cnt + m1_end)

        # --- DYN: inverter gate contact on the lower band track, M1.b right of the Y strap
        assert y_lo == n.region_y[1][1] + cnt_poly_to_active      # Cnt.e above the NMOS source
        inv_cont = y_strap + cnt + m1_space
        gate_contact(cell, inv_cont, y_lo)
        box(cell, "GatPoly", x_inv, n.gate_y[0][1], x_inv + l_dbu, p.gate_y[0][0])
        box(cell, "Metal1", inv_cont, y_lo, dyn_strap + cnt, y_lo + cnt)
        box(cell, "Metal1", inv_cont, y_lo - m1_end, inv_cont + cnt, y_lo + cnt + m1_end)
        box(cell, "Metal1", dyn_strap, y_lo - m1_end, dyn_strap + cnt, p.contact_y[2][-1] + cnt + m1_end)
        # over the precharge to the stack's top drain, M1.b under the precharge VDD contact
        vdd_end = p.contact_y[3][0] - m1_end
        dyn_top = vdd_end - m1_space
        dyn_bottom = dyn_top - cnt
        stack_drain = n.contact_x[4]
        box(cell, "Metal1", dyn_strap, dyn_bottom, stack_drain + cnt, dyn_top)
        self.anchors["dyn_wire"] = db.Box(dyn_strap, dyn_bottom, stack_drain + cnt, dyn_top)
        self.anchors["keeper_channel"] = db.Box(x_keep, p.gate_y[1][0], x_keep + l_dbu, p.gate_y[1][1])
        box(cell, "Metal1", stack_drain, n.contact_y[4][0] - m1_end, stack_drain + cnt, dyn_top)

        # --- CLK: shared column; contact pad right of the DYN strap
        box(cell, "GatPoly", x_clk, n.gate_y[1][1], x_clk + l_dbu, p.gate_y[2][0])
        pins: dict[str, tuple[db.Box, db.Box]] = {}
        pin_top = dyn_bottom - m1_space
        high = pin_top - pin_height
        clk_left = dyn_strap + cnt + m1_space
        pins["CLK"] = self._input_pad(cell, clk_left, high, pin_width, pin_height, x_clk, l_dbu,
                                      cont_y=high + (pin_height - cnt) // 2)
        # --- B: low pad (its poly pad sits below CLK's and A's), centred on its gate
        b_left = grid(x_b + l_dbu // 2 - pin_width // 2)
        pins["B"] = self._input_pad(cell, b_left, y_lo - m1_end, pin_width, pin_height, x_b, l_dbu,
                                    cont_y=y_lo)
        # --- A: high pad, M1.b left of the stack's drain strap
        a_left = stack_drain - m1_space - pin_width
        pins["A"] = self._input_pad(cell, a_left, high, pin_width, pin_height, x_a, l_dbu,
                                    cont_y=high + (pin_height - cnt) // 2)

        # --- rails: VDD straps up, VSS strap down
        rail = um(tech.RAIL_WIDTH) // 2
        height = um(tech.CELL_HEIGHT)
        for x_cont, bottoms in ((p.contact_x[1], p.contact_y[1]), (p.contact_x[3], p.contact_y[3])):
            box(cell, "Metal1", x_cont, bottoms[0] - m1_end, x_cont + cnt, height - rail)
        box(cell, "Metal1", n.contact_x[1], rail, n.contact_x[1] + cnt, n.contact_y[1][-1] + cnt + m1_end)

        frame.draw_frame(cell, width)
        frame.rails_and_labels(cell, width)
        for name, (shape, contact) in pins.items():
            frame.label(cell, name, shape)
            self.anchors[f"pin_{name}"] = shape
            self.anchors[f"contact_{name}"] = contact
        y_pin = db.Box(y_strap, y_hi + cnt + m1_space, y_strap + cnt, p.contact_y[0][-1] + cnt + m1_end)
        frame.label(cell, "Y", y_pin)
        return cell

    @staticmethod
    def _input_pad(cell: db.Cell, left: int, bottom: int, pin_width: int, pin_height: int,
                   gate_x: int, gate_length: int, cont_y: int) -> tuple[db.Box, db.Box]:
        """A Metal1 pin pad with a gate contact, joined to the gate column by GatPoly.
        Returns the pad and its (only) contact."""
        cnt = rule_dbu("Cnt.a")
        cont_x = grid(left + (pin_width - cnt) // 2)
        pad = gate_contact(cell, cont_x, cont_y)
        shape = db.Box(left, bottom, left + pin_width, bottom + pin_height)
        box(cell, "Metal1", shape.left, shape.bottom, shape.right, shape.top)
        # the gate column runs up from the NMOS end cap to the pad
        box(cell, "GatPoly", gate_x, frame.nmos_bottom(), gate_x + gate_length, pad.top)
        return shape, db.Box(cont_x, cont_y, cont_x + cnt, cont_y + cnt)


def draw(cell: Domino, layout: db.Layout) -> tuple[db.Cell, dict[str, db.Box]]:
    sizes = cell.sizes
    drawer = Dand2(cell.name, sizes.input_width, sizes.precharge_width, sizes.inverter_nmos_width,
                   sizes.inverter_ratio, sizes.keeper_width)
    return drawer.draw(layout), drawer.anchors


AND2 = StaticReference("sg13g2_and2_1", (KitGate("sg13g2_and2_1", {"A": "A", "B": "B", "X": "Y"}),),
                       inputs=("A", "B"), output="Y", timed="A", non_controlling=1)

CELLS = (
    Domino(
        name="ek_dand2_r4_1", data_pins=("A", "B"), function="A&B", topmost=("A",),
        sizes=DominoSizes(input_width=0.70, input_fingers=1, foot_width=0.70, foot_fingers=1,
                          precharge_width=0.50, keeper_width=0.15, inverter_nmos_width=0.30,
                          inverter_ratio=4.0),
        plan="PMOS: Y | inv | VDD | keeper | DYN | precharge | VDD; NMOS: Y | inv | VSS | foot | B | A | DYN",
        draw=draw, reference=AND2,
        targets=SpeedTargets(evaluation=(0.90, 0.80, 0.75), data=0.90), max_area=21.8,
        footprint="ek_dand2", evaluation_state=(1, 1),
        notes="A is the topmost input (at the dynamic node), B the middle, CLK the foot."),
)
