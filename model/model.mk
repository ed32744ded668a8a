# Real-number model: the Verilator testbench that the model bench runs, and a short run of it

MODEL_BUILD := build/model
MODEL_SOURCES := model/model_bench.sv model/tsuba_model.sv rtl/sequencer.sv
CORNER ?= tt
MODEL_PARAMS ?= model/params_$(CORNER).txt

.PHONY: model model-bench

model-bench: $(MODEL_BUILD)/model_bench

$(MODEL_BUILD)/model_bench: $(MODEL_SOURCES)
	rm -rf $(MODEL_BUILD) && mkdir -p $(MODEL_BUILD)
	verilator --binary --timing --timescale 1ns/1ps --build-jobs 2 --top-module model_bench \
		--Mdir $(MODEL_BUILD)/obj -o ../model_bench $(MODEL_SOURCES) > $(MODEL_BUILD)/verilator.log 2>&1 \
		|| { tail -n 30 $(MODEL_BUILD)/verilator.log; exit 1; }

# One conversion of 2^16 counted decisions each at 0 and +/-20 uV, with the committed parameters of
# CORNER (tt, ss_cold, ss_hot or ff_hot), or with those of a model bench run given as MODEL_PARAMS
# (its model_params.txt).
model: $(MODEL_BUILD)/model_bench
	@test -f $(MODEL_PARAMS) || { echo "model: no parameter file $(MODEL_PARAMS)"; exit 1; }
	$(MODEL_BUILD)/model_bench +model_params=$(MODEL_PARAMS) +demo
