* wake: vout from power-down back to its settled level, the code held

vdd vdd 0 {vdd}
* ibias and the logic have their own supplies, so i(vdd) is the driver's alone
vlogic vlogic 0 {vdd}
vib vib 0 {vdd}
.param ibias_scale=1
xib ibias vib 0 ibias_source iref={10u*ibias_scale}
xvcm vcm 0 vcm_ref
.include benches/harness.inc
vsig sig 0 0.75
rsig sig vin 50

* pd high from the start, so every node begins at its power-down level, and low at 0.5 us.
* a 20 ns pulse at 1.5 us, shorter than the wake-up
vpd pdsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.5u 0 1.501u {vdd} 1.52u {vdd} 1.521u 0)
xpd pd pdsrc vlogic 0 sg13g2_buf_1

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det pd majortrim_top
.include circuits/majortrim_top.sp
xlogic t0 t1 t2 t3 t4 t5 cal preset vlogic 0 static_logic code=63
xload vout vdd 0 sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vout) i(vdd)
tran 1n 2.5u 0 1n
wrdata wake.dat v(vout) i(vdd)
meas tran pulse_low min v(vout) from=1.5u to=2.5u
let pulse_vout_min_v = pulse_low
print pulse_vout_min_v

* ibias 10% low, the first wake-up only
alterparam ibias_scale=0.9
reset
tran 1n 1.5u 0 1n
wrdata wake_low.dat v(vout) i(vdd)
.endc
