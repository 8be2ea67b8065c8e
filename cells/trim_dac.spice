.subckt trim_dac b0 b1 b2 b3 b4 vbp vs_rep vtune vdd vss

* CURRENT SOURCES
* Every branch is repeated from one unit (W=2.2 L=4.5, 0.55 uA from vbp at tt), so the steps keep
* their ratios at every corner. Narrow single devices do not scale with W (W=0.45 L=1 gives 1.16 uA),
* so binary-weighted widths would not be monotonic.
* 4.95 uA offset and a 0.55 uA step span ff -20 C cap low (code 0) to ss 85 C cap high (code 31).
XMs0 d0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs1_1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs1_2 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs2_1 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs2_2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs2_3 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs2_4 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs3_1 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs3_2 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs3_3 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs3_4 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs3_5 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs3_6 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs3_7 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs3_8 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_1 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_2 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_3 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_4 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_5 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_6 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_7 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_8 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_9 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_10 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_11 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_12 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_13 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_14 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_15 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMs4_16 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMsoff_1 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 9 units, 4.95 uA
XMsoff_2 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMsoff_3 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMsoff_4 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMsoff_5 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMsoff_6 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMsoff_7 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMsoff_8 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMsoff_9 doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

* BIT SWITCHES
* the offset branch has a switch held on, so every branch drops the same voltage
XMw0 vtune b0_b d0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw1 vtune b1_b d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw2 vtune b2_b d2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw3 vtune b3_b d3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw4 vtune b4_b d4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwoff vtune vss doff vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT INVERTERS
XMi0p b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi0n b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi1p b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi1n b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2p b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi2n b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi3p b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi3n b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi4p b4_b b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi4n b4_b b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TUNING DIODE
* same L as the degeneration device, source on the cells' source replica, so vtune - vs tracks Vgs(I_DAC)
XMdio vtune vtune vs_rep vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE ESTIMATES
cw_vtune vtune vss 20f
cw_d4 d4 vss 5f
cw_d3 d3 vss 3f
cw_doff doff vss 3f
.ends trim_dac
