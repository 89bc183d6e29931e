include rtl/cosim.mk

.PHONY: all test meas-test signoff sim clean

all: cosim

meas-test:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/majortrim.toml

test: meas-test signoff

clean:
	rm -rf build
