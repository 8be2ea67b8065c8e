.subckt bias iref vref vbn vbp vs_rep vthp vinp vinn vthn vdd vss

* REFERENCE INPUT
* the pin diode is kept apart from vbn so that pin noise and kickback reach the cells through one mirror
XMin iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS BIAS
XMpsink vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpdio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS BIAS
XMnsrc vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMndio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCE-VOLTAGE REPLICA
* Flipped follower. XMrep keeps the cells' tail current at about their drain-source voltage for
* every code, while XMshunt takes the returned I_DAC at low impedance. The DAC steers its unused
* branches into vs_rep too, so that current is about 20 uA at every code.
XMrepsrc rep_d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58   $ 26 uA, what the cells' W=10 L=2 tails give from vbn
XMrep rep_d vref vs_rep vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMshunt vs_rep shunt_g vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The loop bench injects across this gate resistor. About 1 kOhm against the shunt's 0.2 pF gate
* puts its pole near 1 GHz, far above the loop's crossover.
XRshunt rep_d shunt_g vss sky130_fd_pr__res_high_po_0p69 l=2
* Without it the loop crossed at 260 MHz with 17 degrees. About 1 pF makes rep_d the dominant pole.
XCrep rep_d vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* REFERENCE STRING
* The midpoint sits on the VREF pin, so the input taps keep VREF's own common mode. A loop that
* held the midpoint on VREF gave the replica input its offset (1 mV sigma, 0.4% of Gm a mV).
* The difference of source and sink flows into the pin and moves only the threshold taps' common mode.
XMstrsrc vthp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR2 vthp t2 vss sky130_fd_pr__res_high_po_2p85 l=20.7
* The input taps sit halfway along the two resistors beside VREF, because the replica integrates
* over four periods. Each half is two string units in parallel, so the ratio stays 6 whatever the
* end resistance. Six units rather than eight call for a third more C_rep at the same trip, so its
* wiring and comparator load take a share of it closer to that of the cells and wires in a node.
XR3 t2 t5 vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR4a1 t5 vinp vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR4a2 t5 vinp vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR4b1 vinp vref vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR4b2 vinp vref vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR5a1 vref vinn vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR5a2 vref vinn vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR5b1 vinn t6 vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR5b2 vinn t6 vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR6 t6 t3 vss sky130_fd_pr__res_high_po_2p85 l=20.7
XR7 t3 vthn vss sky130_fd_pr__res_high_po_2p85 l=20.7
XMstrsink vthn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE ESTIMATES
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_vs_rep vs_rep vss 10f
cw_rep_d rep_d vss 2f
cw_shunt_g shunt_g vss 1f
.ends bias
