# TRIM SEARCH PICTURE
# one search at tt on the schematic core, recorded by bench trim_record
TRIM_RECORD := build/review/trim_record

.PHONY: trim-search-plot

trim-search-plot: build
	mkdir -p build/review
	rm -rf $(TRIM_RECORD)
	signoff sim signoff/review/records.toml trim_record --corner tt --out $(TRIM_RECORD) > build/review/trim_record.tt.log 2>&1 \
		|| { cat build/review/trim_record.tt.log; exit 1; }
	@if grep -qE "exited with|gave no value|Error" build/review/trim_record.tt.log; then cat build/review/trim_record.tt.log; exit 1; fi
	grep -E "^trim_record " build/review/trim_record.tt.log
	cp $(TRIM_RECORD)/spec/trim_record/tt/trim_record.csv build/review/trim_record.tt.csv
	$(PYTHON) doc/plot_trim_search.py build/review/trim_record.tt.csv doc/trim_search.png
