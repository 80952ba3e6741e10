* ek_dand2_r4_1: footed domino AND2, Y = CLK & A & B, with a 4:1 (P:N) output inverter.
* Hand-written schematic (not extracted from layout); the LVS reference of the cell.
* Dynamic node DYN precharges high while CLK = 0; A is the topmost input (at DYN).
* The keeper is the narrowest that meets the noise rule on the extracted netlist
* (reports/keeper.md); its width here must equal the drawn one.
.SUBCKT ek_dand2_r4_1 A B CLK Y VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
* precharge and keeper
MPpre DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPkeep DYN Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
* evaluation stack: A (top) over B over the CLK foot
MNa DYN A N1 VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MNb N1 B N2 VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MNfoot N2 CLK VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
* high-skew output inverter, P:N = 4:1
MPinv Y DYN VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MNinv Y DYN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
