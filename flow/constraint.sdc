# CLOCK
create_clock -name clk -period 500 [get_ports clk]

# CLK may run at 45 to 55% duty, which moves the falling edge by up to 25 ns.
# The half-period paths into and out of the falling-edge cmp_clk register carry
# it as setup uncertainty.
set_clock_uncertainty -setup 25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs] ;# two buf_2 inputs and their wire

# CMP_OUT
# The comparator is clocked through cmp_clk on the falling edge and its answer
# is read on the next rising edge in DECIDE. The 20 ns cover the buffers on
# both sides and the StrongARM's decision.
set_input_delay -clock clk -clock_fall -max 20 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -min 1 [get_ports cmp_out]

# CAL
# CAL is asynchronous to CLK and only sets the two-flop synchroniser, whose
# release is retimed inside, so its recovery and removal are not timed. The
# bound keeps the set wire short.
set_input_delay -clock clk 0 [get_ports cal]
set_max_delay -ignore_clock_latency 10 -from [get_ports cal]
set_false_path -hold -from [get_ports cal]

# OUTPUTS
# Every output drives a buf_2 into the DAC, the replica's switches or the
# comparator's clock, and none of them is read back by CLK. A tenth of the
# period is left outside for the buffers and the wire.
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
