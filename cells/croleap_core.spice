.subckt croleap_core inp inn outp outn lo lo_b vtune vref vbn vbp vinp vinn vthp vthn pre intg chop repp repn vdd vss

* LEAPFROG LADDER
* shunt C1 (N1), series L2 as the gyrator node NL, shunt C3 (N3 = output).
* A minus sign is a crossed input pair.
Xgin inp inn n1p n1n vtune vref vbn vbp vdd vss gm_cell_x2
Xgt1 n1n n1p n1p n1n vtune vref vbn vbp vdd vss gm_cell
Xgl1 nln nlp n1p n1n vtune vref vbn vbp vdd vss gm_cell
Xgl2 n1p n1n nlp nln vtune vref vbn vbp vdd vss gm_cell
Xgl3 outn outp nlp nln vtune vref vbn vbp vdd vss gm_cell
Xgl4 nlp nln outp outn vtune vref vbn vbp vdd vss gm_cell
Xgt3 outn outp outp outn vtune vref vbn vbp vdd vss gm_cell

* NODE CAPACITORS
* drawn values leave room for each node's own cell, wire and load parasitics
Xc1 n1p n1n lo lo_b vref vdd vss cap_bank main=32.5 cm=16 bank=38.2 bankcm=16
Xcl nlp nln lo lo_b vref vdd vss cap_bank main=53.4 cm=16 bank=55.6 bankcm=16
Xc3 outp outn lo lo_b vref vdd vss cap_bank main=34.8 cm=16 bank=38.2 bankcm=16

* TRIM REPLICA
Xrep vinp vinn vthp vthn pre intg chop vtune vref vbn vbp repp repn vdd vss replica crep=33.7

* WIRE ESTIMATES
cw_n1p n1p vss 20f
cw_n1n n1n vss 20f
cw_nlp nlp vss 20f
cw_nln nln vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vtune vtune vss 50f
.ends croleap_core
