* core_openloop: the core alone with a dc servo, 2 pF array and sampling switch as the only load

vdd vdd 0 {vdd}
.include benches/harness.inc
xvcm vcm 0 vcm_ref

* bias diode at the current density of the line diode in majortrim_bias, without its mirror and
* filters, so the core is the only drawn cell
ib vdd vbn 10u
xmb vbn vbn 0 0 sg13_lv_nmos w=10u l=2u ng=2

xcore vdd 0 gp gn vout vbn vbn 0 0 0 0 0 0 0 vdd vdd majortrim_core
.include benches/openloop.inc
