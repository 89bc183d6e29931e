* model_open: dc gain, slew rate and half-step unit of the core with its loads

vdd vdd 0 {vdd}
ib vdd ibias 10u
.include benches/harness.inc
xvcm vcm 0 vcm_ref
vcal cal 0 0
xbias ibias vbn vbd 0 vdd vdd 0 majortrim_bias
xcore vdd 0 gp gn vout vbn vbd cal 0 0 0 0 0 0 vdd vdd majortrim_core
xload vout vdd 0 sar_load

* feedback resistors into a summing node held at vcm, as the closed loop holds it
xgain rin x vout 0 majortrim_gain
rsig rin ref 50
vref ref 0 0.65
vx x 0 0.65

* dc servo as in the openloop bench, so ac and the short transients see the open loop
* level moves vout off vcm, drive steps gp by a large signal for the slew rate
.param level=0 drive=0
vin gp gq dc 0 ac 1
vstep gq vcm pwl(0 0 10n 0 11n {drive})
vshift vout sv dc {level}
lservo sv gn 1e6
cservo gn 0 1

* the slew transients stop on their first steps (timestep too small, at vbn or at the reference's
* capacitor) after reset re-solves the operating point, at fast_cold without a shunt and at
* slow_cold with the power-down switches unless the step is held to 50 ps. 1 tohm from every node
* to ground moves the slew rates by less than 0.3% at the other corners
.option rshunt=1e12

.control
set num_threads=1
save v(vout) v(gp) v(gn) v(vdd)

* half-step unit, as the input offset that the servo adds when cal turns it on
op
let input_off = v(gn) - v(gp)
let supply = v(vdd)
alter vcal dc = $&supply
op
let half_step_mv = 1.5e3 * (v(gn) - v(gp) - op1.input_off)
print half_step_mv
alter vcal dc = 0

ac lin 1 10 10
let a0_db = db(v(vout))
print a0_db

* slew rate over the middle of the output range, from a settled level at either end
alterparam level=-0.2
alterparam drive=0.2
reset
tran 0.05n 40n 0 0.05n
meas tran rise_low when v(vout)=0.55 rise=1
meas tran rise_high when v(vout)=0.75 rise=1
let slew_rise_v_per_us = 0.2e-6 / (rise_high - rise_low)
print slew_rise_v_per_us
alterparam level=0.2
alterparam drive=-0.2
reset
tran 0.05n 40n 0 0.05n
meas tran fall_high when v(vout)=0.75 fall=1
meas tran fall_low when v(vout)=0.55 fall=1
let slew_fall_v_per_us = 0.2e-6 / (fall_low - fall_high)
print slew_fall_v_per_us
.endc
