* ek_dand2_r4_1: footed domino AND2, Y = CLK & A & B, with a 4:1 (P:N) output inverter.
* Hand-written schematic (not extracted from layout); the LVS reference of the cell.
* Dynamic node DYN precharges high while CLK = 0; A is the topmost input (at DYN).
* The stack is two halves in parallel, each A over B over two CLK foot fingers (the
* layout folds it around DYN): A = B = 2 x 0.95 um, foot 4 x 0.95 um.
* The keeper is the narrowest that meets the noise rule on the extracted netlist
* (reports/keeper.md); its width here must equal the drawn one.
.SUBCKT ek_dand2_r4_1 A B CLK Y VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
* precharge and keeper
MPpre DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MPkeep DYN Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
* evaluation stack, left half: A (top) over B over the CLK foot
MNa0 DYN A N1A VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNb0 N1A B N2A VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot0 N2A CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot1 N2A CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
* right half
MNa1 DYN A N1B VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNb1 N1B B N2B VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot2 N2B CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot3 N2B CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
* high-skew output inverter, P:N = 4:1
MPinv0 Y DYN VDD VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MPinv1 Y DYN VDD VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MNinv Y DYN VSS VSS sg13_lv_nmos m=1 w=0.46u l=0.13u ng=1
.ENDS
