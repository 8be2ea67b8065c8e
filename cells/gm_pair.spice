.subckt gm_pair inp inn outp outn vtune vcmfb vbn vbp vdd vss

* INPUT PAIR
* wide lvt devices in weak inversion, so 2/gm1 stays near 13% of 1/Gm and the sources keep 0.22 V at ss
xm1 dn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm2 dp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* TAIL SINKS
xm3 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 25 uA from the 10 uA vbn diode
xm4 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DEGENERATION
* W/L near 1 gives 40 uS with the W=8 L=4 tuning diode at 10 uA
xm5 sp vtune sn vss sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38

* NMOS CASCODES
* The pair alone gives only about 1.7 MOhm differential, short of 200/Gm, so its drains are cascoded.
xm6 outn vcn dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7 outp vcn dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CASCODE BIAS
* xm9 copies the cascode at its current density and xm10 sets the pair drains near 0.67 V.
xm8 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 uA from vbp
xm9 vcn vcn vx vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm10 vx vx vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS LOADS
xm11 cp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ vdsat 0.3 V at ss 85 C
xm12 cn vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm13 outp vbp cp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ lvt under a pfet_01v8 vbp gives the wide swing
xm14 outn vbp cn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* COMMON-MODE FEEDFORWARD
* The output common mode reaches the load gates directly above about 1 MHz. This zero sets the
* phase margin of the common-mode loop, which the two slow poles at the outputs and at vcmfb leave near zero.
xc1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends gm_pair
