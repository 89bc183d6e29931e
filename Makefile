include rtl/cosim.mk

SIGNOFF_CONFIG := signoff/majortrim.toml
SIM_DIR        := build/signoff/majortrim.sim.whole/spec/whole/tt

.PHONY: all test meas-test signoff sim plot clean

all: cosim

# whole circuit at typical, nominal devices
sim: all
	signoff sim $(SIGNOFF_CONFIG) whole --corner tt --samples 0
	$(MAKE) plot

plot:
	tclsh scripts/plot_whole.tcl --file $(SIM_DIR)/whole.dat --vdd 1.2 --png build/sim/whole_tt.png

meas-test:
	tclsh tests/run.tcl

signoff: all
	signoff run $(SIGNOFF_CONFIG)

test: meas-test signoff

clean:
	rm -rf build
