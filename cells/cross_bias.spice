.subckt cross_bias vbp mode mode_b vbp_x vdd vss

* CASCODE BIAS OF THE CROSS CELLS
* Off lifts vbp_x to VDD, which stops their PMOS cascodes and their own cascode bias, so no cross cell
* conducts in mode 0. Their tails stay on vbn and hold the pair's sources at VSS, which keeps the gates'
* load on the other ladder's nodes the same however long the cells have been off.
XMpn vbp mode vbp_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp vbp mode_b vbp_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpoff vbp_x mode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cross_bias
