* ek_dfrbp_1: rising-edge D flop with active-low asynchronous reset, Q and Q_N.
* Hand-written schematic (not extracted from layout); the LVS reference of the cell.
* Local clock: cn = !CLK, cp = CLK. Master: Db = !(D & RESET_B) through a transmission
* gate open while CLK = 0 onto m, held while CLK = 1 by a clocked inverter of mb = !m
* (its NMOS leg cut and m pulled high by RESET_B = 0). Slave: mb through a transmission
* gate open while CLK = 1 onto s, held while CLK = 0 by a clocked inverter of
* sn = !(s & RESET_B). Q_N = !s, Q = !Q_N = s; RESET_B = 0 gives s = 0, Q = 0.
.SUBCKT ek_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* local clock inverters
MPcn cn CLK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNcn cn CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPcp cp cn VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNcp cp cn VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* master input Db = !(D & RESET_B)
MPdr Db RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPd Db D VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNdr a1 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNd Db D a1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* master transmission gate, open while CLK = 0
MPtm m cp Db VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNtm m cn Db VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* master keeper (clocked inverter of mb, on while CLK = 1) and the reset pull-up
MPk1 m cn k1 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPk2 k1 mb VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPr1 m RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNk1 m cp k2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNk2 k2 mb k3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNr1 k3 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* master output mb = !m
MPmb mb m VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNmb mb m VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* slave transmission gate, open while CLK = 1
MPts s cn mb VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNts s cp mb VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* slave keeper (clocked inverter of sn, on while CLK = 0)
MPk4 s cp k4 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPk5 k4 sn VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNk4 s cn k5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNk5 k5 sn VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* sn = !(s & RESET_B)
MPsr sn RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MPss sn s VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MNsr a2 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MNss sn s a2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* outputs: Q_N = !s, Q = !Q_N
MPqn Q_N s VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNqn Q_N s VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPq Q Q_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNq Q Q_N VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
