# calibration fsm for ngspice d_cosim, built by verilator through ngspice's vlnggen script

NGSPICE        ?= ngspice
COSIM_DIR      := build/cosim
COSIM_TOP      := majortrim_cal_cosim
COSIM_SOURCES  := rtl/majortrim_cal.sv rtl/majortrim_cal_cosim.sv
COSIM_LIBRARY  := $(COSIM_DIR)/$(COSIM_TOP).so
COSIM_WORK     := $(COSIM_DIR)/vlnggen
COSIM_VFLAGS   := -Wall --top-module $(COSIM_TOP)

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its products after the first argument ending in .v and falls back to an empty
# name (.so and _obj_dir) for .sv sources, so it runs in a fresh directory and the library is
# renamed. ngspice exits with 0 even when verilator fails, so the library itself is checked.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) vlnggen -- $(COSIM_VFLAGS) $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; exit 1; }
	mv $(COSIM_WORK)/.so $@
