gm_cell dc figures at the nominal tuning current

.include $ROOT/cells/gm_cell.spice

.param idac=10u vid=0

* BIAS AND REFERENCES
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}
ibn vdd vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 10u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrefsrc vrefsrc 0 0.9
rref vrefsrc vref 1k
cref vref 0 1n

* SOURCE REPLICA AND TUNING DIODE
* The replica half cell has its drain on a 0.7 V source, close to the pair's own drain voltage.
vrepd repd 0 0.7
xrep repd vref reps 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrept reps vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
evs vsrep 0 reps 0 1
itune vdd vtune {idac}
xtune vtune vtune vsrep 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT AND OUTPUT
vicm icm vref 0
vip inp icm {vid/2}
vin inn icm {-vid/2}
vod outp outn 0
xdut inp inn outp outn vtune vref vbn vbp vcell 0 gm_cell

.control
op
let vs_v = v(xdut.xpair.sp)
let vtune_v = v(vtune)
let idd_ua = -i(vcell)*1e6
let gm1 = @m.xdut.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "vs_v = $&vs_v"
echo "vtune_v = $&vtune_v"
echo "idd_ua = $&idd_ua"
set gm1val = $&gm1

dc vip -5m 5m 1m
let gm = (i(vod)[6]-i(vod)[4])/2m
let gm_us = gm*1e6
let share_2_gm1 = 2*gm/$gm1val
echo "gm_us = $&gm_us"
echo "share_2_gm1 = $&share_2_gm1"
set gmval = $&gm

dc vod -10m 10m 2m
let ro = -20m/(i(vod)[10]-i(vod)[0])
let ro_mohm = ro/1e6
let gm_ro = $gmval*ro
echo "ro_mohm = $&ro_mohm"
echo "gm_ro = $&gm_ro"
.endc
.end
