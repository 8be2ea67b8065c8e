# TRIM LOGIC
TRIM_RTL := rtl/croleap_trim_cosim.sv rtl/croleap_trim.sv
TRIM_COSIM_DIR := build/vlnggen

.PHONY: build logic-cases

build: build/croleap_trim_cosim.so

# vlnggen names its output after the first .v file and finds none among .sv
# sources, so it writes ".so" and "_obj_dir" in the folder it runs in. It is
# run in a folder of its own and the library is renamed.
build/croleap_trim_cosim.so: $(TRIM_RTL)
	rm -rf $(TRIM_COSIM_DIR)
	mkdir -p $(TRIM_COSIM_DIR)
	cd $(TRIM_COSIM_DIR) && ngspice -n vlnggen -- --top-module croleap_trim_cosim \
		$(addprefix ../../,$(TRIM_RTL)) > vlnggen.log 2>&1
	test -f $(TRIM_COSIM_DIR)/.so || { cat $(TRIM_COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(TRIM_COSIM_DIR)/.so $@

# LOGIC CASES
TRIM_CASES := tests/cases/trim_cal_restart_tb.sv

logic-cases: build/trim_cases.vvp
	vvp -n build/trim_cases.vvp

build/trim_cases.vvp: $(TRIM_CASES) rtl/croleap_trim.sv
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s trim_cal_restart_tb $^

# LOGIC BENCH
# The closed-loop bench and the reset test outside signoff, built in build/logic.
.PHONY: logic-bench

logic-bench:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py
