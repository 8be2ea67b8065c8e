trim DAC transfer, headroom and settling with the bias block in front

* SUPPLIES
* The DAC has its own source, so its supply current is I_DAC alone.
vdd vdd 0 {vdd}
vddac vddac 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE PINS
iiref 0 iref dc 10u
vvref vref_src 0 0.9
rvref vref_src vref 1k
cvref vref 0 1n

* CODE
* vcode is swept by the DC run. The transient keeps it at 0 and steps every bit with vstep.
vcode code 0 dc 0
vstep step 0 dc 0 pwl(0 0 1u 0 1.002u 1 4u 1 4.002u 0)
bb0 b0_src 0 v = {vdd}*min(1, floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2) + v(step))
bb1 b1_src 0 v = {vdd}*min(1, floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4) + v(step))
bb2 b2_src 0 v = {vdd}*min(1, floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8) + v(step))
bb3 b3_src 0 v = {vdd}*min(1, floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16) + v(step))
bb4 b4_src 0 v = {vdd}*min(1, floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32) + v(step))

* BIT BUFFERS
xbuf0 b0_src 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
xbuf1 b1_src 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf2 b2_src 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf3 b3_src 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbuf4 b4_src 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
xbias iref vref vbn vbp vs_rep vthp vinp vinn vthn vdd 0 bias
xdac b0 b1 b2 b3 b4 vbp vs_rep vtune vddac 0 trim_dac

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

.save v(vtune) v(vs_rep) v(vdd) i(vddac) v(vbp)

.control
dc vcode 0 31 1

let vt = v(vtune)
let steps = vt[1,31] - vt[0,30]
let vtune0_v = vt[0]
let vtune31_v = vt[31]
let min_step_mv = vecmin(steps)*1000
let idac31_ua = -i(vddac)[31]*1e6
let headroom31_mv = (v(vdd)[31] - 0.2 - vt[31])*1000
let vs_rep0_v = v(vs_rep)[0]
let vs_rep31_v = v(vs_rep)[31]
let idac0_ua = -i(vddac)[0]*1e6
echo "vtune0_v = $&vtune0_v"
echo "vtune31_v = $&vtune31_v"
echo "min_step_mv = $&min_step_mv"
echo "idac31_ua = $&idac31_ua"
echo "headroom31_mv = $&headroom31_mv"
echo "vs_rep0_v = $&vs_rep0_v"
echo "vs_rep31_v = $&vs_rep31_v"
echo "idac0_ua = $&idac0_ua"

* Settling is judged to a tenth of the smallest step.
let band = vecmin(steps)/10
set band = "$&band"

tran 1n 7u

let late_up = (time gt 3.9u) * (time lt 4u)
let late_down = time gt 6.9u
let vhigh = mean(late_up*v(vtune))/mean(late_up)
let vlow = mean(late_down*v(vtune))/mean(late_down)
let up = (time gt 1u) * (time lt 4u) * (abs(v(vtune) - vhigh) gt $band)
let down = (time gt 4u) * (abs(v(vtune) - vlow) gt $band)
let settle_up_ns = (vecmax(up*time) - 1u)*1e9
let settle_down_ns = (vecmax(down*time) - 4u)*1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end

let vbp_rest = v(vbp)[0]
let vbp_kick_mv = vecmax(abs(v(vbp) - vbp_rest))*1000
echo "settle_ns = $&settle_ns"
echo "vbp_kick_mv = $&vbp_kick_mv"
.endc

.end
