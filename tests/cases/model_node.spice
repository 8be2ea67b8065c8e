* node pair with MIM units, wiring and one instance, for the capacitance reader
.subckt wire_pair a b
C1 a b 5f
C2 a mid 8f
.ends wire_pair

.subckt node_demo p n bank_p bank_n vcm vdd vss
* two antiparallel pairs, one of them written with m=2
X1 p n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X2 p n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X3 n p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2
X4 p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X5 p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X6 n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X7 n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* a shorted dummy and a cell's own capacitor
X8 p p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X9 p vcm sky130_fd_pr__cap_mim_m3_1 w=20
+ l=20
Cw1 p n 10f
Cw2 p vdd 0.02p
Cw3 n vdd 20e-15
Xwires p n wire_pair
* the low-range bank behind a switch
X10 bank_p bank_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cw4 p bank_n 4f
XM1 p lo bank_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends node_demo
