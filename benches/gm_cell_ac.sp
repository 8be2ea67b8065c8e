gm_cell short-circuit transconductance phase at 1 MHz

.include $ROOT/cells/gm_cell.spice

.param idac=10u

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
* The 0 V source across the outputs takes the differential current while the cell's own CMFB holds
* the common mode at VREF.
vip inp vref dc 0 ac 0.5
vin inn vref dc 0 ac -0.5
vod outp outn 0
xdut inp inn outp outn vtune vref vbn vbp vcell 0 gm_cell

.control
ac dec 10 1 1meg
let ph = 180/pi*cph(i(vod))
let n = length(ph)
let phase_1mhz_deg = ph[n-1] - ph[0]
let gm_1mhz_us = mag(i(vod)[n-1])*1e6
echo "gm_1mhz_us = $&gm_1mhz_us"
echo "phase_1mhz_deg = $&phase_1mhz_deg"
.endc
.end
