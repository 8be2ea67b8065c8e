.subckt trim_dac b0 b1 b2 b3 b4 vbp vs_rep vtune vdd vss

* LOCAL BIAS
* The units hold some 50 pF of gate, which would slow the chip's vbp and carry the branch switching
* into every cell's cascode bias, so vbd is a local copy of vbp at four times its current.
XMbsrc bn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 40 uA
XMbdio bn bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbsink vbd bn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMbd vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ the density of the vbp diode, so vbd sits on vbp

* CURRENT UNITS
* Every branch repeats one unit, 0.11 uA from vbd. At W = 1.5 or more the narrow-width excess moves it by
* under 1% over corners, where W = 1 moves it by 5%, so the offset and the segments keep their ratio.
* b4 and b3 pick the segment, and b2..b0 add 4, 2 and 1 of its steps. The steps grow as 4, 6, 9 and 16
* units, so each is 2.0 to 3.4% of Gm. Segments below the chosen one run in full, their bit branches
* plus a completing branch of one step.
* A branch of N units is one instance with m = N, so each copy keeps the unit's geometry. The copies
* share one mismatch draw, and mult = N scales it to the spread of the mean of N separate units.

* offset, 53 units
XMuoff off vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=53 m=53

* segment 0, steps of 4 units
XMus0b0 s0b0 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4
XMus0b1 s0b1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=8 m=8
XMus0b2 s0b2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=16 m=16

* segment 0 completion
XMus0x s0x vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4

* segment 1, steps of 6 units
XMus1b0 s1b0 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=6 m=6
XMus1b1 s1b1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=12 m=12
XMus1b2 s1b2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=24 m=24

* segment 1 completion
XMus1x s1x vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=6 m=6

* segment 2, steps of 9 units
XMus2b0 s2b0 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=9 m=9
XMus2b1 s2b1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=18 m=18
XMus2b2 s2b2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=36 m=36

* segment 2 completion
XMus2x s2x vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=9 m=9

* segment 3, steps of 16 units
XMus3b0 s3b0 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=16 m=16
XMus3b1 s3b1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=32 m=32
XMus3b2 s3b2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=64 m=64

