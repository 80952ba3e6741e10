// Elkeep cell models, written by elkeep.views.verilog. Do not edit.
// Specify delays (ns) are the Liberty tables of elkeep_typ_1p20V_25C.lib (library elkeep_typ_1p20V_25C)
// read at input slew 0.0966 ns and output load 0.0234 pF.
// Simulate with Icarus `iverilog -gspecify` to apply them.
`timescale 1ns/1ps
`celldefine
// footed domino AND2: Y = CLK & A & B; Y = 0 while CLK = 0 (precharge).
// While CLK = 1 the inputs may rise but not fall (domino); A is the topmost input.
module ek_dand2_r4 (A, B, CLK, Y);
  output Y;
  input A, B, CLK;

  and g_eval (Y, CLK, A, B);

  specify
    specparam t_CLK_Y_rise = 0.2272;
    specparam t_CLK_Y_fall = 0.2866;
    specparam t_A_Y_rise = 0.2178;
    specparam t_B_Y_rise = 0.2235;
    (posedge CLK => (Y +: 1'b1)) = t_CLK_Y_rise;
    (negedge CLK => (Y +: 1'b0)) = t_CLK_Y_fall;
    (posedge A => (Y +: 1'b1)) = t_A_Y_rise;
    (posedge B => (Y +: 1'b1)) = t_B_Y_rise;
  endspecify
endmodule
`endcelldefine
