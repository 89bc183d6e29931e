* model_step: the settle bench's rising step alone, trim held at 100000

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
.include benches/harness.inc

* output 0.45 V to 0.85 V at 0.1 us
vsig sig 0 pwl(0 0.75 100n 0.75 101n 0.55)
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
save v(vout)
tran 0.1n 600n 0 0.1n
wrdata model_step.dat v(vout)
.endc
