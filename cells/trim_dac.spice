.subckt trim_dac b0 b1 b2 b3 b4 vbp vs_rep vtune vdd vss

* CURRENT SOURCES
* unit of the vbp diode (pfet_01v8 10/1 at 10 uA) is 1 uA per um of W at L=1.
* 5 uA offset and a 0.45 uA step span ff -20 C cap low (code 0) to ss 85 C cap high (code 31).
XMs0 d0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=1 ad=0.131 as=0.131 pd=1.48 ps=1.48
XMs1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMs2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMs3 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMs4 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMsoff doff vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
.ends trim_dac
