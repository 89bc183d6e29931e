* openloop: core and bias with a dc servo, 2 pF array and sampling switch as the only load

vdd vdd 0 {vdd}
ib vdd ibias 10u
.include benches/harness.inc
xvcm vcm 0 vcm_ref
xbias ibias vbn vbd 0 majortrim_bias
xcore vdd 0 gp gn vout vbn vbd 0 0 0 0 0 0 0 vdd majortrim_core

* dc servo
* the inductor closes the loop at dc only, so the ac response is open loop
vin gp vcm dc 0 ac 1
lservo vout gn 1e6
cservo gn 0 1

* sampling switch and array
xsn vout vdd smp 0 sg13_lv_nmos w=4u l=0.13u
xsp vout 0 smp vdd sg13_lv_pmos w=8u l=0.13u
xcs smp 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save v(vout) v(xcore.o1) v(xcore.tail)
op
let tail_v = v(xcore.tail)
let o1_v = v(xcore.o1)
print tail_v o1_v
ac dec 20 1 1e10
let gain = db(v(vout))
let phase = 180/pi*cph(v(vout))
let stage1 = db(v(xcore.o1))
let stage2 = db(v(vout)/v(xcore.o1))
meas ac a0_db find gain at=10
meas ac stage1_db find stage1 at=10
meas ac stage2_db find stage2 at=10
meas ac gb_hz when gain=0
meas ac p2_hz when phase=-135
let gb_mhz = gb_hz/1e6
let p2_mhz = p2_hz/1e6
print gb_mhz p2_mhz
.endc
