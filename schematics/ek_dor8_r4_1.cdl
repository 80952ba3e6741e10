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
MPpre0 DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MPpre1 DYN CLK VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MPkeep DYN Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
* evaluation network: eight inputs from DYN to X
MNa0 DYN A X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNa1 DYN A X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNb0 DYN B X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNb1 DYN B X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNc0 DYN C X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNc1 DYN C X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNd0 DYN D X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNd1 DYN D X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNe0 DYN E X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNe1 DYN E X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNf0 DYN F X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNf1 DYN F X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNg0 DYN G X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNg1 DYN G X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNh0 DYN H X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNh1 DYN H X VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
* the CLK foot
MNfoot0 X CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot1 X CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot2 X CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot3 X CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot4 X CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot5 X CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot6 X CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
MNfoot7 X CLK VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
* high-skew output inverter, P:N = 4:1
MPinv0 Y DYN VDD VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MPinv1 Y DYN VDD VDD sg13_lv_pmos m=1 w=0.92u l=0.13u ng=1
MNinv Y DYN VSS VSS sg13_lv_nmos m=1 w=0.46u l=0.13u ng=1
.ENDS
