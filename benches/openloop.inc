* open-loop measurement around an instance xcore of majortrim_core fed from vbn and vbd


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

* replicas for the stack margins
* the extracted core renames its devices, so each device of the stack is copied here at the
* schematic's size, driven by sources that copy its terminal voltages without loading them,
* and vdsat is read on the copy. tests/test_replicas.tcl holds the sizes to the schematic.
e_m5_d r_m5_d 0 xcore.tail 0 1
e_m5_g r_m5_g 0 vbn 0 1
xr_m5 r_m5_d r_m5_g 0 0 sg13_lv_nmos w=90u l=2u ng=18
e_m1_d r_m1_d 0 xcore.d1 0 1
e_m1_g r_m1_g 0 gn 0 1
e_m1_s r_m1_s 0 xcore.tail 0 1
xr_m1 r_m1_d r_m1_g r_m1_s 0 sg13_lv_nmos w=108u l=1.2u ng=18
e_m2_d r_m2_d 0 xcore.o1 0 1
e_m2_g r_m2_g 0 gp 0 1
e_m2_s r_m2_s 0 xcore.tail 0 1
xr_m2 r_m2_d r_m2_g r_m2_s 0 sg13_lv_nmos w=108u l=1.2u ng=18
e_m3_d r_m3_d 0 xcore.d1 0 1
e_m3_g r_m3_g 0 xcore.d1 0 1
xr_m3 r_m3_d r_m3_g vdd vdd sg13_lv_pmos w=70u l=0.8u ng=14
e_m4_d r_m4_d 0 xcore.o1 0 1
e_m4_g r_m4_g 0 xcore.d1 0 1
xr_m4 r_m4_d r_m4_g vdd vdd sg13_lv_pmos w=70u l=0.8u ng=14
e_m6_d r_m6_d 0 vout 0 1
e_m6_g r_m6_g 0 xcore.o1 0 1
xr_m6 r_m6_d r_m6_g vdd vdd sg13_lv_pmos w=360u l=0.8u ng=72
e_m7c_d r_m7c_d 0 vout 0 1
e_m7c_g r_m7c_g 0 xcore.vbc 0 1
e_m7c_s r_m7c_s 0 xcore.s7 0 1
xr_m7c r_m7c_d r_m7c_g r_m7c_s 0 sg13_lv_nmos w=500u l=1u ng=100
e_m7_d r_m7_d 0 xcore.s7 0 1
e_m7_g r_m7_g 0 vbn 0 1
xr_m7 r_m7_d r_m7_g 0 0 sg13_lv_nmos w=250u l=2u ng=50

.control
set num_threads=1
save v(vout) v(xcore.o1) v(xcore.tail)

* headroom and gain at the output ends, then at vout = vcm where the whole ac runs
alter vshift dc = -0.2
op
let vds_margin_m6_low_mv = 1e3*(abs(@n.xr_m6.nsg13_lv_pmos[vds]) - abs(@n.xr_m6.nsg13_lv_pmos[vdss]))
let vds_margin_m7c_low_mv = 1e3*(abs(@n.xr_m7c.nsg13_lv_nmos[vds]) - abs(@n.xr_m7c.nsg13_lv_nmos[vdss]))
let vds_margin_m7_low_mv = 1e3*(abs(@n.xr_m7.nsg13_lv_nmos[vds]) - abs(@n.xr_m7.nsg13_lv_nmos[vdss]))
print vds_margin_m6_low_mv vds_margin_m7c_low_mv vds_margin_m7_low_mv
ac lin 1 10 10
let a0_low_db = db(v(vout))
print a0_low_db
alter vshift dc = 0.2
op
let vds_margin_m6_high_mv = 1e3*(abs(@n.xr_m6.nsg13_lv_pmos[vds]) - abs(@n.xr_m6.nsg13_lv_pmos[vdss]))
let vds_margin_m7c_high_mv = 1e3*(abs(@n.xr_m7c.nsg13_lv_nmos[vds]) - abs(@n.xr_m7c.nsg13_lv_nmos[vdss]))
let vds_margin_m7_high_mv = 1e3*(abs(@n.xr_m7.nsg13_lv_nmos[vds]) - abs(@n.xr_m7.nsg13_lv_nmos[vdss]))
print vds_margin_m6_high_mv vds_margin_m7c_high_mv vds_margin_m7_high_mv
ac lin 1 10 10
let a0_high_db = db(v(vout))
print a0_high_db
alter vshift dc = 0
op
let tail_v = v(xcore.tail)
let o1_v = v(xcore.o1)
print tail_v o1_v
let vds_margin_m5_mv = 1e3*(abs(@n.xr_m5.nsg13_lv_nmos[vds]) - abs(@n.xr_m5.nsg13_lv_nmos[vdss]))
let vds_margin_m1_mv = 1e3*(abs(@n.xr_m1.nsg13_lv_nmos[vds]) - abs(@n.xr_m1.nsg13_lv_nmos[vdss]))
let vds_margin_m2_mv = 1e3*(abs(@n.xr_m2.nsg13_lv_nmos[vds]) - abs(@n.xr_m2.nsg13_lv_nmos[vdss]))
let vds_margin_m3_mv = 1e3*(abs(@n.xr_m3.nsg13_lv_pmos[vds]) - abs(@n.xr_m3.nsg13_lv_pmos[vdss]))
let vds_margin_m4_mv = 1e3*(abs(@n.xr_m4.nsg13_lv_pmos[vds]) - abs(@n.xr_m4.nsg13_lv_pmos[vdss]))
let vds_margin_m6_mv = 1e3*(abs(@n.xr_m6.nsg13_lv_pmos[vds]) - abs(@n.xr_m6.nsg13_lv_pmos[vdss]))
let vds_margin_m7c_mv = 1e3*(abs(@n.xr_m7c.nsg13_lv_nmos[vds]) - abs(@n.xr_m7c.nsg13_lv_nmos[vdss]))
let vds_margin_m7_mv = 1e3*(abs(@n.xr_m7.nsg13_lv_nmos[vds]) - abs(@n.xr_m7.nsg13_lv_nmos[vdss]))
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
