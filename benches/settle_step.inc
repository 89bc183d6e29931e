* the settle benches' step: trim held at 100000, vout 0.45 V to 0.85 V at 0.2 us and back at 0.7 us

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
.include benches/harness.inc

vsig sig 0 pwl(0 0.75 0.2u 0.75 0.201u 0.55 0.7u 0.55 0.701u 0.75)
rsig sig vin 50

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det 0 majortrim_top
xlogic t0 t1 t2 t3 t4 t5 cal preset vdd 0 static_logic
xload vout vdd 0 sar_load
