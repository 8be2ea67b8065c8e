strongarm trip point, delay, kickback and input capacitance in the trim loop timing

.param vcm=0.9
.param cmshift=0
.param vstart=0.192
.param vstop=0.208
.param ndec=160
.param vlag=12m
.param tcycle=2u
.param tfirst=1u
.param tramp=1u
.param tsettle=250n
.param slope=0.4meg
.param tend={tfirst + ndec*tcycle}

* SUPPLIES
* Clock, switch, bias and load cells get their own source, so idd is the comparator alone.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* BIAS
* The diodes of the bias block, each fed 10 uA.
ibn vddd vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 10u
xbp vbp vbp vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CLOCK
* Rises tsettle after the freeze and stays high for 500 ns, through a kit buffer.
vclk clk_src 0 pulse(0 {vdd} {tfirst + tramp + tsettle - 0.5n} 1n 1n 499n {tcycle})
rclk clk_src clk_a 50
xclkbuf clk_a 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* INPUT RAMP
* Each cycle the differential source ramps at 0.4 V/us for 1 us onto the plates
* and keeps ramping for 100 ns after the switches open at the freeze. A slow
* term steps the frozen level by (vstop - vstart)/ndec per decision. The plates
* lag the source by about vlag (switch and source resistance with 5 pF), so the
* source is set that much higher, and the trip is taken from the plates.
vsawp rampp slowp pulse({-slope*tramp/2} {slope*100n/2} {tfirst} {tramp + 100n} 150n 700n {tcycle})
vsawn rampn slown pulse({slope*tramp/2} {-slope*100n/2} {tfirst} {tramp + 100n} 150n 700n {tcycle})
vslowp slowp 0 pwl(0 {vcm + cmshift + (vstart + vlag)/2} {tfirst + tramp} {vcm + cmshift + (vstart + vlag)/2} {tend} {vcm + cmshift + (vstop + vlag)/2})
vslown slown 0 pwl(0 {vcm + cmshift - (vstart + vlag)/2} {tfirst + tramp} {vcm + cmshift - (vstart + vlag)/2} {tend} {vcm + cmshift - (vstop + vlag)/2})
rsrcp rampp srcp 1k
rsrcn rampn srcn 1k

* FREEZE SWITCHES
* Kit transmission gates open at the freeze and close again 850 ns later, after
* the read and a hold check with clk low. While open, only the MIM pair and
* the comparator gates hold the plates. The gates are lvt because standard
* devices at ss, 1.62 V and -20 C leave both halves off near 0.9 V.
vfreeze frz 0 pulse(0 {vdd} {tfirst + tramp} 1n 1n 849n {tcycle})
vtrack trk 0 pulse({vdd} 0 {tfirst + tramp} 1n 1n 849n {tcycle})
xtgpn inp trk srcp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpp inp frz srcp vddd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgnn inn trk srcn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgnp inn frz srcn vddd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICA CAPACITOR
xcrep inp inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* THRESHOLD TAPS
* 18k, 4.5k and 18k from 1.8 V put the taps at 1.0 V and 0.8 V with 10k each.
vstring string 0 1.8
rtop string refp 18k
rmid refp refn 4.5k
rbot refn 0 18k

* DEVICE UNDER TEST
xdut inp inn refp refn clk outp outn vbn vbp vdda 0 strongarm

* OUTPUT LOADS
xloadp outp 0 0 vddd vddd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd loadn sky130_fd_sc_hd__buf_2

* INPUT CAPACITANCE COPY
* A second comparator, idle with clk low, biased at the trip point and driven
* differentially for the AC run.
vddac vddac 0 {vdd}
vacp acp 0 dc {vcm + 0.1} ac 0.5
vacn acn 0 dc {vcm - 0.1} ac 0.5 180
xdutac acp acn refp refn 0 acoutp acoutn vbn vbp vddac 0 strongarm

