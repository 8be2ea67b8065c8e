.subckt croleap_core inp inn outp outn lo lo_b vtune vref vbn vbp vinp vinn vthp vthn pre intg chop repp repn vdd vss

* LEAPFROG LADDER
* shunt C1 (N1), series L2 as the gyrator node NL, shunt C3 (N3 = output).
* A minus sign is a crossed input pair. gin is two unit pairs side by side.
Xgin1 inp inn n1p n1n vtune vcm1 vbn vbp vdd vss gm_pair
Xgin2 inp inn n1p n1n vtune vcm1 vbn vbp vdd vss gm_pair
Xgt1 n1n n1p n1p n1n vtune vcm1 vbn vbp vdd vss gm_pair
Xgl1 nln nlp n1p n1n vtune vcm1 vbn vbp vdd vss gm_pair
Xgl2 n1p n1n nlp nln vtune vcml vbn vbp vdd vss gm_pair
Xgl3 outn outp nlp nln vtune vcml vbn vbp vdd vss gm_pair
Xgl4 nlp nln outp outn vtune vcm3 vbn vbp vdd vss gm_pair
Xgt3 outn outp outp outn vtune vcm3 vbn vbp vdd vss gm_pair

* NODE COMMON-MODE LOOPS
* One amplifier a node drives every load on it, so the loads share the node's current.
* Separate amplifiers let a millivolt of set-point difference push one load off.
Xcm1 n1p n1n vref vcm1 vbn vdd vss cmfb_amp
Xcml nlp nln vref vcml vbn vdd vss cmfb_amp
Xcm3 outp outn vref vcm3 vbn vdd vss cmfb_amp

* NODE CAPACITORS
* unit counts leave room for each node's own cells, wires and load
Xc1 n1p n1n lo lo_b vref vdd vss cap_bank_n1
Xcl nlp nln lo lo_b vref vdd vss cap_bank_nl
Xc3 outp outn lo lo_b vref vdd vss cap_bank_n3

* TRIM REPLICA
Xrep vinp vinn vthp vthn pre intg chop vtune vref vbn vbp repp repn vdd vss replica

.ends croleap_core
