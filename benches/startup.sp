Croleap start-up: supply and references ramp with CAL held high

.param trim_logic_library="$ROOT/build/croleap_trim_cosim.so"
.include $ROOT/cells/gm_cell.spice
.include $ROOT/cells/gm_cell_x2.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/croleap_core.spice
.include $ROOT/cells/trim_logic.spice
.include $ROOT/cells/croleap.spice

* SUPPLY AND REFERENCES
* ramp from 1 us to 11 us, references rising with the supply
vsupply vdd 0 pwl(0 0 1u 0 11u {vdd})
vref_source vref_source 0 pwl(0 0 1u 0 11u 0.9)
rref vref_source vref 1k
cref vref 0 1n
ereference reference_supply 0 vdd 0 1
iref reference_supply iref pwl(0 0 1u 0 11u 10u)

* CLOCK, CAL AND RANGE
* drivers swing to the supply as it ramps, and CAL is held high
vclock clock_level 0 pulse(0 1 0 1n 1n 249n 500n)
bclock clock_source 0 v = v(clock_level) * v(vdd)
rclock clock_source clk 50
bcal cal_source 0 v = v(vdd)
rcal cal_source cal 50
vrange range_source 0 0
rrange range_source range 50

* MIXER MODEL
ecm mixer_cm 0 vref 0 1
rinp mixer_cm inp 1k
rinn mixer_cm inn 1k

* DUT
xdut inp inn outp outn vref iref clk cal range trim0 trim1 trim2 trim3 trim4 vdd 0 croleap

* LOADS
coutp outp 0 0.5p
coutn outn 0 0.5p
ctrim0 trim0 0 1p
ctrim1 trim1 0 1p
ctrim2 trim2 0 1p
ctrim3 trim3 0 1p
ctrim4 trim4 0 1p

.control
set wr_singlescale
set wr_vecnames
save vref xdut.xcore.n1p xdut.xcore.n1n xdut.xcore.nlp xdut.xcore.nln outp outn xdut.xcore.xrep.rout_p xdut.xcore.xrep.rout_n xdut.repp xdut.repn
tran 2n 20u 0 10n
wrdata startup.txt v(vref) v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.xcore.nlp) v(xdut.xcore.nln) v(outp) v(outn) v(xdut.xcore.xrep.rout_p) v(xdut.xcore.xrep.rout_n) v(xdut.repp) v(xdut.repn)
.endc
.end
