follower loop of the source-voltage replica, with the DAC current returning into vs_rep

* SUPPLY AND REFERENCE PINS
vdd vdd 0 {vdd}
iiref 0 iref dc 10u
vvref vref_src 0 0.9
rvref vref_src vref 1k
cvref vref 0 1n

* CODE
* vcode at 0 gives code 0 and at 1 gives code 31, every bit together
vcode code 0 dc 0
bbits bits 0 v = {vdd}*v(code)

* DEVICES UNDER TEST
xbias iref vref vbn vbp vs_rep vthp vinp vinn vthn vdd 0 bias
xdac bits bits bits bits bits vbp vs_rep vtune vdd 0 trim_dac

* GATE LOAD
* degeneration devices of the nine cells, their channel ends held near the cells' sources
vcells cells_s 0 0.36
xload1 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38
xload2 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38
xload3 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38
xload4 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38
xload5 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38
xload6 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38
xload7 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38
xload8 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38
xload9 cells_s vtune cells_s 0 sky130_fd_pr__nfet_01v8 w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38

* INJECTION
* A floating current across the shunt's gate resistor is a series voltage of i*R, so rep_d is the
* loop's return side and shunt_g its input side. The gate takes no current at the first frequency,
* where the voltage across the resistor gives R.
iv xbias.rep_d xbias.shunt_g dc 0 ac 0
ii 0 xbias.shunt_g dc 0 ac 0

.control
* Middlebrook double injection at each end of the code range
alter vcode dc = 0
alter iv ac = 1
alter ii ac = 0
ac dec 20 10 1g
let rr = real(v(xbias.shunt_g)[0] - v(xbias.rep_d)[0])
let tv = -(v(xbias.shunt_g) - rr)/v(xbias.shunt_g)

alter iv ac = 0
alter ii ac = 1
ac dec 20 10 1g
let ix = (v(xbias.shunt_g) - v(xbias.rep_d))/ac1.rr
let ti = ix/(1 - ix)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac ugf0 when tmag=1 fall=1
set crossing = "$&ugf0"
meas ac phase0 find tphase at=$crossing
let pm_code0_deg = 180 + phase0
let ugf_code0_mhz = ugf0/1e6
echo "pm_code0_deg = $&pm_code0_deg"
echo "ugf_code0_mhz = $&ugf_code0_mhz"
set pm0 = "$&pm_code0_deg"

alter vcode dc = 1
alter iv ac = 1
alter ii ac = 0
ac dec 20 10 1g
let rr = real(v(xbias.shunt_g)[0] - v(xbias.rep_d)[0])
let tv = -(v(xbias.shunt_g) - rr)/v(xbias.shunt_g)

alter iv ac = 0
alter ii ac = 1
ac dec 20 10 1g
let ix = (v(xbias.shunt_g) - v(xbias.rep_d))/ac3.rr
let ti = ix/(1 - ix)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac ugf31 when tmag=1 fall=1
set crossing = "$&ugf31"
meas ac phase31 find tphase at=$crossing
let pm_code31_deg = 180 + phase31
let ugf_code31_mhz = ugf31/1e6
echo "pm_code31_deg = $&pm_code31_deg"
echo "ugf_code31_mhz = $&ugf_code31_mhz"
set pm31 = "$&pm_code31_deg"

let pm_deg = $pm0
if $pm31 < $pm0
  let pm_deg = $pm31
end
echo "pm_deg = $&pm_deg"
.endc

.end
