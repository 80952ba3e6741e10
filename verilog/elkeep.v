// Elkeep cell models, written by elkeep.views.verilog. Do not edit.
// Behaviour from each cell's description (elkeep.cells); specify delays (ns) are
// the Liberty tables of elkeep_typ_1p20V_25C.lib (library elkeep_typ_1p20V_25C)
// read at input slew 0.0966 ns and output load 0.0234 pF.
// Simulate with Icarus `iverilog -gspecify` to apply them.
/// sta-blackbox (LibreLane: OpenSTA times these cells from their Liberty)
`timescale 1ns/1ps
`celldefine
// ek_dand2_r4_1: footed domino, Y = CLK & (A & B); Y = 0 while CLK = 0 (precharge).
// While CLK = 1 the inputs may rise but not fall (domino); topmost input(s): A.
// A is the topmost input (at the dynamic node), B the middle, CLK the foot.
module ek_dand2_r4_1 (A, B, CLK, Y);
  output Y;
  input A, B, CLK;

  assign Y = CLK & (A & B);

  specify
    specparam t_CLK_Y_rise = 0.1226;
    specparam t_CLK_Y_fall = 0.3608;
    specparam t_A_Y_rise = 0.1200;
    specparam t_B_Y_rise = 0.1251;
    (posedge CLK => (Y +: 1'b1)) = t_CLK_Y_rise;
    (negedge CLK => (Y +: 1'b0)) = t_CLK_Y_fall;
    (posedge A => (Y +: 1'b1)) = t_A_Y_rise;
    (posedge B => (Y +: 1'b1)) = t_B_Y_rise;
  endspecify
endmodule
`endcelldefine

`celldefine
// ek_dfrbp_1: D flop, IQ <= D on the rising edge of CLK; asynchronous clear (IQ = 0) while !RESET_B.
// Q = IQ, Q_N = !IQ. No delays: the flop's Liberty comes in a later issue (no specify block yet).
// Transmission-gate master and slave, clocked keepers; RESET_B clears both through the master's pull-up and the slave's NAND.
module ek_dfrbp_1 (CLK, D, RESET_B, Q, Q_N);
  output Q, Q_N;
  input CLK, D, RESET_B;
  reg IQ;

  always @(posedge CLK or negedge RESET_B)
    if (~RESET_B)
      IQ <= 1'b0;
    else
      IQ <= D;

  assign Q = IQ;
  assign Q_N = ~IQ;
endmodule
`endcelldefine

`celldefine
// ek_dor8_r4_1: footed domino, Y = CLK & (A | B | C | D | E | F | G | H); Y = 0 while CLK = 0 (precharge).
// While CLK = 1 the inputs may rise but not fall (domino); topmost input(s): A, B, C, D, E, F, G, H.
// All eight inputs sit at the dynamic node over one CLK foot.
module ek_dor8_r4_1 (A, B, C, D, E, F, G, H, CLK, Y);
  output Y;
  input A, B, C, D, E, F, G, H, CLK;

  assign Y = CLK & (A | B | C | D | E | F | G | H);

  specify
    specparam t_CLK_Y_rise = 0.1282;
    specparam t_CLK_Y_fall = 0.3242;
    specparam t_A_Y_rise = 0.1309;
    specparam t_B_Y_rise = 0.1307;
    specparam t_C_Y_rise = 0.1307;
    specparam t_D_Y_rise = 0.1307;
    specparam t_E_Y_rise = 0.1307;
    specparam t_F_Y_rise = 0.1307;
    specparam t_G_Y_rise = 0.1307;
    specparam t_H_Y_rise = 0.1307;
    (posedge CLK => (Y +: 1'b1)) = t_CLK_Y_rise;
    (negedge CLK => (Y +: 1'b0)) = t_CLK_Y_fall;
    (posedge A => (Y +: 1'b1)) = t_A_Y_rise;
    (posedge B => (Y +: 1'b1)) = t_B_Y_rise;
    (posedge C => (Y +: 1'b1)) = t_C_Y_rise;
    (posedge D => (Y +: 1'b1)) = t_D_Y_rise;
    (posedge E => (Y +: 1'b1)) = t_E_Y_rise;
    (posedge F => (Y +: 1'b1)) = t_F_Y_rise;
    (posedge G => (Y +: 1'b1)) = t_G_Y_rise;
    (posedge H => (Y +: 1'b1)) = t_H_Y_rise;
  endspecify
endmodule
`endcelldefine
