# tsuba-drop: cosimulation libraries, synthesis check, own tests and the sign-off run

SHELL := /bin/bash
BUILD := build
COSIM := $(BUILD)/cosim
CONFIG := signoff/tsuba.toml
CORE_CONFIG := signoff/core.toml
PYTHON ?= python3
export TMPDIR := /tmp

RTL := rtl/sequencer.sv rtl/tsuba_cosim.sv
BENCH_RTL := benches/scan_tester.sv benches/bench_cosim.sv

# The whole-circuit benches preset for 16 cycles (the driver charges the storage in about 5) and
# calibrate 64 after it, the last 16 of them fine, which is a quarter of their cost. The 48 coarse
# decisions reach about 9 mV or more at every corner, against 0.1 to 3.6 mV of offset over the
# samples. The 16 fine ones walk only part of a coarse step, so the range flag may end set, and
# the fine calibration periods between measurement periods close the rest.
# The offset bench keeps the full 128 and 256 with 64 fine, which the offset rows are stated for.
SHORT_START := -GPRESET_CYCLES=16 -GFIRST_CAL=64 -GFINE_LAST=16

# The scan tester holds rst_n low for 16 cycles instead of 40: the bench's supply ramps in 100 ns
# and the sensor stays powered down until start, so the longer reset only adds cycles.
TESTER_RESET := -GRESET_CYCLES=16

# vlnggen names its library after the first .v argument, so each one gets a folder and a rename
define vlnggen
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && ngspice vlnggen -- $(1) $(addprefix $(CURDIR)/,$(2)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	mv $(dir $@).so $@
endef

.PHONY: all conversion crossings cosim tools lint synth unit signoff pending test clean

all: conversion

include layout/layout.mk
include model/model.mk
include model/records.mk

# Main job: one nominal whole-circuit conversion at tt with the product's PRESET_CYCLES, FIRST_CAL and
# FINE_LAST, about 2,000 clock cycles. The run log is followed for the progress lines.
MAIN := $(BUILD)/main
conversion: $(COSIM)/main/bench.so layout
	rm -rf $(MAIN) && mkdir -p $(MAIN)
	( while [ ! -f $(MAIN)/spec/conversion/tt/run.log ]; do sleep 2; done; \
	  tail -n +1 -F $(MAIN)/spec/conversion/tt/run.log 2>/dev/null | grep --line-buffered '^progress' ) & \
	follower=$$!; \
	signoff sim $(CONFIG) conversion -D conversion_deck=conversion_main.sp --corner tt --samples 0 \
		--out $(MAIN) > $(MAIN).log 2>&1; status=$$?; \
	kill $$follower 2>/dev/null; pkill -f "tail -n +1 -F $(MAIN)/" 2>/dev/null; \
	grep -h -E '^(conversion|row|SIGNOFF)' $(MAIN).log || tail -n 20 $(MAIN).log; \
	echo "README row whole_conversion: at least 60% of 512 decisions at +/-200 uV take the input's sign"; \
	exit $$status

$(COSIM)/main/bench.so: $(RTL) $(BENCH_RTL)
	$(call vlnggen,$(TESTER_RESET) -GCOUNTED=512 -GMEAS_COUNTED=256 -GPERCENT=1 -GPROGRESS=1 -GTIMEOUT=4000 --top-module bench_cosim,$(RTL) $(BENCH_RTL))

cosim: $(COSIM)/sequencer/tsuba_cosim.so $(COSIM)/whole/bench.so $(COSIM)/conversion/bench.so

$(COSIM)/sequencer/tsuba_cosim.so: $(RTL)
	$(call vlnggen,--top-module tsuba_cosim,$(RTL))

$(COSIM)/whole/bench.so: $(RTL) $(BENCH_RTL)
	$(call vlnggen,$(SHORT_START) $(TESTER_RESET) -GCOUNTED=64 -GMEAS_COUNTED=64 --top-module bench_cosim,$(RTL) $(BENCH_RTL))

$(COSIM)/conversion/bench.so: $(RTL) $(BENCH_RTL)
	$(call vlnggen,$(SHORT_START) $(TESTER_RESET) -GCOUNTED=512 -GMEAS_COUNTED=256 -GPERCENT=1 --top-module bench_cosim,$(RTL) $(BENCH_RTL))

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI; the
# table of results is kept in doc/design_notes.rst.
CROSSINGS := ff_low_hot,ss_cold,tt_rc_high,tt_rc_low,ss_rc_low,ff_rc_high
crossings: cosim layout
	signoff sim benches/crossings.toml preamp_op decision noise pump supply powerdown --corner $(CROSSINGS) \
		--samples 0 --out $(BUILD)/crossings

# every tool that the checks use; a missing one stops the run with a hint rather than a skip
TOOLS := ngspice verilator iverilog vvp yosys openroad signoff patch g++
tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "missing kit: PDK_ROOT must hold sky130A" >&2; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "missing flow: FLOW_HOME must hold OpenROAD-flow-scripts" >&2; exit 1; }
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || { echo "missing pytest for $(PYTHON):" \
		"python3 -m pip install pytest, or apt-get install python3-pytest on Debian's Python" >&2; exit 1; }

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

signoff: cosim layout model-bench
	signoff run $(CORE_CONFIG); core=$$?; signoff run $(CONFIG); sensor=$$?; exit $$((core | sensor))

pending:
	@echo "signoff/pending: rows, cells and faults not yet met"
	@cat signoff/pending

test: tools cosim layout model-bench lint synth unit
	signoff run $(CORE_CONFIG); core=$$?; signoff run $(CONFIG); sensor=$$?; \
		$(MAKE) --no-print-directory pending; exit $$((core | sensor))

clean:
	rm -rf $(BUILD)
