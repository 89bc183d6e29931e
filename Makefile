SHELL := /bin/bash

# the model's random steps and sweep and the fsm bench run about 1.6 times as fast at -O2 as at
# verilator's default -Os, with the same figures
VERILATOR_SPEED := -O3 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"

include rtl/cosim.mk
include benches/logic.mk
include flow/flow.mk
include model/model.mk

SIGNOFF_CONFIG := signoff/majortrim.toml
SIGNOFF_ALL    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR        := build/signoff/majortrim.sim.whole/spec/whole/tt

# debian packages behind the targets, as command:package
PACKAGES       := make:make g++:g++ tclsh:tcl gnuplot:gnuplot-nox

.PHONY: all setup test meas-test signoff sim plot crossings mismatch clean layout layout-rules layout-png tables plots schematic-run macro-check

all: cosim model layout fsm

# installs only what is missing, so a machine that has everything needs no root and no network
setup:
	@missing=""; \
	for pair in $(PACKAGES); do \
	  command -v $${pair%%:*} > /dev/null || missing="$$missing $${pair#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" != 0 ]; then echo "setup: missing packages:$$missing; run make setup as root"; exit 1; fi; \
	  echo "setup: installing$$missing"; \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -q && apt-get install -y -q $$missing; \
	fi; \
	for pair in $(PACKAGES); do \
	  command -v $${pair%%:*} > /dev/null || { echo "setup: $${pair%%:*} is still missing"; exit 1; }; \
	done

# whole circuit at typical, nominal devices
sim: setup all
	signoff sim $(SIGNOFF_CONFIG) whole --corner tt --samples 0
	$(MAKE) plot

plot:
	tclsh scripts/plot_whole.tcl --file $(SIM_DIR)/whole.dat --vdd 1.2 --png build/sim/whole_tt.png

meas-test:
	tclsh tests/run.tcl

# only PASS, or OPEN with every failure on signoff/pending, counts as green. the cpu time of
# each configuration is that of signoff and every process it waited for
signoff: all
	@mkdir -p build
	@for config in $(SIGNOFF_ALL); do \
	  name=$$(basename $$config .toml); \
	  log=build/$$name.signoff.log; \
	  TIMEFORMAT="$$config: %U s user, %S s system, %R s wall"; \
	  { time signoff run $$config 2>&1 | tee $$log; } 2> build/$$name.cpu.txt; \
	  cat build/$$name.cpu.txt; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "$$config: not green"; exit 1; }; \
	done

test: setup layout-rules meas-test signoff macro-check

# the macro's settling, extracted flat, within 5% of the same bench with each leaf extracted alone
macro-check:
	tclsh scripts/macro_settle.tcl --macro build/signoff/top --leaves build/signoff/majortrim --limit 5 \
	  > build/macro_settle.txt && cat build/macro_settle.txt

# sweeps beyond sign-off, kept out of signoff/ so that CI never runs them
# SWEEP_CORNERS (names with commas between them) and SWEEP_SAMPLES shorten a trial run
SWEEP_JOBS     ?= 2
SWEEP_CORNERS  ?=
SWEEP_SAMPLES  ?=
SWEEP_COMMAND   = make $@$(if $(SWEEP_CORNERS), SWEEP_CORNERS=$(SWEEP_CORNERS))$(if $(SWEEP_SAMPLES), SWEEP_SAMPLES=$(SWEEP_SAMPLES))

# a trial goes through signoff sim, the only command that takes fewer corners or samples than the
# configuration, on the benches that the rows' figures name, and its tables stay in build/sweeps
SWEEP_TRIAL     = $(SWEEP_CORNERS)$(SWEEP_SAMPLES)
SWEEP_RUN       = $(if $(SWEEP_TRIAL),signoff sim sweeps/$@.toml \
                  $$(sed -n 's/^figure = "\([^.]*\)\..*/\1/p' sweeps/$@.toml | sort -u) \
                  $(if $(SWEEP_CORNERS),--corner $(SWEEP_CORNERS)) $(if $(SWEEP_SAMPLES),--samples $(SWEEP_SAMPLES)),\
                  signoff run sweeps/$@.toml --only spec)

