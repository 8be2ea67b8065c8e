.subckt croleap_iq_core inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q lo lo_b mode mode_b vtune vref vbn vbp vbp_x
+ vinp vinn vthp vthn pre intg chop repp repn vdd vss

* I LADDER
Xgin1_i inp_i inn_i n1p_i n1n_i vtune vcm1_i vbn vbp vdd vss gm_pair
Xgin2_i inp_i inn_i n1p_i n1n_i vtune vcm1_i vbn vbp vdd vss gm_pair
Xgt1_i n1n_i n1p_i n1p_i n1n_i vtune vcm1_i vbn vbp vdd vss gm_pair
Xgl1_i nln_i nlp_i n1p_i n1n_i vtune vcm1_i vbn vbp vdd vss gm_pair
Xgl2_i n1p_i n1n_i nlp_i nln_i vtune vcml_i vbn vbp vdd vss gm_pair
Xgl3_i outn_i outp_i nlp_i nln_i vtune vcml_i vbn vbp vdd vss gm_pair
Xgl4_i nlp_i nln_i outp_i outn_i vtune vcm3_i vbn vbp vdd vss gm_pair
Xgt3_i outn_i outp_i outp_i outn_i vtune vcm3_i vbn vbp vdd vss gm_pair

* Q LADDER
Xgin1_q inp_q inn_q n1p_q n1n_q vtune vcm1_q vbn vbp vdd vss gm_pair
Xgin2_q inp_q inn_q n1p_q n1n_q vtune vcm1_q vbn vbp vdd vss gm_pair
Xgt1_q n1n_q n1p_q n1p_q n1n_q vtune vcm1_q vbn vbp vdd vss gm_pair
Xgl1_q nln_q nlp_q n1p_q n1n_q vtune vcm1_q vbn vbp vdd vss gm_pair
Xgl2_q n1p_q n1n_q nlp_q nln_q vtune vcml_q vbn vbp vdd vss gm_pair
Xgl3_q outn_q outp_q nlp_q nln_q vtune vcml_q vbn vbp vdd vss gm_pair
Xgl4_q nlp_q nln_q outp_q outn_q vtune vcm3_q vbn vbp vdd vss gm_pair
Xgt3_q outn_q outp_q outp_q outn_q vtune vcm3_q vbn vbp vdd vss gm_pair

* CROSS CELLS
* Each node takes w_IF*C_k = 2*g_k*Gm from the same node of the other ladder (g = 1, 2, 1), minus
* into I and plus into Q, which puts the passband on +2*fc where Q lags I by 90 degrees.
* Their cascode bias vbp_x is off in mode 0, which stops them with their gates still on the nodes.
Xx1a_i n1n_q n1p_q n1p_i n1n_i vtune vcm1_i vbn vbp_x vdd vss gm_pair
Xx1b_i n1n_q n1p_q n1p_i n1n_i vtune vcm1_i vbn vbp_x vdd vss gm_pair
Xxla_i nln_q nlp_q nlp_i nln_i vtune vcml_i vbn vbp_x vdd vss gm_pair
Xxlb_i nln_q nlp_q nlp_i nln_i vtune vcml_i vbn vbp_x vdd vss gm_pair
Xxlc_i nln_q nlp_q nlp_i nln_i vtune vcml_i vbn vbp_x vdd vss gm_pair
Xxld_i nln_q nlp_q nlp_i nln_i vtune vcml_i vbn vbp_x vdd vss gm_pair
Xx3a_i outn_q outp_q outp_i outn_i vtune vcm3_i vbn vbp_x vdd vss gm_pair
Xx3b_i outn_q outp_q outp_i outn_i vtune vcm3_i vbn vbp_x vdd vss gm_pair

Xx1a_q n1p_i n1n_i n1p_q n1n_q vtune vcm1_q vbn vbp_x vdd vss gm_pair
Xx1b_q n1p_i n1n_i n1p_q n1n_q vtune vcm1_q vbn vbp_x vdd vss gm_pair
Xxla_q nlp_i nln_i nlp_q nln_q vtune vcml_q vbn vbp_x vdd vss gm_pair
Xxlb_q nlp_i nln_i nlp_q nln_q vtune vcml_q vbn vbp_x vdd vss gm_pair
Xxlc_q nlp_i nln_i nlp_q nln_q vtune vcml_q vbn vbp_x vdd vss gm_pair
Xxld_q nlp_i nln_i nlp_q nln_q vtune vcml_q vbn vbp_x vdd vss gm_pair
Xx3a_q outp_i outn_i outp_q outn_q vtune vcm3_q vbn vbp_x vdd vss gm_pair
Xx3b_q outp_i outn_i outp_q outn_q vtune vcm3_q vbn vbp_x vdd vss gm_pair

* NODE COMMON-MODE LOOPS
Xcm1_i n1p_i n1n_i vref vcm1_i vbn vdd vss cmfb_amp
Xcml_i nlp_i nln_i vref vcml_i vbn vdd vss cmfb_amp
Xcm3_i outp_i outn_i vref vcm3_i vbn vdd vss cmfb_amp
Xcm1_q n1p_q n1n_q vref vcm1_q vbn vdd vss cmfb_amp
Xcml_q nlp_q nln_q vref vcml_q vbn vdd vss cmfb_amp
Xcm3_q outp_q outn_q vref vcm3_q vbn vdd vss cmfb_amp

* NODE CAPACITORS
Xc1_i n1p_i n1n_i lo lo_b mode mode_b vref vdd vss cap_bank_iq_n1
Xcl_i nlp_i nln_i lo lo_b mode mode_b vref vdd vss cap_bank_iq_nl
Xc3_i outp_i outn_i lo lo_b mode mode_b vref vdd vss cap_bank_iq_n3
Xc1_q n1p_q n1n_q lo lo_b mode mode_b vref vdd vss cap_bank_iq_n1
Xcl_q nlp_q nln_q lo lo_b mode mode_b vref vdd vss cap_bank_iq_nl
Xc3_q outp_q outn_q lo lo_b mode mode_b vref vdd vss cap_bank_iq_n3

* TRIM REPLICA
Xrep vinp vinn vthp vthn pre intg chop vtune vref vbn vbp repp repn vdd vss replica

* WIRE ESTIMATES
* per side: the node's own cells, its array, and the run to the other ladder's cross cells
cw_n1p_i n1p_i vss 60f
cw_n1n_i n1n_i vss 60f
cw_nlp_i nlp_i vss 90f
cw_nln_i nln_i vss 90f
cw_outp_i outp_i vss 60f
cw_outn_i outn_i vss 60f
cw_n1p_q n1p_q vss 60f
cw_n1n_q n1n_q vss 60f
cw_nlp_q nlp_q vss 90f
cw_nln_q nln_q vss 90f
cw_outp_q outp_q vss 60f
cw_outn_q outn_q vss 60f
cw_vtune vtune vss 100f
cw_vbp_x vbp_x vss 100f
cw_repp repp vss 15f
cw_repn repn vss 15f

.ends croleap_iq_core
