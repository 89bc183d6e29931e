* cal: power-up calibration of the whole circuit with the co-simulated fsm

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
vsig sig 0 0.65
rsig sig vin 50

* clock rises at 1 us and every 2 us after, en rises 30 ns after the buffered edge at 1 us
vclk clksrc 0 pulse({vdd} 0 0 1n 1n 999n 2u)
rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 300n 0 301n {vdd})
rrst rstsrc rst_n 50
ven ensrc 0 pwl(0 0 1.031u 0 1.032u {vdd})
ren ensrc en 50

.model majortrim_cal_cosim d_cosim simulation="$ROOT/build/cosim/majortrim_cal_cosim.so" delay=100p
.include benches/fsm.inc
xfsm clk rst_n en det trim0 trim1 trim2 trim3 trim4 trim5 cal preset done vdd 0 majortrim_fsm

xdut vdd 0 ibias vcm vin vout trim0 trim1 trim2 trim3 trim4 trim5 cal preset det majortrim_top
.include circuits/majortrim_top.sp
.include benches/harness.inc
xload vout vdd 0 sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm) v(en) v(done) v(xdut.gp) v(xdut.gn) v(vin) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(cal) v(det)
tran 5n 20.2u 0 5n
wrdata cal.dat v(vout) v(vcm) v(en) v(done) v(xdut.gp) v(xdut.gn) v(vin) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
