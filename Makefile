# tsuba-drop: cosimulation libraries, synthesis check, own tests and the sign-off run

SHELL := /bin/bash
BUILD := build
COSIM := $(BUILD)/cosim
CONFIG := signoff/tsuba.toml
PYTHON ?= python3
export TMPDIR := /tmp

RTL := rtl/sequencer.sv rtl/tsuba_cosim.sv
BENCH_RTL := benches/scan_tester.sv benches/bench_cosim.sv

# The whole-circuit benches preset for 16 cycles (the driver charges the storage in about 5) and
# calibrate 128 after it, the last 32 of them fine, to halve their cost.
# The offset bench keeps the full 128 and 256 with 64 fine, which the offset rows are stated for.
SHORT_START := -GPRESET_CYCLES=16 -GFIRST_CAL=128 -GFINE_LAST=32

# vlnggen names its library after the first .v argument, so each one gets a folder and a rename
define vlnggen
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && ngspice vlnggen -- $(1) $(addprefix $(CURDIR)/,$(2)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	mv $(dir $@).so $@
endef

.PHONY: all conversion cosim lint synth unit signoff pending test clean

all: conversion

# main job: one whole-circuit conversion at the typical corner
conversion: cosim
	signoff sim $(CONFIG) conversion --corner tt

cosim: $(COSIM)/sequencer/tsuba_cosim.so $(COSIM)/whole/bench.so $(COSIM)/conversion/bench.so

$(COSIM)/sequencer/tsuba_cosim.so: $(RTL)
	$(call vlnggen,--top-module tsuba_cosim,$(RTL))

$(COSIM)/whole/bench.so: $(RTL) $(BENCH_RTL)
	$(call vlnggen,$(SHORT_START) -GCOUNTED=64 -GMEAS_COUNTED=64 --top-module bench_cosim,$(RTL) $(BENCH_RTL))

$(COSIM)/conversion/bench.so: $(RTL) $(BENCH_RTL)
	$(call vlnggen,$(SHORT_START) -GCOUNTED=512 -GMEAS_COUNTED=256 -GPERCENT=1 --top-module bench_cosim,$(RTL) $(BENCH_RTL))

lint:
	verilator --lint-only -Wall --top-module sequencer rtl/sequencer.sv
	verilator --lint-only -Wall --top-module tsuba_cosim $(RTL)

synth: $(BUILD)/synth/sequencer.v

$(BUILD)/synth/sequencer.v: rtl/sequencer.sv
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/synth/yosys.log -p "read_slang rtl/sequencer.sv; synth -top sequencer; \
		select -assert-none t:\$$dlatch t:\$$_DLATCH_*; check -assert; stat; write_verilog -noattr $@"

unit:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending: rows, cells and faults not yet met"
	@cat signoff/pending

test: cosim lint synth unit
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
