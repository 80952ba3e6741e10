// Elkeep example: three domino gates between kit flops. Copy it and adapt.
//
// A domino gate precharges while clk = 0 (Y = 0) and evaluates while clk = 1; its data
// inputs may rise but must not fall during the evaluation. So the register that feeds
// the gates changes only in precharge, and the register that captures Y samples at the
// end of the evaluation: both fire on the falling edge of clk. The kit has rising-edge
// flops only, so they are clocked by clk_n, from one kit inverter (synthesis would give
// every flop an inverter of its own). Instantiate the domino cells: they are dont_use,
// synthesis never maps logic onto them. The registers are plain Verilog (kit flops).
module elkeep_example (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [7:0] d,
  output reg  [2:0] y
);
  wire       clk_n;
  reg  [7:0] r;      // inputs of the gates, launched on clk falling
  wire [2:0] y_d;    // outputs of the gates, captured on clk falling

  sg13g2_inv_1 clk_inv (.A(clk), .Y(clk_n));

  always @(posedge clk_n or negedge rst_n)
    if (!rst_n) begin
      r <= 8'b0;
      y <= 3'b0;
    end else begin
      r <= d;
      y <= y_d;
    end

  // y[0] = r[0] & r[1], y[1] = r[2] & r[3], y[2] = |r, each during the evaluation
  ek_dand2_r4_1 and_0 (.A(r[0]), .B(r[1]), .CLK(clk), .Y(y_d[0]));
  ek_dand2_r4_1 and_1 (.A(r[2]), .B(r[3]), .CLK(clk), .Y(y_d[1]));
  ek_dor8_r4_1  or_0  (.A(r[0]), .B(r[1]), .C(r[2]), .D(r[3]), .E(r[4]), .F(r[5]), .G(r[6]),
                       .H(r[7]), .CLK(clk), .Y(y_d[2]));
endmodule
