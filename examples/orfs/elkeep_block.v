// Routed test block: every Elkeep domino cell, 8 times between kit flops.
// Written by `python -m elkeep.flow.block verilog` from the cell descriptions; do not edit
// it here. It is also the example a user copies (examples/orfs): a copy is the user's to adapt.
//
// One register r[14:0] of kit flops; gate k of a cell with n data pins reads
// n consecutive bits from the cell's offset + k, around the register (a sliding
// window, as a rotator's taps), and each gate's Y is captured by a kit flop. The
// offsets keep every register bit's fanout within the kit's max_fanout.
// Domino timing: a gate precharges while clk = 0 and evaluates while clk = 1, so its
// inputs must be stable through the whole evaluate phase. The kit has rising-edge
// flops only, so every flop is clocked by clk_n (the falling edge of clk):
//   - r changes just after clk falls, i.e. during precharge (the hold checks at the
//     falling edge that launches it), and settles half a cycle before the next
//     rising edge (the setup checks at that edge);
//   - Y rises during evaluate and is captured at the end of evaluate (the next clk
//     fall) before precharge pulls it back to 0 (hold at the capture flop).
module elkeep_block (
  input  wire clk,
  input  wire rst_n,
  input  wire [14:0] d,
  output wire [7:0] y_ek_dand2_r4_1,
  output wire [7:0] y_ek_dor8_r4_1
);
  wire clk_n;
  wire [14:0] r;
  sg13g2_inv_1 clk_inv (.A(clk), .Y(clk_n));

  // the shared register, launched on clk falling
  sg13g2_dfrbpq_1 r_reg_0 (.CLK(clk_n), .RESET_B(rst_n), .D(d[0]), .Q(r[0]));
  sg13g2_dfrbpq_1 r_reg_1 (.CLK(clk_n), .RESET_B(rst_n), .D(d[1]), .Q(r[1]));
  sg13g2_dfrbpq_1 r_reg_2 (.CLK(clk_n), .RESET_B(rst_n), .D(d[2]), .Q(r[2]));
  sg13g2_dfrbpq_1 r_reg_3 (.CLK(clk_n), .RESET_B(rst_n), .D(d[3]), .Q(r[3]));
  sg13g2_dfrbpq_1 r_reg_4 (.CLK(clk_n), .RESET_B(rst_n), .D(d[4]), .Q(r[4]));
  sg13g2_dfrbpq_1 r_reg_5 (.CLK(clk_n), .RESET_B(rst_n), .D(d[5]), .Q(r[5]));
  sg13g2_dfrbpq_1 r_reg_6 (.CLK(clk_n), .RESET_B(rst_n), .D(d[6]), .Q(r[6]));
  sg13g2_dfrbpq_1 r_reg_7 (.CLK(clk_n), .RESET_B(rst_n), .D(d[7]), .Q(r[7]));
  sg13g2_dfrbpq_1 r_reg_8 (.CLK(clk_n), .RESET_B(rst_n), .D(d[8]), .Q(r[8]));
  sg13g2_dfrbpq_1 r_reg_9 (.CLK(clk_n), .RESET_B(rst_n), .D(d[9]), .Q(r[9]));
  sg13g2_dfrbpq_1 r_reg_10 (.CLK(clk_n), .RESET_B(rst_n), .D(d[10]), .Q(r[10]));
  sg13g2_dfrbpq_1 r_reg_11 (.CLK(clk_n), .RESET_B(rst_n), .D(d[11]), .Q(r[11]));
  sg13g2_dfrbpq_1 r_reg_12 (.CLK(clk_n), .RESET_B(rst_n), .D(d[12]), .Q(r[12]));
  sg13g2_dfrbpq_1 r_reg_13 (.CLK(clk_n), .RESET_B(rst_n), .D(d[13]), .Q(r[13]));
  sg13g2_dfrbpq_1 r_reg_14 (.CLK(clk_n), .RESET_B(rst_n), .D(d[14]), .Q(r[14]));

  // ek_dand2_r4_1: Y = CLK & (A & B), gate k over the 2 bits from 10 + k (mod 15)
  wire [7:0] y_d_ek_dand2_r4_1;
  ek_dand2_r4_1 g_ek_dand2_r4_1_0 (.A(r[10]), .B(r[11]), .CLK(clk), .Y(y_d_ek_dand2_r4_1[0]));
  sg13g2_dfrbpq_1 y_reg_ek_dand2_r4_1_0 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dand2_r4_1[0]), .Q(y_ek_dand2_r4_1[0]));
  ek_dand2_r4_1 g_ek_dand2_r4_1_1 (.A(r[11]), .B(r[12]), .CLK(clk), .Y(y_d_ek_dand2_r4_1[1]));
  sg13g2_dfrbpq_1 y_reg_ek_dand2_r4_1_1 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dand2_r4_1[1]), .Q(y_ek_dand2_r4_1[1]));
  ek_dand2_r4_1 g_ek_dand2_r4_1_2 (.A(r[12]), .B(r[13]), .CLK(clk), .Y(y_d_ek_dand2_r4_1[2]));
  sg13g2_dfrbpq_1 y_reg_ek_dand2_r4_1_2 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dand2_r4_1[2]), .Q(y_ek_dand2_r4_1[2]));
  ek_dand2_r4_1 g_ek_dand2_r4_1_3 (.A(r[13]), .B(r[14]), .CLK(clk), .Y(y_d_ek_dand2_r4_1[3]));
  sg13g2_dfrbpq_1 y_reg_ek_dand2_r4_1_3 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dand2_r4_1[3]), .Q(y_ek_dand2_r4_1[3]));
  ek_dand2_r4_1 g_ek_dand2_r4_1_4 (.A(r[14]), .B(r[0]), .CLK(clk), .Y(y_d_ek_dand2_r4_1[4]));
  sg13g2_dfrbpq_1 y_reg_ek_dand2_r4_1_4 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dand2_r4_1[4]), .Q(y_ek_dand2_r4_1[4]));
  ek_dand2_r4_1 g_ek_dand2_r4_1_5 (.A(r[0]), .B(r[1]), .CLK(clk), .Y(y_d_ek_dand2_r4_1[5]));
  sg13g2_dfrbpq_1 y_reg_ek_dand2_r4_1_5 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dand2_r4_1[5]), .Q(y_ek_dand2_r4_1[5]));
  ek_dand2_r4_1 g_ek_dand2_r4_1_6 (.A(r[1]), .B(r[2]), .CLK(clk), .Y(y_d_ek_dand2_r4_1[6]));
  sg13g2_dfrbpq_1 y_reg_ek_dand2_r4_1_6 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dand2_r4_1[6]), .Q(y_ek_dand2_r4_1[6]));
  ek_dand2_r4_1 g_ek_dand2_r4_1_7 (.A(r[2]), .B(r[3]), .CLK(clk), .Y(y_d_ek_dand2_r4_1[7]));
  sg13g2_dfrbpq_1 y_reg_ek_dand2_r4_1_7 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dand2_r4_1[7]), .Q(y_ek_dand2_r4_1[7]));

  // ek_dor8_r4_1: Y = CLK & (A | B | C | D | E | F | G | H), gate k over the 8 bits from 0 + k (mod 15)
  wire [7:0] y_d_ek_dor8_r4_1;
  ek_dor8_r4_1 g_ek_dor8_r4_1_0 (.A(r[0]), .B(r[1]), .C(r[2]), .D(r[3]), .E(r[4]), .F(r[5]), .G(r[6]), .H(r[7]), .CLK(clk), .Y(y_d_ek_dor8_r4_1[0]));
  sg13g2_dfrbpq_1 y_reg_ek_dor8_r4_1_0 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dor8_r4_1[0]), .Q(y_ek_dor8_r4_1[0]));
  ek_dor8_r4_1 g_ek_dor8_r4_1_1 (.A(r[1]), .B(r[2]), .C(r[3]), .D(r[4]), .E(r[5]), .F(r[6]), .G(r[7]), .H(r[8]), .CLK(clk), .Y(y_d_ek_dor8_r4_1[1]));
  sg13g2_dfrbpq_1 y_reg_ek_dor8_r4_1_1 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dor8_r4_1[1]), .Q(y_ek_dor8_r4_1[1]));
  ek_dor8_r4_1 g_ek_dor8_r4_1_2 (.A(r[2]), .B(r[3]), .C(r[4]), .D(r[5]), .E(r[6]), .F(r[7]), .G(r[8]), .H(r[9]), .CLK(clk), .Y(y_d_ek_dor8_r4_1[2]));
  sg13g2_dfrbpq_1 y_reg_ek_dor8_r4_1_2 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dor8_r4_1[2]), .Q(y_ek_dor8_r4_1[2]));
  ek_dor8_r4_1 g_ek_dor8_r4_1_3 (.A(r[3]), .B(r[4]), .C(r[5]), .D(r[6]), .E(r[7]), .F(r[8]), .G(r[9]), .H(r[10]), .CLK(clk), .Y(y_d_ek_dor8_r4_1[3]));
  sg13g2_dfrbpq_1 y_reg_ek_dor8_r4_1_3 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dor8_r4_1[3]), .Q(y_ek_dor8_r4_1[3]));
  ek_dor8_r4_1 g_ek_dor8_r4_1_4 (.A(r[4]), .B(r[5]), .C(r[6]), .D(r[7]), .E(r[8]), .F(r[9]), .G(r[10]), .H(r[11]), .CLK(clk), .Y(y_d_ek_dor8_r4_1[4]));
  sg13g2_dfrbpq_1 y_reg_ek_dor8_r4_1_4 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dor8_r4_1[4]), .Q(y_ek_dor8_r4_1[4]));
  ek_dor8_r4_1 g_ek_dor8_r4_1_5 (.A(r[5]), .B(r[6]), .C(r[7]), .D(r[8]), .E(r[9]), .F(r[10]), .G(r[11]), .H(r[12]), .CLK(clk), .Y(y_d_ek_dor8_r4_1[5]));
  sg13g2_dfrbpq_1 y_reg_ek_dor8_r4_1_5 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dor8_r4_1[5]), .Q(y_ek_dor8_r4_1[5]));
  ek_dor8_r4_1 g_ek_dor8_r4_1_6 (.A(r[6]), .B(r[7]), .C(r[8]), .D(r[9]), .E(r[10]), .F(r[11]), .G(r[12]), .H(r[13]), .CLK(clk), .Y(y_d_ek_dor8_r4_1[6]));
  sg13g2_dfrbpq_1 y_reg_ek_dor8_r4_1_6 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dor8_r4_1[6]), .Q(y_ek_dor8_r4_1[6]));
  ek_dor8_r4_1 g_ek_dor8_r4_1_7 (.A(r[7]), .B(r[8]), .C(r[9]), .D(r[10]), .E(r[11]), .F(r[12]), .G(r[13]), .H(r[14]), .CLK(clk), .Y(y_d_ek_dor8_r4_1[7]));
  sg13g2_dfrbpq_1 y_reg_ek_dor8_r4_1_7 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d_ek_dor8_r4_1[7]), .Q(y_ek_dor8_r4_1[7]));
endmodule
