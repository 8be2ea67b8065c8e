strongarm trip point, delay and supply current

.param vcm=0.9
.param vstart=0.194
.param vstop=0.206
.param ndec=120
.param tfirst=2u
.param tdec=2.5u
.param tend={tfirst + ndec*tdec}
.param vslope={(vstop - vstart)/(ndec*tdec)}
.param vbegin={vstart - vslope*tfirst}

* SUPPLIES
* The clock and load buffers get their own source, so idd is the comparator alone.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK
* High for one 500 ns period in five, from a 50 ohm source with 1 ns edges.
vclk clk_src 0 pulse(0 {vdd} {tfirst - 0.5n} 1n 1n 499n {tdec})
rclk clk_src clk_a 50
xclkbuf clk_a 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* INPUT CAPACITOR
* The ramp reaches the plates through 100k a side, so the 5 pF pair holds the
* kickback for 1 us. The trip is taken from the plate voltage, so the lag of
* the ramp does not enter.
vsrcp srcp 0 pwl(0 {vcm + vbegin/2} {tend} {vcm + vstop/2})
vsrcn srcn 0 pwl(0 {vcm - vbegin/2} {tend} {vcm - vstop/2})
rsrcp srcp inp 100k
rsrcn srcn inn 100k
xcrep inp inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* THRESHOLD TAPS
* 18k, 4.5k and 18k from 1.8 V put the taps at 1.0 V and 0.8 V with 10k each.
vstring string 0 1.8
rtop string refp 18k
rmid refp refn 4.5k
rbot refn 0 18k

* DEVICE UNDER TEST
xdut inp inn refp refn clk outp outn vdda 0 strongarm

* OUTPUT LOADS
xloadp outp 0 0 vddd vddd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd loadn sky130_fd_sc_hd__buf_2

* SETTINGS FOR THE CONTROL BLOCK
* The control language cannot read .param values, so they ride on dummy sources.
vkvdd kvdd 0 {vdd}
vkfirst kfirst 0 {tfirst}
vkstep kstep 0 {tdec}
vkcount kcount 0 {ndec}

.tran 10n {tend}
.save v(kvdd) v(kfirst) v(kstep) v(kcount) v(inp) v(inn) v(refp) v(refn) v(clk) v(outp) v(outn) i(vdda)

.control
run

let half = v(kvdd)[0]/2
let step = v(kstep)[0]
let first = v(kfirst)[0]
let count = v(kcount)[0]
let k = 0
let trip = 0
let tflip = 0
let flips = 0
let last = -1
let vprev = 0

while k < count
  let tk = first + k*step
  let tq = tk + 100n
  meas tran vpk find v(inp) at=$&tk
  meas tran vnk find v(inn) at=$&tk
  meas tran ok find v(outp) at=$&tq
  let vdk = vpk - vnk
  let bit = 0
  if ok > half
    let bit = 1
  end
  if last = 0
    if bit = 1
      if flips = 0
        let trip = (vprev + vdk)/2
        let tflip = tk
      end
    end
  end
  if last >= 0
    if bit <> last
      let flips = flips + 1
    end
  end
  let last = bit
  let vprev = vdk
  let k = k + 1
end

meas tran vthp find v(refp) at=$&tflip
meas tran vthn find v(refn) at=$&tflip
let tfrom = tflip - 20n
meas tran delay trig v(clk) val=$&half rise=1 from=$&tfrom targ v(outp) val=$&half rise=1 from=$&tfrom

let tavg0 = first + 10*step - 100n
let tavg1 = first + 30*step - 100n
meas tran iavg avg i(vdda) from=$&tavg0 to=$&tavg1
let tidle0 = first + 10*step + 1.5u
let tidle1 = first + 10*step + 1.9u
meas tran iidle avg i(vdda) from=$&tidle0 to=$&tidle1

let offset_mv = (trip - 0.2)*1000
let threshold_mv = (vthp - vthn)*1000
let delay_ns = delay*1e9
let idd_ua = -iavg*1e6
let idle_na = -iidle*1e9
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "idle_na = $&idle_na"
echo "threshold_mv = $&threshold_mv"
echo "flips = $&flips"
.endc

.end
