cmfb loop gain on filter node N1 with gin (two units), gt1 and gl1

.param inom=10u
.include $ROOT/cells/gm_cell.spice

* BIAS AND REFERENCES
vdd vdd 0 {vdd}
ibn vdd vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrefsrc vrefsrc 0 0.9
rref vrefsrc vref 1k
cref vref 0 1n

* TUNING VOLTAGE AT THE NOMINAL DAC CURRENT
vrepd repd 0 0.7
xrep repd vref reps 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrept reps vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
evs vsrep 0 reps 0 1
itune vdd vtune {inom}
xtune vtune vtune vsrep 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SOURCE AND NODE NL
vsrc src 0 0.9
rsp src inp 1k
rsn src inn 1k
vnl nl 0 0.9

* LOOP CELLS ON N1
* Each CMFB output reaches its pair through a 0 V injection source, with a current injection point
* on the amplifier side, so the loop stays closed at DC.
xp1 inp inn n1p n1n vtune y1 vbn vbp vdd 0 gm_pair
xa1 n1p n1n vref x1 vbn vdd 0 cmfb_amp
xp2 inp inn n1p n1n vtune y2 vbn vbp vdd 0 gm_pair
xa2 n1p n1n vref x2 vbn vdd 0 cmfb_amp
xp3 n1n n1p n1p n1n vtune y3 vbn vbp vdd 0 gm_pair
xa3 n1p n1n vref x3 vbn vdd 0 cmfb_amp
xp4 nl nl n1p n1n vtune y4 vbn vbp vdd 0 gm_pair
xa4 n1p n1n vref x4 vbn vdd 0 cmfb_amp
vinj1 y1 x1 dc 0 ac 1
vinj2 y2 x2 dc 0 ac 1
vinj3 y3 x3 dc 0 ac 1
vinj4 y4 x4 dc 0 ac 1
iinj1 0 x1 dc 0 ac 0
iinj2 0 x2 dc 0 ac 0
iinj3 0 x3 dc 0 ac 0
iinj4 0 x4 dc 0 ac 0

* GATE LOAD OF GL2
xgl2 n1p n1n nl nl vtune vref vbn vbp vdd 0 gm_cell

* NODE CAPACITANCE
* the core's N1 capacitor in the high range, where the common-mode load is least
vlo lo 0 0
vlob lob 0 {vdd}
xc1 n1p n1n lo lob vref vdd 0 cap_bank main=32.5 cm=16 bank=38.2 bankcm=16

.control
* Middlebrook double injection, each injection applied to the four breaks at once. The four
* cells are alike in common mode, so the sums give the return ratio of the combined loop.
op
let vcm_n1 = (v(n1p)+v(n1n))/2
echo "vcm_n1_v = $&vcm_n1"

ac dec 20 10 1g
let tv = -(v(x1)+v(x2)+v(x3)+v(x4))/(v(y1)+v(y2)+v(y3)+v(y4))

alter vinj1 ac = 0
alter vinj2 ac = 0
alter vinj3 ac = 0
alter vinj4 ac = 0
alter iinj1 ac = 1
alter iinj2 ac = 1
alter iinj3 ac = 1
alter iinj4 ac = 1
ac dec 20 10 1g
let iy = -(i(vinj1)+i(vinj2)+i(vinj3)+i(vinj4))
let ti = (4-iy)/iy
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)

set wr_singlescale
set wr_vecnames
wrdata cmfb_loop.txt t
.endc
.end
