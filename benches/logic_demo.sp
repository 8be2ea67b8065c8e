Croleap trim logic through d_cosim with kit buffers at the boundary

.param trim_logic_library="$ROOT/build/croleap_trim_cosim.so"
.param target=21
.include $ROOT/cells/trim_logic.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND CAL
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_source clock_pin 50
xclock clock_pin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vcal cal_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rcal cal_source cal_pin 50
xcal cal_pin 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* LOGIC
xlogic clk cal cmp_out trim0_logic trim1_logic trim2_logic trim3_logic trim4_logic
+ pre_logic intg_logic chop_logic cmp_clk_logic vdd 0 trim_logic

* OUTPUT BUFFERS
xtrim0 trim0_logic 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_logic 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_logic 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim3 trim3_logic 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim4 trim4_logic 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xpre pre_logic 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xintg intg_logic 0 0 vdd vdd intg sky130_fd_sc_hd__buf_2
xchop chop_logic 0 0 vdd vdd chop sky130_fd_sc_hd__buf_2
xcmp_clk cmp_clk_logic 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
cpre pre 0 10f
cintg intg 0 10f
cchop chop 0 10f
ccmp_clk cmp_clk 0 10f

* COMPARATOR STAND-IN
* High while the code on the buffered TRIM pins exceeds the target. The
* tanh keeps the source smooth for the step control.
bcomparator comparator_source 0 v={vdd/2*(1+tanh(20*((16*v(trim4)+8*v(trim3)+4*v(trim2)
+ +2*v(trim1)+v(trim0))/vdd-target-0.5)))}
rcomparator comparator_source comparator_pin 50
xcomparator comparator_pin 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_2

.control
save vdd clk cal cmp_out trim0 trim1 trim2 trim3 trim4 pre intg chop cmp_clk
tran 2n 20u
let last = length(time) - 1
let supply = v(vdd)[last]
let code = 0
let weight = 1
foreach pin trim0 trim1 trim2 trim3 trim4
  let code = code + weight*(v($pin)[last] gt supply/2)
  let weight = 2*weight
end

* d_cosim only prints a message when the library is missing, and the run
* goes on with every logic output low, so PRE, high in reset, is checked.
if vecmax(v(pre)) < supply/2
  echo error: trim logic library not loaded
  quit 1
end
echo code = $&code
.endc
.end
