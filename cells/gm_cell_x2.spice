.subckt gm_cell_x2 inp inn outp outn vtune vref vbn vbp vdd vss
xunit1 inp inn outp outn vtune vref vbn vbp vdd vss gm_cell
xunit2 inp inn outp outn vtune vref vbn vbp vdd vss gm_cell

* WIRE ESTIMATES
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends gm_cell_x2
