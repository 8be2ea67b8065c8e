# VERILOG-A MODEL
build: build/croleap.osdi

build/croleap.osdi: model/croleap.va
	mkdir -p build
	openvaf $< -o $@

# RECORDS FROM THE MODEL
# Parameters come from bench model at each corner, so every record follows the transistors of its corner.
MODEL_REVIEW := build/review/model
MODEL_CORNERS := tt slow fast
MODEL_DRIFT_TEMPS := -20,0,27,50,85
MODEL_JOBS ?= 2

.PHONY: model-corners model-fc-code model-response model-drift model-records model-plots

# trim, block runs and model against transistors at each corner
model-corners: $(foreach corner,$(MODEL_CORNERS),$(MODEL_REVIEW)/$(corner).json)

$(MODEL_REVIEW)/%.json: build/croleap.osdi
	mkdir -p $(MODEL_REVIEW)
	signoff sim signoff/croleap.toml model --corner $* --samples 0 --out $(MODEL_REVIEW)/run.$* > $(MODEL_REVIEW)/run.$*.log 2>&1
	@if grep -qE "exited with|gave no value|Error" $(MODEL_REVIEW)/run.$*.log; then cat $(MODEL_REVIEW)/run.$*.log; exit 1; fi
	cp $(MODEL_REVIEW)/run.$*/spec/model/$*/model_parameters.json $@
	grep -E "^model " $(MODEL_REVIEW)/run.$*.log

# cutoff against code, 0 to 31, both ranges, at every corner
model-fc-code: model-corners
	$(PYTHON) benches/model_records.py codes $(MODEL_REVIEW)/fc_code.csv \
		$(foreach corner,$(MODEL_CORNERS),$(MODEL_REVIEW)/$(corner).json) | tee $(MODEL_REVIEW)/fc_code.log

# response and group delay of both ranges at the code that the trim finds at tt
model-response: $(MODEL_REVIEW)/tt.json
	$(PYTHON) benches/model_records.py response $(MODEL_REVIEW)/response.csv $< | tee $(MODEL_REVIEW)/response.log

# drift after a trim at tt: the code found at 27 C held while block runs follow the temperature
model-drift: $(MODEL_REVIEW)/tt.json
	code=$$($(PYTHON) -c "import json, sys; print(json.load(open(sys.argv[1]))['parameters']['code'])" $<); \
	signoff sim signoff/croleap.toml model --corner tt --samples 0 -j $(MODEL_JOBS) --at code=$$code \
		--at temp=$(MODEL_DRIFT_TEMPS) --out $(MODEL_REVIEW)/drift > $(MODEL_REVIEW)/drift.log 2>&1
	@if grep -qE "exited with|gave no value|Error" $(MODEL_REVIEW)/drift.log; then cat $(MODEL_REVIEW)/drift.log; exit 1; fi
	$(PYTHON) benches/model_records.py drift $(MODEL_REVIEW)/drift.csv $(MODEL_REVIEW)/drift/spec/model/*/model_parameters.json \
		| tee $(MODEL_REVIEW)/drift_records.log

model-records: model-fc-code model-response model-drift

# pictures for the datasheet
model-plots: model-fc-code model-response
	$(PYTHON) doc/plot_response.py $(MODEL_REVIEW)/response.csv doc/response.png
	$(PYTHON) doc/plot_fc_code.py $(MODEL_REVIEW)/fc_code.csv doc/fc_code.png
