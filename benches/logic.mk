# self-checking fsm bench around the real-number model, built by verilator

VERILATOR     ?= verilator
FSM_DIR       := build/fsm
FSM_TOP       := majortrim_cal_tb
FSM_SOURCES   := benches/majortrim_cal_tb.sv rtl/majortrim_cal.sv model/majortrim_amp.sv
FSM_BENCH     := $(FSM_DIR)/$(FSM_TOP)
FSM_VFLAGS    := --binary --timing -j 2 $(VERILATOR_SPEED) --top-module $(FSM_TOP)

.PHONY: fsm
fsm: $(FSM_BENCH)

$(FSM_BENCH): $(FSM_SOURCES) benches/logic.mk
	rm -rf $(FSM_DIR)
	mkdir -p $(FSM_DIR)
	$(VERILATOR) $(FSM_VFLAGS) -Mdir $(FSM_DIR)/obj -o ../$(FSM_TOP) $(FSM_SOURCES) > $(FSM_DIR)/verilator.log 2>&1 \
	  || { cat $(FSM_DIR)/verilator.log; exit 1; }