* BRANCH SWITCHES
* An unused branch is steered into the dump diode rather than left open. An open unit falls into
* triode, and the charge its channel takes back when it reconnects kicked the bias by 60 mV.
* The offset switch is held on, so every branch drops the same voltage.
XMwoff vtune vss off vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws0b0 vtune s0b0_off s0b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds0b0 dump s0b0_on s0b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws0b1 vtune s0b1_off s0b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds0b1 dump s0b1_on s0b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws0b2 vtune s0b2_off s0b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds0b2 dump s0b2_on s0b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws0x vtune eq0 s0x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds0x dump gt0 s0x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws1b0 vtune s1b0_off s1b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds1b0 dump s1b0_on s1b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws1b1 vtune s1b1_off s1b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds1b1 dump s1b1_on s1b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws1b2 vtune s1b2_off s1b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds1b2 dump s1b2_on s1b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws1x vtune b4_b s1x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds1x dump b4 s1x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws2b0 vtune s2b0_off s2b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds2b0 dump s2b0_on s2b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws2b1 vtune s2b1_off s2b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds2b1 dump s2b1_on s2b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws2b2 vtune s2b2_off s2b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds2b2 dump s2b2_on s2b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws2x vtune gt2_b s2x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds2x dump gt2 s2x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws3b0 vtune s3b0_off s3b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds3b0 dump s3b0_on s3b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws3b1 vtune s3b1_off s3b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds3b1 dump s3b1_on s3b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMws3b2 vtune s3b2_off s3b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMds3b2 dump s3b2_on s3b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEGMENT DECODE
* eqK is high in segment K, gtK above it
XMi3p b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi3n b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi4p b4_b b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi4n b4_b b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeq0pa eq0_m b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMeq0pb eq0 b4 eq0_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMeq0na eq0 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeq0nb eq0 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgt0p gt0 eq0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgt0n gt0 eq0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeq1pa eq1_m b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMeq1pb eq1 b4 eq1_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMeq1na eq1 b3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeq1nb eq1 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeq2pa eq2_m b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMeq2pb eq2 b4_b eq2_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMeq2na eq2 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeq2nb eq2 b4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgt2npa gt2_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgt2npb gt2_b b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgt2nna gt2_b b3 gt2n_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgt2nnb gt2n_m b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgt2p gt2 gt2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgt2n gt2 gt2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BRANCH GATES
* A bit branch of segment K is on when its bit is set inside segment K, and whole above it.
* Its _off net drives the vtune switch and the inverse _on net the dump switch.
XMa00pa a00_m eq0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa00pb a00_m b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa00pc s0b0_off gt0 a00_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa00na s0b0_off eq0 a00_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa00nb a00_s b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa00nc s0b0_off gt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo00p s0b0_on s0b0_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo00n s0b0_on s0b0_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa01pa a01_m eq0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa01pb a01_m b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa01pc s0b1_off gt0 a01_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa01na s0b1_off eq0 a01_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa01nb a01_s b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa01nc s0b1_off gt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo01p s0b1_on s0b1_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo01n s0b1_on s0b1_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa02pa a02_m eq0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa02pb a02_m b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa02pc s0b2_off gt0 a02_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa02na s0b2_off eq0 a02_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa02nb a02_s b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa02nc s0b2_off gt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo02p s0b2_on s0b2_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo02n s0b2_on s0b2_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa10pa a10_m eq1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa10pb a10_m b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa10pc s1b0_off b4 a10_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa10na s1b0_off eq1 a10_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa10nb a10_s b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa10nc s1b0_off b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo10p s1b0_on s1b0_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo10n s1b0_on s1b0_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa11pa a11_m eq1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa11pb a11_m b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa11pc s1b1_off b4 a11_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa11na s1b1_off eq1 a11_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa11nb a11_s b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa11nc s1b1_off b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo11p s1b1_on s1b1_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo11n s1b1_on s1b1_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa12pa a12_m eq1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa12pb a12_m b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa12pc s1b2_off b4 a12_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa12na s1b2_off eq1 a12_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa12nb a12_s b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa12nc s1b2_off b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo12p s1b2_on s1b2_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo12n s1b2_on s1b2_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa20pa a20_m eq2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa20pb a20_m b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa20pc s2b0_off gt2 a20_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa20na s2b0_off eq2 a20_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa20nb a20_s b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa20nc s2b0_off gt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo20p s2b0_on s2b0_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo20n s2b0_on s2b0_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa21pa a21_m eq2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa21pb a21_m b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa21pc s2b1_off gt2 a21_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa21na s2b1_off eq2 a21_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa21nb a21_s b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa21nc s2b1_off gt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo21p s2b1_on s2b1_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo21n s2b1_on s2b1_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa22pa a22_m eq2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa22pb a22_m b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa22pc s2b2_off gt2 a22_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa22na s2b2_off eq2 a22_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa22nb a22_s b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa22nc s2b2_off gt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo22p s2b2_on s2b2_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo22n s2b2_on s2b2_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa30pa s3b0_off gt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa30pb s3b0_off b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa30na s3b0_off gt2 a30_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa30nb a30_m b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo30p s3b0_on s3b0_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo30n s3b0_on s3b0_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa31pa s3b1_off gt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa31pb s3b1_off b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa31na s3b1_off gt2 a31_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa31nb a31_m b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo31p s3b1_on s3b1_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo31n s3b1_on s3b1_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa32pa s3b2_off gt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa32pb s3b2_off b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMa32na s3b2_off gt2 a32_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa32nb a32_m b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo32p s3b2_on s3b2_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo32n s3b2_on s3b2_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TUNING DIODE
* same L as the degeneration device, source on the cells' source replica, so vtune - vs tracks Vgs(I_DAC)
XMdio vtune vtune vs_rep vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DUMP DIODE
* a copy of the tuning diode, so a steered branch keeps its drain near vtune
XMdump dump dump vs_rep vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE ESTIMATES
cw_vbd vbd vss 20f
cw_bn bn vss 2f
cw_vtune vtune vss 20f
cw_dump dump vss 20f
cw_off off vss 7f
cw_s0b0 s0b0 vss 1f
cw_s0b1 s0b1 vss 1f
cw_s0b2 s0b2 vss 1f
cw_s0x s0x vss 1f
cw_s1b0 s1b0 vss 1f
cw_s1b1 s1b1 vss 1f
cw_s1b2 s1b2 vss 2f
cw_s1x s1x vss 1f
cw_s2b0 s2b0 vss 1f
cw_s2b1 s2b1 vss 1f
cw_s2b2 s2b2 vss 3f
cw_s2x s2x vss 1f
cw_s3b0 s3b0 vss 1f
cw_s3b1 s3b1 vss 2f
cw_s3b2 s3b2 vss 4f
cw_b3_b b3_b vss 1f
cw_b4_b b4_b vss 1f
cw_eq0 eq0 vss 1f
cw_gt0 gt0 vss 1f
cw_eq1 eq1 vss 1f
cw_eq2 eq2 vss 1f
cw_gt2_b gt2_b vss 1f
cw_gt2 gt2 vss 1f
.ends trim_dac
