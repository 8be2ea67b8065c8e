bias block operating point with its pin and cell loads

* SUPPLY
* The references and the DAC stand-in hang off ground, so idd is the bias block alone.
vdd vdd 0 {vdd}

* REFERENCE PINS
iiref 0 iref dc 10u
vvref vref_src 0 0.9
rvref vref_src vref 1k
cvref vref 0 1n

* DAC STAND-IN
* The tuning and dump diodes return the whole DAC current into vs_rep, about 20 uA at every code.
idac 0 vs_rep dc 20u

* DEVICE UNDER TEST
xdut iref vref vbn vbp vs_rep vthp vinp vinn vthn vdd 0 bias

.op

.control
run

let vmid = v(vref)
let e1 = abs(v(vthp) - vmid - 0.1)
let e2 = abs(v(vinp) - vmid - 0.0125)
let e3 = abs(vmid - v(vinn) - 0.0125)
let e4 = abs(vmid - v(vthn) - 0.1)
let worst = e1
if e2 > worst
  let worst = e2
end
if e3 > worst
  let worst = e3
end
if e4 > worst
  let worst = e4
end

let tap_error_uv = worst*1e6
let vref_shift_mv = (v(vref) - v(vref_src))*1000
let vref_pin_na = (v(vref_src) - v(vref))/1k*1e9
let th_cm_uv = ((v(vthp) + v(vthn))/2 - vmid)*1e6
let in_cm_uv = ((v(vinp) + v(vinn))/2 - vmid)*1e6
let tap_ratio = (v(vthp) - v(vthn))/(v(vinp) - v(vinn))
let vs_rep_v = v(vs_rep)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let idd_ua = -i(vdd)*1e6
echo "tap_error_uv = $&tap_error_uv"
echo "vref_shift_mv = $&vref_shift_mv"
echo "vref_pin_na = $&vref_pin_na"
echo "th_cm_uv = $&th_cm_uv"
echo "in_cm_uv = $&in_cm_uv"
echo "tap_ratio = $&tap_ratio"
echo "vs_rep_v = $&vs_rep_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "idd_ua = $&idd_ua"
.endc

.end
