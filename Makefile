include rtl/cosim.mk

SIGNOFF_CONFIG := signoff/majortrim.toml
SIGNOFF_ALL    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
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

# only PASS, or OPEN with every failure on signoff/pending, counts as green
signoff: all
	@mkdir -p build
	@for config in $(SIGNOFF_ALL); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "$$config: not green"; exit 1; }; \
	done

test: meas-test signoff

clean:
	rm -rf build
