# real-number model with the calibration fsm, built by verilator for the model bench

VERILATOR      ?= verilator
MODEL_DIR      := build/model
MODEL_BINARY   := $(MODEL_DIR)/majortrim_model
MODEL_SOURCES  := model/majortrim_amp.sv rtl/majortrim_cal.sv model/majortrim_model_bench.sv

.PHONY: model model-plot
model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES) model/model.mk
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	$(VERILATOR) --binary --timing -Wall $(VERILATOR_SPEED) --top-module majortrim_model_bench \
	  -Mdir $(MODEL_DIR)/obj -o majortrim_model $(MODEL_SOURCES) > $(MODEL_DIR)/verilator.log 2>&1 \
	  || { cat $(MODEL_DIR)/verilator.log; exit 1; }
	mv $(MODEL_DIR)/obj/majortrim_model $@

# the model against the transistors for the settle step at typical, for the datasheet.
# signoff sim exits with 1 on a missed row, so its status is not used. signoff empties the run
# folder first, so the plot fails unless this run wrote both records.
MODEL_RUN      := build/signoff/majortrim.sim.model/spec/model/tt

model-plot: setup all
	-signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0
	tclsh scripts/plot_model.tcl --transistors $(MODEL_RUN)/model_step.dat \
	  --model $(MODEL_RUN)/amp_step.dat --png build/sim/model_tt.png