* SETTINGS FOR THE CONTROL BLOCK
* The control language cannot read .param values, so they ride on dummy sources.
vkvdd kvdd 0 {vdd}
vkfirst kfirst 0 {tfirst + tramp + tsettle}
vkstep kstep 0 {tcycle}
vkcount kcount 0 {ndec}
vksettle ksettle 0 {tsettle}

.tran 2n {tend}
.save v(kvdd) v(kfirst) v(kstep) v(kcount) v(ksettle) v(inp) v(inn) v(refp) v(refn) v(clk) v(outp) v(outn) i(vdda) v(xdut.pa) v(xdut.pb) i(vacp) v(xdutac.pa) v(xdutac.pb)

.control
run

let half = v(kvdd)[0]/2
let step = v(kstep)[0]
let first = v(kfirst)[0]
let count = v(kcount)[0]
let settle = v(ksettle)[0]
let vd = v(inp) - v(inn)
let vpre = v(xdut.pb) - v(xdut.pa)
let k = 0
let trip = 0
let tflip = 0
let flips = 0
let holderr = 0
let kick = 0
let last = -1
let vprev = 0

* DECISIONS
* Level frozen 2 ns before clk, bit read 250 ns after clk, and the bit checked
* again with clk low 80 ns before the switches close.
while k < count - 0.5
  let tc = first + k*step
  let tf = tc - 2n
  let tq = tc + 250n
  let th = tc + 580n
  meas tran vdk find vd at=$&tf

  meas tran ok find v(outp) at=$&tq
  meas tran oh find v(outp) at=$&th
  meas tran vdmax max vd from=$&tf to=$&tq
  meas tran vdmin min vd from=$&tf to=$&tq
  let dk = vdmax - vdk
  if vdk - vdmin > dk
    let dk = vdk - vdmin
  end
  if dk > kick
    let kick = dk
  end
  let bit = 0
  if ok > half
    let bit = 1
  end
  let hbit = 0
  if oh > half
    let hbit = 1
  end
  if hbit <> bit
    let holderr = holderr + 1
  end
  if last = 0
    if bit = 1
      if flips = 0
        let trip = (vprev + vdk)/2
        let tflip = tc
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

* TIMING AND SETTLING AT THE FLIP
meas tran vthp find v(refp) at=$&tflip
meas tran vthn find v(refn) at=$&tflip
let tpre = tflip - 2n
let cmvec = (v(inp) + v(inn) - v(refp) - v(refn))/2
meas tran cmk find cmvec at=$&tpre
let tfrom = tflip - 20n
meas tran delay trig v(clk) val=$&half rise=1 from=$&tfrom targ v(outp) val=$&half rise=1 from=$&tfrom
let tlate = tflip - 50n
let tnow = tflip - 2n
meas tran vpre_late find vpre at=$&tlate
meas tran vpre_now find vpre at=$&tnow

* SUPPLY CURRENT
let tavg0 = first + 10*step - settle - 1u
let tavg1 = first + 20*step - settle - 1u
meas tran iavg avg i(vdda) from=$&tavg0 to=$&tavg1

let offset_mv = (trip - 0.2)*1000
let threshold_mv = (vthp - vthn)*1000
let delay_ns = delay*1e9
let idd_ua = -iavg*1e6
let kick_mv = kick*1000
let settle_mv = (vpre_now - vpre_late)*1000
let cm_mv = cmk*1000

echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "kick_mv = $&kick_mv"
echo "threshold_mv = $&threshold_mv"
echo "cm_mv = $&cm_mv"
echo "flips = $&flips"
echo "hold_errors = $&holderr"

* INPUT CAPACITANCE
ac lin 1 100k 100k
let cin_ff = -imag(i(vacp))/(2*pi*100e3)*1e15
let gain = mag(v(xdutac.pb) - v(xdutac.pa))
let settle_in_uv = tran1.settle_mv/gain*1000

echo "cin_ff = $&cin_ff"
echo "preamp_gain = $&gain"
echo "settle_in_uv = $&settle_in_uv"
.endc

.end
