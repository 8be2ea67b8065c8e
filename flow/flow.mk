# TRIM LOGIC LAYOUT
FLOW_WORK := build/flow
TRIM_LOGIC_GDS := $(FLOW_WORK)/results/sky130hd/croleap_trim/base/6_final.gds
TRIM_LOGIC_SOURCES := rtl/croleap_trim.sv flow/config.mk flow/constraint.sdc flow/run_flow.sh
PLOT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

define run_trim_logic_flow
rm -rf $(FLOW_WORK)
NUM_CORES=2 flow/run_flow.sh $(FLOW_WORK)
endef

.PHONY: flow flow-bench trim-logic-plot

# stock flow into build/flow, always from scratch
flow:
	$(run_trim_logic_flow)

$(TRIM_LOGIC_GDS): $(TRIM_LOGIC_SOURCES)
	$(run_trim_logic_flow)

# the figures of the flow rows, as signoff reads them
flow-bench:
	signoff sim signoff/croleap.toml flow --corner tt --out build/flow-bench

# picture of the routed logic for the documents
trim-logic-plot: $(TRIM_LOGIC_GDS)
	$(PLOT_PYTHON) doc/plot_trim_logic.py $(TRIM_LOGIC_GDS) doc/trim_logic_layout.png
