PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test pytest signoff tt clean

all: build

include rtl/rtl.mk

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test: build pytest signoff

# main job at the typical corner: power-up, trim and filtering on transistors
tt: build
	signoff sim signoff/croleap.toml system --corner tt

clean:
	rm -rf build
