.subckt trim_logic clk cal cmp_out trim0 trim1 trim2 trim3 trim4 pre intg chop cmp_clk vdd vss

* INPUT BRIDGES
ainputs [%vd(cmp_out vss) %vd(cal vss) %vd(clk vss)] [cmp_out_digital cal_digital clk_digital] trim_logic_input
.model trim_logic_input adc_bridge in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p

* RTL THROUGH VERILATOR
* The including deck sets trim_logic_library to the vlnggen library
* (build/croleap_trim_cosim.so), because d_cosim resolves a relative
* path against the folder that ngspice runs in. The shim maps the bits of
* each vector MSB first, so the nodes run from cmp_out and cmp_clk down.
alogic [cmp_out_digital cal_digital clk_digital]
+ [cmp_clk_digital chop_digital intg_digital pre_digital
+  trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital] trim_logic_rtl
.model trim_logic_rtl d_cosim simulation={trim_logic_library} delay=100p

* OUTPUT BRIDGES
aoutputs [cmp_clk_digital chop_digital intg_digital pre_digital
+  trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital]
+ [%vd(cmp_clk vss) %vd(chop vss) %vd(intg vss) %vd(pre vss)
+  %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)] trim_logic_output
.model trim_logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends
