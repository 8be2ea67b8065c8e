.subckt croleap_iq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vref iref clk cal range mode
+ trim0 trim1 trim2 trim3 trim4 vdd vss

* ANALOG
Xbias iref vref vbn vbp vs_rep vthp vinp vinn vthn vdd vss bias
Xdac b0 b1 b2 b3 b4 vbp vs_rep vtune vdd vss trim_dac
Xcross vbp md md_b vbp_x vdd vss cross_bias
Xcore inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q lo lo_b md md_b vtune vref vbn vbp vbp_x
+ vinp vinn vthp vthn pre intg chop repp repn vdd vss croleap_iq_core
Xcmp repp repn vthp vthn cmp_clk cmp_p cmp_n vbn vbp vdd vss strongarm

* LOGIC INPUTS
Xbclk clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__buf_2
Xbcal cal vss vss vdd vdd cal_logic sky130_fd_sc_hd__buf_2
Xbcmp cmp_p vss vss vdd vdd cmp_logic sky130_fd_sc_hd__buf_2

* TRIM LOGIC
Xlogic clk_logic cal_logic cmp_logic t0 t1 t2 t3 t4 pre_logic intg_logic chop_logic cmp_clk_logic vdd vss trim_logic

* LOGIC OUTPUTS
Xbpre pre_logic vss vss vdd vdd pre sky130_fd_sc_hd__buf_2
Xbintg intg_logic vss vss vdd vdd intg sky130_fd_sc_hd__buf_2
Xbchop chop_logic vss vss vdd vdd chop sky130_fd_sc_hd__buf_2
Xbcmpclk cmp_clk_logic vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
Xbb0 t0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbb1 t1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbb2 t2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbb3 t3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbb4 t4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
* separate pin drivers keep the pin load off the DAC bits
Xbt0 t0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbt1 t1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbt2 t2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbt3 t3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbt4 t4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2

* RANGE SELECT
Xblo range vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
Xblob range vss vss vdd vdd lo_b sky130_fd_sc_hd__inv_2

* MODE SELECT
Xbmd mode vss vss vdd vdd md sky130_fd_sc_hd__buf_2
Xbmdb mode vss vss vdd vdd md_b sky130_fd_sc_hd__inv_2

* WIRE ESTIMATES
cw_pre pre vss 30f
cw_intg intg vss 30f
cw_chop chop vss 30f
cw_cmp_clk cmp_clk vss 20f
cw_lo lo vss 50f
cw_lo_b lo_b vss 50f
cw_md md vss 80f
cw_md_b md_b vss 80f
cw_b0 b0 vss 10f
cw_b1 b1 vss 10f
cw_b2 b2 vss 10f
cw_b3 b3 vss 10f
cw_b4 b4 vss 10f
cw_repp repp vss 10f
cw_repn repn vss 10f
.ends croleap_iq
