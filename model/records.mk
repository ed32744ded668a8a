# Long records on the model and the datasheet's plots, outside CI

RECORDS_BUILD := build/records
RECORDS_SOURCES := model/records_bench.sv model/model_bench.sv model/tsuba_model.sv rtl/sequencer.sv
PARAMS ?= model/params_tt.txt
STEP_PARAMS ?= $(wildcard model/params_*.txt)
PYTHON ?= python3

.PHONY: records-bench record-transfer record-resolution record-residual plots

records-bench: $(RECORDS_BUILD)/records_bench

$(RECORDS_BUILD)/records_bench: $(RECORDS_SOURCES)
	rm -rf $(RECORDS_BUILD)/obj && mkdir -p $(RECORDS_BUILD)
	verilator --binary --timing --timescale 1ns/1ps --build-jobs 2 --top-module records_bench \
		--Mdir $(RECORDS_BUILD)/obj -o ../records_bench $(RECORDS_SOURCES) > $(RECORDS_BUILD)/verilator.log 2>&1 \
		|| { tail -n 30 $(RECORDS_BUILD)/verilator.log; exit 1; }

# The old CSV goes first, so a failed run leaves none for the plots.
define run_record
	rm -f $(RECORDS_BUILD)/$(1).csv
	$(RECORDS_BUILD)/records_bench +model_params=$(PARAMS) +record=$(1) +csv=$(RECORDS_BUILD)/$(1).csv \
		> $(RECORDS_BUILD)/$(1).log 2>&1 || { tail -n 20 $(RECORDS_BUILD)/$(1).log; exit 1; }
	$(PYTHON) doc/records.py $(1) $(RECORDS_BUILD)/$(1).csv
	@grep -h -E '^- Verilator: (\$$finish|cpu)' $(RECORDS_BUILD)/$(1).log
endef

# 41 inputs over +/-1 mV, one conversion of 2^16 each, counts of the A and B phases beside the total
record-transfer: $(RECORDS_BUILD)/records_bench
	$(call run_record,transfer)

# 32 zero-input samples and the slope at +/-20 uV for N = 2^10 to 2^20, about 70 s
record-resolution: $(RECORDS_BUILD)/records_bench
	$(call run_record,resolution)

# first calibration from offsets of 4, 12 and 20 mV, 1,000 seeds each
record-residual: $(RECORDS_BUILD)/records_bench
	$(call run_record,residual)

# PNGs and doc/records.rst from the three CSVs and the step tables of STEP_PARAMS
plots:
	$(PYTHON) doc/plots.py --records $(RECORDS_BUILD) --doc doc $(STEP_PARAMS)
