* psrr: supply rejection of the closed-loop driver, referred to the output

vdd vdd 0 dc {vdd} ac 1
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
vsig sig 0 0.65
rsig sig vin 50

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det 0 majortrim_top
.include circuits/majortrim_top.sp
.include benches/harness.inc
xlogic t0 t1 t2 t3 t4 t5 cal preset vdd 0 static_logic
xload vout vdd 0 sar_load

.control
set num_threads=1
save v(vout) v(vdd) v(ibias) v(xdut.xbias.p) v(xdut.vbn)
op
let ibias_v = v(ibias)
let mp1_vsg_v = v(vdd) - v(xdut.xbias.p)
let mp2_vsd_v = v(vdd) - v(xdut.vbn)
print ibias_v mp1_vsg_v mp2_vsd_v
ac dec 20 1k 1g
let rejection = -db(v(vout))
meas ac psrr_1mhz_db find rejection at=1e6
meas ac psrr_1khz_db find rejection at=1e3
.endc
