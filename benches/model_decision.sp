* model_decision: one calibration decision at code 32 with a source in series with gp

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
vsig sig 0 0.65
rsig sig vin 50
.include benches/harness.inc

* top wired by hand for the series source
.param vos=0
xbias ibias vbn vbd 0 vdd vdd 0 majortrim_bias
xgain vin x vout 0 majortrim_gain
xcalsw x gn gs vcm cal 0 vdd vdd 0 majortrim_calsw
vos gp gs dc {vos}
xcore vdd 0 gp gn vout vbn vbd cal preset t0 t1 t2 t3 t4 t5 vdd majortrim_core
xdet vout det cal vdd 0 majortrim_detect
xlogic t0 t1 t2 t3 t4 t5 cal held vdd 0 static_logic code=32 cal=1 preset=1
xload vout vdd 0 sar_load

* preset falls as the fsm drops it at mid-period, and det is read 1 us later at the rising edge
vpre pre 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xpre preset pre vdd 0 sg13g2_buf_2

.control
set num_threads=1
save v(det) v(vout)
tran 5n 1.03u 0 5n
meas tran det_level find v(det) at=1.02u
.endc
