// Routed test block for ek_dand2_r4: eight slices of
//   kit flop (a) + kit flop (b) -> ek_dand2_r4 -> kit flop (y).
// Domino timing: the gate precharges while clk = 0 and evaluates while clk = 1, so its
// inputs must be stable through the whole evaluate phase. The kit has rising-edge flops
// only, so every flop is clocked by clk_n (the falling edge of clk):
//   - a/b change just after clk falls, i.e. during precharge (meets non_seq_hold_falling),
//     and settle half a cycle before the next rising edge (non_seq_setup_rising);
//   - y rises during evaluate and is captured at the end of evaluate (the next edge,
//     clk falling) before precharge pulls it back to 0 (hold at the capture flop).
module elkeep_block (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [7:0] a,
  input  wire [7:0] b,
  output wire [7:0] y
);
  wire       clk_n;
  wire [7:0] a_q, b_q, y_d;

  sg13g2_inv_1 clk_inv (.A(clk), .Y(clk_n));

  // slice 0
  sg13g2_dfrbpq_1 a_reg_0 (.CLK(clk_n), .RESET_B(rst_n), .D(a[0]), .Q(a_q[0]));
  sg13g2_dfrbpq_1 b_reg_0 (.CLK(clk_n), .RESET_B(rst_n), .D(b[0]), .Q(b_q[0]));
  ek_dand2_r4     dand_0  (.CLK(clk),   .A(a_q[0]), .B(b_q[0]), .Y(y_d[0]));
  sg13g2_dfrbpq_1 y_reg_0 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d[0]), .Q(y[0]));

  // slice 1
  sg13g2_dfrbpq_1 a_reg_1 (.CLK(clk_n), .RESET_B(rst_n), .D(a[1]), .Q(a_q[1]));
  sg13g2_dfrbpq_1 b_reg_1 (.CLK(clk_n), .RESET_B(rst_n), .D(b[1]), .Q(b_q[1]));
  ek_dand2_r4     dand_1  (.CLK(clk),   .A(a_q[1]), .B(b_q[1]), .Y(y_d[1]));
  sg13g2_dfrbpq_1 y_reg_1 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d[1]), .Q(y[1]));

  // slice 2
  sg13g2_dfrbpq_1 a_reg_2 (.CLK(clk_n), .RESET_B(rst_n), .D(a[2]), .Q(a_q[2]));
  sg13g2_dfrbpq_1 b_reg_2 (.CLK(clk_n), .RESET_B(rst_n), .D(b[2]), .Q(b_q[2]));
  ek_dand2_r4     dand_2  (.CLK(clk),   .A(a_q[2]), .B(b_q[2]), .Y(y_d[2]));
  sg13g2_dfrbpq_1 y_reg_2 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d[2]), .Q(y[2]));

  // slice 3
  sg13g2_dfrbpq_1 a_reg_3 (.CLK(clk_n), .RESET_B(rst_n), .D(a[3]), .Q(a_q[3]));
  sg13g2_dfrbpq_1 b_reg_3 (.CLK(clk_n), .RESET_B(rst_n), .D(b[3]), .Q(b_q[3]));
  ek_dand2_r4     dand_3  (.CLK(clk),   .A(a_q[3]), .B(b_q[3]), .Y(y_d[3]));
  sg13g2_dfrbpq_1 y_reg_3 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d[3]), .Q(y[3]));

  // slice 4
  sg13g2_dfrbpq_1 a_reg_4 (.CLK(clk_n), .RESET_B(rst_n), .D(a[4]), .Q(a_q[4]));
  sg13g2_dfrbpq_1 b_reg_4 (.CLK(clk_n), .RESET_B(rst_n), .D(b[4]), .Q(b_q[4]));
  ek_dand2_r4     dand_4  (.CLK(clk),   .A(a_q[4]), .B(b_q[4]), .Y(y_d[4]));
  sg13g2_dfrbpq_1 y_reg_4 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d[4]), .Q(y[4]));

  // slice 5
  sg13g2_dfrbpq_1 a_reg_5 (.CLK(clk_n), .RESET_B(rst_n), .D(a[5]), .Q(a_q[5]));
  sg13g2_dfrbpq_1 b_reg_5 (.CLK(clk_n), .RESET_B(rst_n), .D(b[5]), .Q(b_q[5]));
  ek_dand2_r4     dand_5  (.CLK(clk),   .A(a_q[5]), .B(b_q[5]), .Y(y_d[5]));
  sg13g2_dfrbpq_1 y_reg_5 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d[5]), .Q(y[5]));

  // slice 6
  sg13g2_dfrbpq_1 a_reg_6 (.CLK(clk_n), .RESET_B(rst_n), .D(a[6]), .Q(a_q[6]));
  sg13g2_dfrbpq_1 b_reg_6 (.CLK(clk_n), .RESET_B(rst_n), .D(b[6]), .Q(b_q[6]));
  ek_dand2_r4     dand_6  (.CLK(clk),   .A(a_q[6]), .B(b_q[6]), .Y(y_d[6]));
  sg13g2_dfrbpq_1 y_reg_6 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d[6]), .Q(y[6]));

  // slice 7
  sg13g2_dfrbpq_1 a_reg_7 (.CLK(clk_n), .RESET_B(rst_n), .D(a[7]), .Q(a_q[7]));
  sg13g2_dfrbpq_1 b_reg_7 (.CLK(clk_n), .RESET_B(rst_n), .D(b[7]), .Q(b_q[7]));
  ek_dand2_r4     dand_7  (.CLK(clk),   .A(a_q[7]), .B(b_q[7]), .Y(y_d[7]));
  sg13g2_dfrbpq_1 y_reg_7 (.CLK(clk_n), .RESET_B(rst_n), .D(y_d[7]), .Q(y[7]));
endmodule
