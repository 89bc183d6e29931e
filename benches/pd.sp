* pd: supply current of the driver in power-down, entered in the middle of a search

vdd vdd 0 {vdd}
* ibias and the logic have their own supplies, so i(vdd) is the driver's alone
vlogic vlogic 0 {vdd}
vib vib 0 {vdd}
xib ibsrc vib 0 ibias_source
vim ibsrc ibias 0
xvcm vcm 0 vcm_ref
.include benches/harness.inc
vsig sig 0 0.65
rsig sig vin 50

* pd rises at 1 us, while cal and preset are high
vpd pdsrc 0 pwl(0 0 1u 0 1.001u {vdd})
xpd pd pdsrc vlogic 0 sg13g2_buf_1

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det pd majortrim_top
.include circuits/majortrim_top.sp
xlogic t0 t1 t2 t3 t4 t5 cal preset vlogic 0 static_logic code=32 cal=1 preset=1
xload vout vdd 0 sar_load

.control
set num_threads=1
save i(vdd) i(vim) v(ibias) v(xdut.calg) v(xdut.presetg) v(vdd)
tran 1n 3.2u

* currents from 2 us after pd, the driver's and the ibias source's
meas tran idd_pd avg i(vdd) from=3.0u to=3.2u
meas tran idd_on avg i(vdd) from=0.8u to=0.95u
meas tran ibias_pd avg i(vim) from=3.0u to=3.2u
meas tran ibias_on avg i(vim) from=0.8u to=0.95u
meas tran ibias_pin_pd avg v(ibias) from=3.0u to=3.2u
let idd_pd_ua = -1e6*idd_pd
let idd_cal_ma = -1e3*idd_on
let ibias_pd_ua = 1e6*ibias_pd
let ibias_on_ua = 1e6*ibias_on
let ibias_pd_v = ibias_pin_pd
print idd_pd_ua idd_cal_ma ibias_pd_ua ibias_on_ua ibias_pd_v

* time that cal and preset stay high at the analog blocks after pd rises at its buffer's input,
* as an integral, so that it is measured even when they never fall
let cal_high = v(xdut.calg) gt 0.5*v(vdd)
let preset_high = v(xdut.presetg) gt 0.5*v(vdd)
meas tran cal_high_time integ cal_high from=1u to=3.2u
meas tran preset_high_time integ preset_high from=1u to=3.2u
let cal_gate_ns = 1e9*cal_high_time
let preset_gate_ns = 1e9*preset_high_time
print cal_gate_ns preset_gate_ns
.endc
