* cal: power-up calibration of the whole circuit with the co-simulated fsm, then a power-down

vdd vdd 0 {vdd}
* ibias from a system source, which the bias block releases in the power-down
vib vib 0 {vdd}
xib ibias vib 0 ibias_source
xvcm vcm 0 vcm_ref
vsig sig 0 0.65
rsig sig vin 50

* power-down for 2 us once the offset window after done has passed
vpd pdsrc 0 pwl(0 0 20.25u 0 20.251u {vdd} 22.25u {vdd} 22.251u 0)
rpd pdsrc pd 50

* trim_step 1 holds the trim with static logic for the dc step from code 32 to 33, and 0 runs
* the fsm. xdut stays the same instance across the reset, so the step is taken on the sample's
* own mismatch draw (dc_offset_mv, signed, matches offset_before_mv of the transient).
.param trim_step=1
.if (trim_step == 1)
xlogic trim0 trim1 trim2 trim3 trim4 trim5 cal preset vdd 0 static_logic code=32
.else
* clock rises at 1 us and every 2 us after, en rises 30 ns after the buffered edge at 1 us
vclk clksrc 0 pulse({vdd} 0 0 1n 1n 999n 2u)
rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 300n 0 301n {vdd})
rrst rstsrc rst_n 50
ven ensrc 0 pwl(0 0 1.031u 0 1.032u {vdd})
ren ensrc en 50

.model majortrim_cal_cosim d_cosim simulation="$ROOT/build/cosim/majortrim_cal_cosim.so" delay=100p
xfsm clk rst_n en pd det trim0 trim1 trim2 trim3 trim4 trim5 cal preset done vdd 0 majortrim_fsm
.endif
.include benches/fsm.inc

xdut vdd 0 ibias vcm vin vout trim0 trim1 trim2 trim3 trim4 trim5 cal preset det pd majortrim_top
.include circuits/majortrim_top.sp
.include benches/harness.inc
xload vout vdd 0 sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits, so the short steps at breakpoints still print as increasing times
set numdgt=15
save v(vout) v(vcm) v(en) v(done) v(xdut.gp) v(xdut.gn) v(vin) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(cal) v(det)

* trim step referred to vin
* gmin stepping fails on this circuit and costs about a second an op, so the two dc points go
* straight to source stepping. the reset brings the default back for the transient.
option gminsteps=0
op
let offset_reset = (v(vout) - v(vcm)) / 2
alter @v.xlogic.vb0[dc] = @vdd[dc]
op
let dac_step_mv = 1e3 * ((v(vout) - v(vcm)) / 2 - op1.offset_reset)
let dc_offset_mv = 1e3 * op1.offset_reset
print dac_step_mv dc_offset_mv
echo "$&dac_step_mv" > dac_step.txt

* calibration
alterparam trim_step=0
reset
tran 50n 24.3u 0 50n
wrdata cal.dat v(vout) v(vcm) v(en) v(done) v(xdut.gp) v(xdut.gn) v(vin) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* offset after the wake-up, 1.5 us to 2 us after pd falls, against the same window before pd
let deviation = v(vout) - v(vcm)
meas tran deviation_before avg deviation from=19.75u to=20.25u
meas tran deviation_wake avg deviation from=23.75u to=24.25u
let offset_wake_mv = 1e3*abs(deviation_wake)/2
let offset_wake_change_mv = 1e3*abs(deviation_wake - deviation_before)/2
print offset_wake_mv offset_wake_change_mv
.endc
