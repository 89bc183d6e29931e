* openloop: core and bias with a dc servo, 2 pF array and sampling switch as the only load

vdd vdd 0 {vdd}
ib vdd ibias 10u
.include benches/harness.inc
xvcm vcm 0 vcm_ref
xbias ibias vbn vbd 0 majortrim_bias
xcore vdd 0 gp gn vout vbn vbd 0 0 0 0 0 0 0 vdd majortrim_core

* dc servo
* the inductor closes the loop at dc only, so the ac response is open loop
* vout = vcm + vshift at dc, so the output range is reached with the inputs held at vcm
vin gp vcm dc 0 ac 1
vshift vout sv dc 0
lservo sv gn 1e6
cservo gn 0 1

* sampling switch and array
xsn vout vdd smp 0 sg13_lv_nmos w=4u l=0.13u
xsp vout 0 smp vdd sg13_lv_pmos w=8u l=0.13u
xcs smp 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save v(vout) v(xcore.o1) v(xcore.tail)

* headroom at the output ends, then at vout = vcm where the ac runs
alter vshift dc = -0.2
op
let vds_margin_m6_low_mv = 1e3*(abs(@n.xcore.xm6.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm6.nsg13_lv_pmos[vdss]))
let vds_margin_m7c_low_mv = 1e3*(abs(@n.xcore.xm7c.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm7c.nsg13_lv_nmos[vdss]))
let vds_margin_m7_low_mv = 1e3*(abs(@n.xcore.xm7.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm7.nsg13_lv_nmos[vdss]))
print vds_margin_m6_low_mv vds_margin_m7c_low_mv vds_margin_m7_low_mv
alter vshift dc = 0.2
op
let vds_margin_m6_high_mv = 1e3*(abs(@n.xcore.xm6.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm6.nsg13_lv_pmos[vdss]))
let vds_margin_m7c_high_mv = 1e3*(abs(@n.xcore.xm7c.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm7c.nsg13_lv_nmos[vdss]))
let vds_margin_m7_high_mv = 1e3*(abs(@n.xcore.xm7.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm7.nsg13_lv_nmos[vdss]))
print vds_margin_m6_high_mv vds_margin_m7c_high_mv vds_margin_m7_high_mv
alter vshift dc = 0
op
let tail_v = v(xcore.tail)
let o1_v = v(xcore.o1)
print tail_v o1_v
let vds_margin_m5_mv = 1e3*(abs(@n.xcore.xm5.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm5.nsg13_lv_nmos[vdss]))
let vds_margin_m1_mv = 1e3*(abs(@n.xcore.xm1.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm1.nsg13_lv_nmos[vdss]))
let vds_margin_m2_mv = 1e3*(abs(@n.xcore.xm2.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm2.nsg13_lv_nmos[vdss]))
let vds_margin_m3_mv = 1e3*(abs(@n.xcore.xm3.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm3.nsg13_lv_pmos[vdss]))
let vds_margin_m4_mv = 1e3*(abs(@n.xcore.xm4.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm4.nsg13_lv_pmos[vdss]))
let vds_margin_m6_mv = 1e3*(abs(@n.xcore.xm6.nsg13_lv_pmos[vds]) - abs(@n.xcore.xm6.nsg13_lv_pmos[vdss]))
let vds_margin_m7c_mv = 1e3*(abs(@n.xcore.xm7c.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm7c.nsg13_lv_nmos[vdss]))
let vds_margin_m7_mv = 1e3*(abs(@n.xcore.xm7.nsg13_lv_nmos[vds]) - abs(@n.xcore.xm7.nsg13_lv_nmos[vdss]))
print vds_margin_m5_mv vds_margin_m1_mv vds_margin_m2_mv vds_margin_m3_mv vds_margin_m4_mv vds_margin_m6_mv vds_margin_m7c_mv vds_margin_m7_mv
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