# signoff fails the run on a missed row, which a sweep only reports, so its status is not used.
# the table script fails instead unless every row has a value at every corner and sample.
crossings mismatch: setup all
	rm -rf build/signoff/$@
	@mkdir -p build/sweeps
	$(SWEEP_RUN) -j $(SWEEP_JOBS) --out build/signoff/$@ 2>&1 | tee build/sweeps/$@.log
	tclsh scripts/sweep.tcl $@ --config sweeps/$@.toml --run build/signoff/$@ \
	  --corners "$(SWEEP_CORNERS)" --samples "$(SWEEP_SAMPLES)" --command "$(SWEEP_COMMAND)" \
	  --doc $(if $(SWEEP_TRIAL),build/sweeps,doc)

# the same configuration with every block simulated from its schematic, for the rows by view
schematic-run:
	tclsh scripts/schematic_config.tcl signoff/majortrim.toml build/schematic
	signoff run build/schematic/majortrim_schematic.toml --only spec

# the datasheet's tables from the last sign-off run of signoff/majortrim.toml, and every row from
# that run and the last schematic run side by side in the datasheet and the README
tables:
	tclsh scripts/signoff_tables.tcl --run build/signoff/majortrim --out doc/signoff.rst.inc \
	  --date "$$(date -u -r build/signoff/majortrim/report.json '+%Y-%m-%d %H:%M')"
	tclsh scripts/view_tables.tcl --layout build/signoff/majortrim --schematic build/signoff/majortrim_schematic \
	  --rst doc/views.rst.inc --readme README.md

clean:
	rm -rf build

# drawn blocks: magic builds each .mag and gds, then EXTBlock is added around the rppd
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout
LEAVES     := majortrim_core majortrim_bias majortrim_gain majortrim_calsw majortrim_detect majortrim_pdgate
DRAWN      := $(foreach leaf,$(LEAVES),$(if $(wildcard layout/$(leaf).tcl),$(leaf)))
# the cells that hold an rppd resistor, and the macro that holds those cells
RPPD_CELLS := majortrim_core majortrim_bias majortrim_gain majortrim_top

layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds) $(LAYOUT_DIR)/majortrim_top.gds

$(LAYOUT_DIR)/majortrim_top.gds: $(LEAVES:%=$(LAYOUT_DIR)/%.gds)

# magic exits with 0 after a script error, so its log is searched and the gds must be new
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	mkdir -p $(LAYOUT_DIR)
	rm -f $@ $(LAYOUT_DIR)/$*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	! grep -E 'Error|must be' $(LAYOUT_DIR)/$*.log
	test -f $@ && test -f $(LAYOUT_DIR)/$*.mag
	$(if $(filter $*,$(RPPD_CELLS)),$(PYTHON_EXE) layout/extblock.py $@)

# the project's own measure of the substrate-tie distance and the wide-metal spaces; the kit's
# drc in signoff stays the judge of both rules
layout-rules: layout
	tclsh layout/rules.tcl $(LAYOUT_DIR)/majortrim_top.mag | tee $(LAYOUT_DIR)/rules.txt

# the layout plots and the macro's pin table for the datasheet
layout-png: doc/majortrim_core_layout.png doc/majortrim_top_layout.png doc/macro_pins.rst.inc

doc/macro_pins.rst.inc: $(LAYOUT_DIR)/majortrim_top.gds layout/pins.py
	$(PYTHON_EXE) layout/pins.py $< $@

doc/%_layout.png: $(LAYOUT_DIR)/%.gds layout/plot.py
	klayout -b -r layout/plot.py -rd gds=$< -rd png=$@

# the datasheet's curves at tt from the last sign-off run of signoff/majortrim.toml
plots:
	tclsh scripts/plot_curves.tcl --run build/signoff/majortrim --out doc
