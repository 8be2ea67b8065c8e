PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test pytest signoff bench-times tt clean

all: build

include rtl/rtl.mk
include flow/flow.mk
include model/model.mk
include doc/doc.mk

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
		$(MAKE) --no-print-directory bench-times CONFIG=$$(basename $$config .toml); \
	done; exit $$status

# ngspice wall time of every command-bench run of the last signoff run, from the figures each run printed
bench-times:
	@for log in build/signoff/$(CONFIG)/spec/*/*/command.log; do \
		[ -f "$$log" ] || continue; \
		awk -v run="$$(dirname $${log#build/signoff/$(CONFIG)/spec/})" \
			'/_seconds = / { total += $$3; parts = parts " " $$1 "=" $$3 } END { if (total) printf "%-48s %7.1f s  %s\n", run, total, parts }' "$$log"; \
	done

test: build pytest signoff

# main job at the typical corner: power-up, trim and filtering on transistors
tt: build
	signoff sim signoff/croleap.toml system --corner tt

clean:
	rm -rf build

# RUNS OUTSIDE CI
# Each writes its log to build/review/; results are copied into doc/runs.rst by hand.
REVIEW_RUNS := \
	replica_trip:tt gm_cell_dc:tt gm_cell_ac:tt gm_cell_ac:slow gm_cell_ac:fast \
	bias:tt trim_dac:tt strongarm:tt cap_bank:tt cap_bank:slow cap_bank:fast \
	trim_cm_high_reported:tt trim_cm_low_reported:tt

.PHONY: review-runs gm-code-plot
review-runs: build
	mkdir -p build/review
	@for run in $(REVIEW_RUNS); do \
		bench=$${run%%:*}; corner=$${run##*:}; \
		echo "== $$bench at $$corner"; \
		signoff sim signoff/croleap.toml $$bench --corner $$corner > build/review/$$bench.$$corner.log 2>&1; \
		if grep -qE "Error|failed|gave no value" build/review/$$bench.$$corner.log; then cat build/review/$$bench.$$corner.log; exit 1; fi; grep -E "^$$bench " build/review/$$bench.$$corner.log; \
	done

# Gm against the trim code at tt and at the two range corners
gm-code-plot: build
	mkdir -p build/review
	signoff sim signoff/croleap.toml gm_code --corner tt > build/review/gm_code.tt.log 2>&1
	cp build/signoff/croleap.sim.gm_code/spec/gm_code/tt/gm_code.csv build/review/gm_code.tt.csv
	signoff sim signoff/croleap.toml gm_code --corner slow --at temp=85 > build/review/gm_code.slow_hot.log 2>&1
	cp build/signoff/croleap.sim.gm_code/spec/gm_code/*/gm_code.csv build/review/gm_code.slow_hot.csv
	signoff sim signoff/croleap.toml gm_code --corner fast --at temp=-20 > build/review/gm_code.fast_cold.log 2>&1
	cp build/signoff/croleap.sim.gm_code/spec/gm_code/*/gm_code.csv build/review/gm_code.fast_cold.csv
	$(PYTHON) doc/plot_gm_code.py build/review doc/gm_code.png

# LAYOUT
.PHONY: layout
signoff: layout

layout:
	mkdir -p build/layout
	$(PYTHON) layout/croleap_core.py

# picture of the drawn core for the documents
.PHONY: layout-plot
layout-plot: layout
	$(PYTHON) doc/plot_layout.py doc/layout.png
