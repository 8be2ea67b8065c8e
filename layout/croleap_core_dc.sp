croleap_core operating point, idle, both ranges off

* BIAS
vdd vdd 0 {vdd}
ibn vdd vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vref vref 0 0.9
vsrep vsrep 0 0.25
itune vdd vtune 10u
xtune vtune vtune vsrep 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUTS AND CONTROLS
vlo lo 0 0
vlob lo_b 0 {vdd}
vpre pre 0 0
vintg intg 0 0
vchop chop 0 0
xdut vref vref outp outn lo lo_b vtune vref vbn vbp vref vref vref vref pre intg chop repp repn vdd 0 croleap_core

.control
op
let out_cm_mv = 1000*((v(outp)+v(outn))/2-v(vref))
let out_diff_mv = 1000*(v(outp)-v(outn))
let idd_ua = -i(vdd)*1e6
echo "out_cm_mv = $&out_cm_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
