* flat netlist of two drawn cells on a shared node, for the cell carver
.subckt core_demo inp inn outp outn vtune vdd vss
X0 xa_d inp xa_s vss sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=0.5
X1 xa_s vtune vss vss sky130_fd_pr__nfet_01v8 ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=4
X2 outp vdd xa_d vss sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=0.5
X3 xb_d inn xb_s vss sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=0.5
X4 outn vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=0.5
X5 xa_s vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 xa_d xa_s 1.5f
Cw1 xa_d xb_d 2f
Cw2 inp inn 3f
.ends core_demo
