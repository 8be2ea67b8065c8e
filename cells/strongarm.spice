.subckt strongarm inp inn refp refn clk outp outn vbn vbp vdd vss

* PREAMPLIFIER
* Each plate is compared with its own tap (inp with refp, inn with refn) by a
* pair with its own tail, so both pairs sit at zero differential at the trip
* and the plates' common mode cancels between them. Drains cross-couple so
* that qa carries inp and refn, as before.
* The random offset (16 samples at tt, bench strongarm) was 1.22 mV (sigma)
* with lvt pairs, 0.69 um resistors and 0.1 V of degeneration, and is 0.64 mV
* with the sizes below; see the run log, section Comparator offset.
xpa1 qa inp sa1 vss sky130_fd_pr__nfet_01v8 w=48 l=5 ad=13.92 as=13.92 pd=96.58 ps=96.58  ;* standard Vt, whose mismatch is 0.6 times lvt's at the same 240 um2 of gate
xpa2 qb refp sa2 vss sky130_fd_pr__nfet_01v8 w=48 l=5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpb1 qb inn sb1 vss sky130_fd_pr__nfet_01v8 w=48 l=5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpb2 qa refn sb2 vss sky130_fd_pr__nfet_01v8 w=48 l=5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xra1 sa1 ta vss sky130_fd_pr__res_high_po_1p41 l=102.3  ;* about 25k, 0.05 V across at balance: half the resistor term, more gain, and the tail keeps its headroom under the standard-Vt sources; less bootstrap raises the plates' load from 223 to 270 fF at tt, which C_rep's units take up
xra2 sa2 ta vss sky130_fd_pr__res_high_po_1p41 l=102.3
xrb1 sb1 tb vss sky130_fd_pr__res_high_po_1p41 l=102.3
xrb2 sb2 tb vss sky130_fd_pr__res_high_po_1p41 l=102.3
xta ta vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ;* about 2.3 uA from vbn, long for output resistance
xtb tb vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrloada vdd pa vss sky130_fd_pr__res_high_po_1p41 l=1022.7  ;* 0.6 V drop as before, 1.41 um wide: four times the area, so half the mismatch of the 0.69 um load; gain 3.1 to 4.3 over the pairs
xrloadb vdd pb vss sky130_fd_pr__res_high_po_1p41 l=1022.7

* CASCODE BIAS
xcsrc ncas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ;* 0.5 uA from vbp
xcd1 ncas ncas nmid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ;* long, so qa stays well above the pair's sources at ff and 85 C
xcd2 nmid nmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODES
* The latch pulls pa and pb down by about 0.4 V when clk rises. The cascodes
* keep that step off the input drains, so it reaches the floating plates only
* through the cascode and source capacitances.
xcasa pa ncas qa vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasb pb ncas qb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH INPUT PAIR
* pb drives the dp side, so outp rises when inp wins.
xlia dp pb tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ;* 16 um2, its offset divided by the preamplifier gain of 3.1 to 4.3; a larger pair loads pa and pb so that they do not settle between decisions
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
cw_nmid nmid vss 1f
cw_sa1 sa1 vss 2f
cw_sa2 sa2 vss 2f
cw_sb1 sb1 vss 2f
cw_sb2 sb2 vss 2f
cw_ta ta vss 3f
cw_tb tb vss 3f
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
