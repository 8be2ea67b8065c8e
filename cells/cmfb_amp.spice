.subckt cmfb_amp outp outn vref vcmfb vbn vdd vss tail=4

* SENSE PAIRS
* 200 um2 lvt devices hold the set point near 0.4 mV sigma, long so that their gm stays low for the loop
xm1 dx outp s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 vcmfb vref s1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 dx outn s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 vcmfb vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAILS
xm5 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l={tail} ad=0.232 as=0.232 pd=2.18 ps=2.18   $ 1 uA at l=4, so the larger sense pairs leave the loop gain where it was
xm6 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l={tail} ad=0.232 as=0.232 pd=2.18 ps=2.18

* MIRROR
xm7 dx dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 64 um2; larger puts the mirror pole inside the loop bandwidth
xm8 vcmfb dx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cmfb_amp
