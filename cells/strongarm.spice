.subckt strongarm inp inn refp refn clk outp outn vdd vss

* PREAMPLIFIER
* Always on, so the input gates never see a channel form or vanish. A clocked
* input pair of this area kicks the floating 5 pF pair and the 10k taps by
* hundreds of mV in common mode and tens of mV differentially.
* Each input device is three 4/20 devices in series (240 um2) for offset,
* and the threshold pair shares the tail, drains and loads.
xina1 pa inp ina_mid vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xina2 ina_mid inp ina_low vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xina3 ina_low inp ptail vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb1 pb inn inb_mid vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb2 inb_mid inn inb_low vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb3 inb_low inn ptail vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtha1 pa refn tha_mid vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtha2 tha_mid refn tha_low vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtha3 tha_low refn ptail vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthb1 pb refp thb_mid vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthb2 thb_mid refp thb_low vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthb3 thb_low refp ptail vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail ptail pbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ;* twice the diode, about 2.2 uA
xpdiode pbias pbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias vdd pbias vss sky130_fd_pr__res_high_po_0p35 l=1000  ;* about 1.1 uA at 1.8 V
xrloada vdd pa vss sky130_fd_pr__res_high_po_0p35 l=700  ;* 0.75 V drop, gain 2.4 at the trip point
xrloadb vdd pb vss sky130_fd_pr__res_high_po_0p35 l=700

* LATCH INPUT PAIR
* pb drives the dp side, so outp rises when inp wins.
xlia dp pb tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ;* 40 um2, its offset divided by the preamplifier gain
xlib dn pa tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TAIL
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LATCH
xlnp lp ln dp vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ;* refers to the input at about 0.18 mV/mV
xlnn ln lp dn vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* RESET
xrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* NAND pair set by whichever latch node falls, holding while both are high.
xsp1 outp lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 outp lp sp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 sp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 outn ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 outn ln sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 sn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
cw_pa pa vss 5f
cw_pb pb vss 5f
cw_ptail ptail vss 3f
cw_pbias pbias vss 2f
cw_tail tail vss 3f
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_lp lp vss 2f
cw_ln ln vss 2f
cw_sp sp vss 1f
cw_sn sn vss 1f
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_clk clk vss 5f
.ends
