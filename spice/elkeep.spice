* Elkeep cells for netgen (LibreLane's LVS), written from schematics/<cell>.cdl
* by elkeep.views.schematic_spice: CDL M lines as X calls of the kit's MOS subcircuits. Do not edit.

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
XMPpre DYN CLK VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XMPkeep DYN Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* evaluation stack, left half: A (top) over B over the CLK foot
XMNa0 DYN A N1A VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNb0 N1A B N2A VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot0 N2A CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot1 N2A CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
* right half
XMNa1 DYN A N1B VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNb1 N1B B N2B VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot2 N2B CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot3 N2B CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
* high-skew output inverter, P:N = 4:1
XMPinv0 Y DYN VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
XMPinv1 Y DYN VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
XMNinv Y DYN VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
.ENDS

* ek_dor8_r4_1: footed domino OR8, Y = CLK & (A|B|C|D|E|F|G|H), with a 4:1 (P:N) output inverter.
* Hand-written schematic (not extracted from layout); the LVS reference of the cell.
* Dynamic node DYN precharges high while CLK = 0; every input is topmost (at DYN), over the
* common node X and one CLK foot. Each input is two fingers of 0.95 um, the foot eight, the
* inverter's PMOS two, the precharge two: one device line per finger, as the layout draws them.
* The keeper is the narrowest that meets the noise rule on the extracted netlist
* (reports/keeper.md); its width here must equal the drawn one.
.SUBCKT ek_dor8_r4_1 A B C D E F G H CLK Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I CLK:I Y:O VDD:B VSS:B
* precharge and keeper
XMPpre0 DYN CLK VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMPpre1 DYN CLK VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMPkeep DYN Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* evaluation network: eight inputs from DYN to X
XMNa0 DYN A X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNa1 DYN A X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNb0 DYN B X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNb1 DYN B X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNc0 DYN C X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNc1 DYN C X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNd0 DYN D X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNd1 DYN D X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNe0 DYN E X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNe1 DYN E X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNf0 DYN F X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNf1 DYN F X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNg0 DYN G X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNg1 DYN G X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNh0 DYN H X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNh1 DYN H X VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
* the CLK foot
XMNfoot0 X CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot1 X CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot2 X CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot3 X CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot4 X CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot5 X CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot6 X CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XMNfoot7 X CLK VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
* high-skew output inverter, P:N = 4:1
XMPinv0 Y DYN VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
XMPinv1 Y DYN VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
XMNinv Y DYN VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
.ENDS
