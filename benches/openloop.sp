* openloop: core and bias with a dc servo, 2 pF array and sampling switch as the only load

vdd vdd 0 {vdd}
ib vdd ibias 10u
.include benches/harness.inc
xvcm vcm 0 vcm_ref
xbias ibias vbn vbd 0 vdd vdd 0 majortrim_bias
xcore vdd 0 gp gn vout vbn vbd 0 0 0 0 0 0 0 vdd vdd majortrim_core
.include benches/openloop.inc
