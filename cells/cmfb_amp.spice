.subckt cmfb_amp outp outn vref vcmfb vbn vdd vss

* SENSE PAIRS
* large lvt devices for a 0.5 mV set point, long so that their gm stays low for the loop
xm1 dx outp s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 vcmfb vref s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 dx outn s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vcmfb vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAILS
xm5 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ 2 uA
xm6 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* MIRROR
xm7 dx dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ vsg close to the load gates
xm8 vcmfb dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE ESTIMATES
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_dx dx vss 2f
cw_vcmfb vcmfb vss 4f
.ends cmfb_amp
