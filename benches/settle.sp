* settle: closed-loop step with the trim held at 100000

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
.include benches/harness.inc

* output 0.45 V to 0.85 V at 1 us, back at 1.5 us
vsig sig 0 pwl(0 0.75 1u 0.75 1.001u 0.55 1.5u 0.55 1.501u 0.75)
rsig sig vin 50

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det majortrim_top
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
tran 0.1n 2u 0 0.1n
wrdata settle.dat v(vout)
.endc
