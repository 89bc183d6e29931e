include rtl/cosim.mk

SIGNOFF_CONFIG := signoff/majortrim.toml
SIGNOFF_ALL    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR        := build/signoff/majortrim.sim.whole/spec/whole/tt

.PHONY: all test meas-test signoff sim plot clean layout layout-png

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

test: layout meas-test signoff

clean:
	rm -rf build

# drawn core: magic builds the .mag and gds, then EXTBlock is added around the rppd
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout

layout: $(LAYOUT_DIR)/majortrim_core.gds

# magic exits with 0 after a script error, so its log is searched and the gds must be new
$(LAYOUT_DIR)/majortrim_core.gds: layout/majortrim_core.tcl layout/extblock.py
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/majortrim_core.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	! grep -E 'Error|must be' $(LAYOUT_DIR)/magic.log
	test -f $@ && test -f $(LAYOUT_DIR)/majortrim_core.mag
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: doc/majortrim_core_layout.png

doc/majortrim_core_layout.png: $(LAYOUT_DIR)/majortrim_core.gds layout/plot.py
	klayout -b -r layout/plot.py -rd gds=$< -rd png=$@
