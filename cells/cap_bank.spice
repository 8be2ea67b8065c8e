.subckt cap_bank p n lo lo_b vref vdd vss main=38 cm=16 bank=38 bankcm=16

* MAIN NODE CAPACITOR
* two antiparallel halves so each side carries one top and one bottom plate
XCmp p n sky130_fd_pr__cap_mim_m3_1 w={main} l={main}
XCmn n p sky130_fd_pr__cap_mim_m3_1 w={main} l={main}
* common-mode loop load, counted in the differential value
XCgp p vss sky130_fd_pr__cap_mim_m3_1 w={cm} l={cm}
XCgn n vss sky130_fd_pr__cap_mim_m3_1 w={cm} l={cm}

* LOW-RANGE BANK
XCba bank_p bank_n sky130_fd_pr__cap_mim_m3_1 w={bank} l={bank}
XCbb bank_n bank_p sky130_fd_pr__cap_mim_m3_1 w={bank} l={bank}
XCbgp bank_p vss sky130_fd_pr__cap_mim_m3_1 w={bankcm} l={bankcm}
XCbgn bank_n vss sky130_fd_pr__cap_mim_m3_1 w={bankcm} l={bankcm}

* BANK SWITCHES
* pfet_01v8_lvt carries the 0.9 V level at ss and 1.62 V, where the nfet is nearly off; W=230 keeps the pair near 180 Ohm differential there
XMsnp p lo bank_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMspp p lo_b bank_p vdd sky130_fd_pr__pfet_01v8_lvt w=230 l=0.35 ad=66.7 as=66.7 pd=460.58 ps=460.58
XMsnn n lo bank_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMspn n lo_b bank_n vdd sky130_fd_pr__pfet_01v8_lvt w=230 l=0.35 ad=66.7 as=66.7 pd=460.58 ps=460.58

* OFF-STATE TIES
* only hold the idle bank at VREF, so minimum size
XMtnp bank_p lo_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtpp bank_p lo vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtnn bank_n lo_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtpn bank_n lo vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE ESTIMATES
cw_p p vss 15f
cw_n n vss 15f
cw_bank_p bank_p vss 10f
cw_bank_n bank_n vss 10f
.ends cap_bank
