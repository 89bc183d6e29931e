* settle: closed-loop step with the trim held at 100000

.include benches/settle_step.inc
.include circuits/majortrim_top.sp

* m7c during the steps
* vbc rises while m3's slewing current flows through mxp, so m7c is watched on a copy at the
* schematic's size driven by the core's node voltages (the extracted core renames its devices)
e_m7c_d r_m7c_d 0 vout 0 1
e_m7c_g r_m7c_g 0 xdut.xcore.vbc 0 1
e_m7c_s r_m7c_s 0 xdut.xcore.s7 0 1
xr_m7c r_m7c_d r_m7c_g r_m7c_s 0 sg13_lv_nmos w=500u l=1u ng=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits, so the short steps at breakpoints still print as increasing times
set numdgt=15
save v(vout) v(xdut.xcore.vbc) @n.xr_m7c.nsg13_lv_nmos[vds] @n.xr_m7c.nsg13_lv_nmos[vdss]
tran 0.1n 1.2u 0 0.1n
wrdata settle.dat v(vout)

let m7c_margin = @n.xr_m7c.nsg13_lv_nmos[vds] - @n.xr_m7c.nsg13_lv_nmos[vdss]
meas tran m7c_rise_low min m7c_margin from=0.2u to=0.7u
meas tran m7c_fall_low min m7c_margin from=0.7u to=1.2u
meas tran vbc_before avg v(xdut.xcore.vbc) from=0.6u to=0.7u
meas tran vbc_high max v(xdut.xcore.vbc) from=0.7u to=1.2u
let m7c_rise_margin_mv = 1e3*m7c_rise_low
let m7c_fall_margin_mv = 1e3*m7c_fall_low
let vbc_rise_mv = 1e3*(vbc_high - vbc_before)
print m7c_rise_margin_mv m7c_fall_margin_mv vbc_rise_mv
.endc
