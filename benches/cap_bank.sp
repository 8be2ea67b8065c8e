cap bank differential capacitance, ratio and switch resistance in both ranges

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE PIN
vvref vref_src 0 0.9
rvref vref_src vref 1k
cvref vref 0 1n

* DIFFERENTIAL DRIVE
vp p 0 dc 0.9 ac 0.5
vn n 0 dc 0.9 ac 0.5 180

* RANGE
* The first run takes the low range. The control block then drops RANGE for the high range.
vrange range_src 0 {vdd}
xbuflo range_src 0 0 vddd vddd lo sky130_fd_sc_hd__buf_2
xinvlo range_src 0 0 vddd vddd lo_b sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
xdut p n lo lo_b vref vdd 0 cap_bank_n1

.control
ac lin 3 500k 1meg
let ylow = (i(vn) - i(vp))/2

alter vrange dc = 0
ac lin 3 500k 1meg
let yhigh = (i(vn) - i(vp))/2
let ylow = ac1.ylow
let ybank = ylow - yhigh

let c_high_pf = imag(yhigh[0])/(2*pi*frequency[0])*1e12
let c_low_pf = imag(ylow[0])/(2*pi*frequency[0])*1e12
let ratio = c_low_pf/c_high_pf
let switch_ohm = real(1/ybank[2])
let phase_low_deg = atan(real(ylow[0])/imag(ylow[0]))*180/pi
echo "c_high_pf = $&c_high_pf"
echo "c_low_pf = $&c_low_pf"
echo "ratio = $&ratio"
echo "switch_ohm = $&switch_ohm"
echo "phase_low_deg = $&phase_low_deg"
.endc

.end
