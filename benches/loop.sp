* loop: loop gain of the closed-loop driver by tian's injection at the op amp input

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
vsig sig 0 0.65
rsig sig vin 50
.include benches/harness.inc

* top wired by hand so the loop can be broken between calsw and core
xbias ibias vbn vbd 0 vdd vdd 0 majortrim_bias
xgain vin x vout 0 majortrim_gain
xcalsw x fb gp vcm cal 0 vdd vdd 0 majortrim_calsw
xcore vdd 0 gp in vout vbn vbd cal preset t0 t1 t2 t3 t4 t5 vdd majortrim_core
xdet vout det cal vdd 0 majortrim_detect
xlogic t0 t1 t2 t3 t4 t5 cal preset vdd 0 static_logic
xload vout vdd 0 sar_load

* injection
vinj in fb dc 0 ac 0
iinj 0 in dc 0 ac 0

.control
set num_threads=1
save v(fb) v(in) i(vinj)
op
alter vinj ac = 1
ac dec 40 1k 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 10g
let tv = -ac1.v(fb)/ac1.v(in)
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
set wr_vecnames
set wr_singlescale
wrdata loop.dat tdb tph
meas ac fc_hz when tdb=0
meas ac ph_fc find tph when tdb=0
meas ac f180 when tph=-180
meas ac t180 find tdb at=f180
let pm_deg = 180 + ph_fc
let gm_db = -t180
let fc_mhz = fc_hz/1e6

* beta times gb, where the loop gain still falls as an integrator, three octaves below fc
let f_low = fc_hz/8
meas ac t_low_db find tdb at=$&f_low
let beta_gb_mhz = f_low*10^(t_low_db/20)/1e6
print pm_deg gm_db fc_mhz beta_gb_mhz
.endc
