* kickback: the sar's array closes onto the held output from 0 V and from VDD

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
.include benches/harness.inc

* vout 0.45 V for the first two closings, 0.85 V for the last two
vsig sig 0 pwl(0 0.75 0.855u 0.75 0.856u 0.55)
rsig sig vin 50

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det 0 majortrim_top
.include circuits/majortrim_top.sp
xlogic t0 t1 t2 t3 t4 t5 cal preset vdd 0 static_logic

* phases
* the switch closes at 0.2, 0.6, 1.2 and 1.6 us and stays closed for 0.25 us. the array is cleared
* to 0 V before the first and third closings and charged to vdd before the second and fourth, and
* each pre-charge switch opens 50 ns before the sampling switch closes.
vsmp smpsrc 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.45u {vdd} 0.451u 0 0.6u 0 0.601u {vdd} 0.85u {vdd} 0.851u 0
+ 1.2u 0 1.201u {vdd} 1.45u {vdd} 1.451u 0 1.6u 0 1.601u {vdd})
vsmpb smpbsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.45u 0 0.451u {vdd} 0.6u {vdd} 0.601u 0 0.85u 0 0.851u {vdd}
+ 1.2u {vdd} 1.201u 0 1.45u 0 1.451u {vdd} 1.6u {vdd} 1.601u 0)
vclr clrsrc 0 pwl(0 {vdd} 0.15u {vdd} 0.151u 0 0.86u 0 0.861u {vdd} 1.15u {vdd} 1.151u 0)
vsetb setbsrc 0 pwl(0 {vdd} 0.46u {vdd} 0.461u 0 0.55u 0 0.551u {vdd} 1.46u {vdd} 1.461u 0 1.55u 0 1.551u {vdd})
rsmp smpsrc smpin 50
rsmpb smpbsrc smpbin 50
rclr clrsrc clrin 50
rsetb setbsrc setbin 50
xbsmp smp smpin vdd 0 sg13g2_buf_1
xbsmpb smpb smpbin vdd 0 sg13g2_buf_1
xbclr clr clrin vdd 0 sg13g2_buf_1
xbsetb setb setbin vdd 0 sg13g2_buf_1

* sampling switch and array, as in sar_load
xsn vout smp array 0 sg13_lv_nmos w=4u l=0.13u
xsp vout smpb array vdd sg13_lv_pmos w=8u l=0.13u
xcs array 0 cap_cmim w=36.5u l=36.5u

* pre-charge switches
xclr array clr 0 0 sg13_lv_nmos w=4u l=0.13u
xset array setb vdd vdd sg13_lv_pmos w=8u l=0.13u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits, so the short steps at breakpoints still print as increasing times
set numdgt=15
save v(vout) v(array)
tran 0.5n 1.85u 0 0.5n
wrdata kickback.dat v(vout) v(array)
.endc
