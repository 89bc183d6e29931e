* model_trim: offset at vin at code 32 and the step to code 33, loop closed

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
vsig sig 0 0.65
rsig sig vin 50
.include benches/harness.inc

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det 0 majortrim_top
.include circuits/majortrim_top.sp
xlogic t0 t1 t2 t3 t4 t5 cal preset vdd 0 static_logic code=32
xload vout vdd 0 sar_load

.control
set num_threads=1
save v(vout) v(vcm) v(vdd)
* gmin stepping fails on this circuit, as in the cal bench
option gminsteps=0
op
let offset_reset = 1e3 * (v(vout) - v(vcm)) / 2
let supply = v(vdd)
alter @v.xlogic.vb0[dc] = $&supply
op
let dac_step_mv = 1e3 * (v(vout) - v(vcm)) / 2 - op1.offset_reset
let offset_mv = op1.offset_reset
print offset_mv dac_step_mv
.endc
