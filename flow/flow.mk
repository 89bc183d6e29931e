# calibration fsm through the stock openroad flow, which the flow bench also runs

FLOW_GDS := build/flow/results/ihp-sg13g2/majortrim_cal/base/6_final.gds

.PHONY: flow flow-png
flow:
	tclsh flow/run.tcl

flow-png: doc/majortrim_cal_flow.png

$(FLOW_GDS): rtl/majortrim_cal.sv $(filter-out flow/flow.mk flow/plot.py,$(wildcard flow/*))
	tclsh flow/run.tcl

doc/majortrim_cal_flow.png: $(FLOW_GDS) flow/plot.py
	klayout -b -r flow/plot.py -rd gds=$< -rd png=$@
