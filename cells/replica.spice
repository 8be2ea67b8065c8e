.subckt replica vinp vinn vthp vthn pre intg chop vtune vref vbn vbp outp outn vdd vss

* REPLICA TRANSCONDUCTOR
* the unit pair with a common-mode loop of its own
Xgm rin_p rin_n rout_p rout_n vtune vcm_rep vbn vbp vdd vss gm_pair
* One pair alone would give this loop twice a filter node's bandwidth, past the mirror pole,
* so its amplifier runs at a quarter of the tail current.
Xcm rout_p rout_n vref vcm_rep vbn vdd vss cmfb_amp tail=16

* REPLICA CAPACITOR
Xcrep outp outn crep_array

* PHASE DECODE
* phi_a: integrate, straight; phi_b: integrate, chopped; short: replica idle.
* Each phase waits for the other two to be off (delayed copies), so the
* capacitor is never shorted through the replica outputs at the chop.
* The gates drive the wide switches hard to keep that gap short at ss, 1.62 V, -20 C: in the gap the
* cell's current charges its own output, which the chop then flips, so each gap loses a slice of ramp.
XMci_p chop_b chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMci_n chop_b chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMra_p1 raw_a_b intg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMra_p2 raw_a_b chop_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMra_n1 raw_a_b intg ra_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMra_n2 ra_x chop_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

XMrb_p1 raw_b_b intg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMrb_p2 raw_b_b chop vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMrb_n1 raw_b_b intg rb_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMrb_n2 rb_x chop vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* three-input NOR gates: series pfets 3x wide
XMpa_p1 pa_x1 raw_a_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMpa_p2 pa_x2 phi_b_d pa_x1 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMpa_p3 phi_a short_d pa_x2 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMpa_n1 phi_a raw_a_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMpa_n2 phi_a phi_b_d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMpa_n3 phi_a short_d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

XMpb_p1 pb_x1 raw_b_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMpb_p2 pb_x2 phi_a_d pb_x1 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMpb_p3 phi_b short_d pb_x2 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMpb_n1 phi_b raw_b_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMpb_n2 phi_b phi_a_d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMpb_n3 phi_b short_d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

XMps_p1 ps_x1 intg vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMps_p2 ps_x2 phi_a_d ps_x1 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMps_p3 short phi_b_d ps_x2 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMps_n1 short intg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps_n2 short phi_a_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMps_n3 short phi_b_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complements and delayed copies
* L=0.5 in the second inverter stretches the non-overlap gap to about 0.5 ns
XMia_p phi_a_b phi_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMia_n phi_a_b phi_a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMda_p phi_a_d phi_a_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMda_n phi_a_d phi_a_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMib_p phi_b_b phi_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMib_n phi_b_b phi_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMdb_p phi_b_d phi_b_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdb_n phi_b_d phi_b_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMis_p short_b short vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMis_n short_b short vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMds_p short_d short_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMds_n short_d short_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMip_p pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMip_n pre_b pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT CHOPPER
* idle input sits on VREF, so the replica delivers only its offset current into the short
* 2/4 um: minimum switches let the gates trail each chop by about 10 ns at ss, 1.62 V, -20 C,
* and the slice of ramp lost at every phase change moved the trim with supply and process.
* The 4/8 um short holds the gates while the falling PRE edge couples into rin_p through the wiring.
XMia1n rin_p phi_a vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMia1p rin_p phi_a_b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMia2n rin_n phi_a vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMia2p rin_n phi_a_b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMib1n rin_p phi_b vinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib1p rin_p phi_b_b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMib2n rin_n phi_b vinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib2p rin_n phi_b_b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMis1n rin_p short vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMis1p rin_p short_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMis2n rin_n short vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMis2p rin_n short_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT CHOPPER
* The transconductor's own output capacitance (about a ninth of the plates') is flipped at each chop
* with the switches' drop on it, so each ramp loses about five times that drop times the share.
* 8/16 um keep this under 1% at ss, 1.62 V, -20 C, where 2/4 um lost 2.5%.
XMoa1n rout_p phi_a outp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMoa1p rout_p phi_a_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMoa2n rout_n phi_a outn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMoa2p rout_n phi_a_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMob1n rout_p phi_b outn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMob1p rout_p phi_b_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMob2n rout_n phi_b outp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMob2p rout_n phi_b_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMosn rout_p short rout_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMosp rout_p short_b rout_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PRECHARGE
* the capacitor alone is charged to -V_th/2 from the threshold taps; the replica stays shorted.
* 8/16 um switches leave the taps' own resistance to set the settling, within 1% in the two periods.
XMpr1n outp pre vthn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpr1p outp pre_b vthn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpr2n outn pre vthp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpr2p outn pre_b vthp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends replica
