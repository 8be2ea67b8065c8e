.subckt cross_bias vbn vbp mode mode_b vbn_x vbp_x vdd vss

* TAIL BIAS
* Off pulls the cross cells' tail gates to VSS, so no cross cell conducts in mode 0.
XMnn vbn mode vbn_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnp vbn mode_b vbn_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnoff vbn_x mode_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS
* Off lifts vbp_x to VDD, which stops the PMOS cascodes and the cells' own cascode bias.
XMpn vbp mode vbp_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp vbp mode_b vbp_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpoff vbp_x mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cross_bias
