.subckt gm_cell inp inn outp outn vtune vref vbn vbp vdd vss
xpair inp inn outp outn vtune vcmfb vbn vbp vdd vss gm_pair
xcmfb outp outn vref vcmfb vbn vdd vss cmfb_amp

* WIRE ESTIMATES
cw_vcmfb vcmfb vss 2f
.ends gm_cell
