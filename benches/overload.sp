* overload: output driven into each rail for 0.5 us, then back into range

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
.include benches/harness.inc

* vin at vdd drives vout into the low rail and vin at 0 V into the high rail, each for 0.5 us:
* low rail to 0.45 V at 0.8 us, high rail to 0.85 V at 1.6 us,
* low rail to 0.85 V at 2.4 us, high rail to 0.45 V at 3.2 us
vsig sig 0 pwl(0 0.65 0.3u 0.65 0.301u {vdd} 0.8u {vdd} 0.801u 0.75 1.1u 0.75
+ 1.101u 0 1.6u 0 1.601u 0.55 1.9u 0.55
+ 1.901u {vdd} 2.4u {vdd} 2.401u 0.55 2.7u 0.55
+ 2.701u 0 3.2u 0 3.201u 0.75 3.5u 0.75)
rsig sig vin 50

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det 0 majortrim_top
.include circuits/majortrim_top.sp
xlogic t0 t1 t2 t3 t4 t5 cal preset vdd 0 static_logic
xload vout vdd 0 sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits, so the short steps at breakpoints still print as increasing times
set numdgt=15
save v(vout) v(xdut.vbn) v(xdut.xcore.vbc)
* 0.5 ns steps move the recoveries by less than 1% against 0.1 ns
tran 0.5n 3.5u 0 0.5n
wrdata overload.dat v(vout)

* bias line excursions from their level before the first overload
meas tran vbn_rest avg v(xdut.vbn) from=0.1u to=0.3u
meas tran vbn_high max v(xdut.vbn) from=0.3u to=3.5u
meas tran vbn_low min v(xdut.vbn) from=0.3u to=3.5u
meas tran vbc_rest avg v(xdut.xcore.vbc) from=0.1u to=0.3u
meas tran vbc_high max v(xdut.xcore.vbc) from=0.3u to=3.5u
meas tran vbc_low min v(xdut.xcore.vbc) from=0.3u to=3.5u
let vbn_up = vbn_high - vbn_rest
let vbn_down = vbn_rest - vbn_low
let vbn_kick_mv = 500*(vbn_up + vbn_down + abs(vbn_up - vbn_down))
let vbc_up = vbc_high - vbc_rest
let vbc_down = vbc_rest - vbc_low
let vbc_kick_mv = 500*(vbc_up + vbc_down + abs(vbc_up - vbc_down))
print vbn_kick_mv vbc_kick_mv
.endc
