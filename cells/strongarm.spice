.subckt strongarm inp inn refp refn clk outp outn vdd vss

* PREAMPLIFIER
* Input pair and crossed threshold pair share one source node, so the trip
* point sits where each input gate matches its threshold gate, whatever the
* tail current. The input devices are kept to 52 um2 each so the floating
* replica plates see about 0.14 pF differential.
xina qa inp ptail vss sky130_fd_pr__nfet_01v8 w=4 l=13 ad=1.16 as=1.16 pd=8.58 ps=8.58  ;* long L for overdrive at 0.2 V imbalance
xinb qb inn ptail vss sky130_fd_pr__nfet_01v8 w=4 l=13 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtha qa refn ptail vss sky130_fd_pr__nfet_01v8 w=4 l=13 ad=1.16 as=1.16 pd=8.58 ps=8.58  ;* identical to the input pair for equal gm
xthb qb refp ptail vss sky130_fd_pr__nfet_01v8 w=4 l=13 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail ptail pbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ;* ten times the diode, near triode at 0.1 V
xpdiode pbias pbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias vdd ncas vss sky130_fd_pr__res_high_po_0p35 l=800  ;* about 0.75 uA at 1.8 V
xrcas ncas pbias vss sky130_fd_pr__res_high_po_0p35 l=800  ;* puts ncas about 0.6 V above the diode
xrloada vdd pa vss sky130_fd_pr__res_high_po_0p35 l=170  ;* 170k, 0.7 V drop, settled well inside the 250 ns before clk
xrloadb vdd pb vss sky130_fd_pr__res_high_po_0p35 l=170

* CASCODES
* The latch pulls pa and pb down by about 0.4 V when clk rises. The cascodes
* keep that step off the input drains, so it reaches the floating plates only
* through the cascode and source capacitances.
xcasa pa ncas qa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasb pb ncas qb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH INPUT PAIR
* pb drives the dp side, so outp rises when inp wins.
xlia dp pb tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ;* 16 um2, its offset divided by the preamplifier gain of about 2.5
xlib dn pa tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH
xlnp lp ln dp vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnn ln lp dn vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
xrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH BUFFERS
* Inverters give lp and ln the same load whatever the stored bit. The NAND
* latch loaded them by the state of its other input, which showed up as a
* memory of the previous decision of several mV.
xbpp setp lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpn setp lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbnp setn ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbnn setn ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
* NOR pair set by whichever latch node falls, holding while clk is low.
xsp1 sp setn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 outp outn sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 outp setn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsp3 sn setp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp4 outn outp sn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn3 outn setp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsn4 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* WIRE ESTIMATES
cw_pa pa vss 5f
cw_pb pb vss 5f
cw_qa qa vss 2f
cw_qb qb vss 2f
cw_ncas ncas vss 2f
cw_ptail ptail vss 3f
cw_pbias pbias vss 2f
cw_tail tail vss 3f
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_lp lp vss 2f
cw_ln ln vss 2f
cw_setp setp vss 1f
cw_setn setn vss 1f
cw_sp sp vss 1f
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_sn sn vss 1f
cw_clk clk vss 5f
.ends
