* whole: calibration, then the 0.45 V to 0.85 V output step

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
* vin stays at vcm through the offset window, moves to 0.75 V, then steps to 0.55 V
vsig sig 0 pwl(0 0.65 20.05u 0.65 20.051u 0.75 21.05u 0.75 21.051u 0.55)
rsig sig vin 50

* clock rises at 1 us and every 2 us after, en rises 30 ns after the buffered edge at 1 us
vclk clksrc 0 pulse({vdd} 0 0 1n 1n 999n 2u)
rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 300n 0 301n {vdd})
rrst rstsrc rst_n 50
ven ensrc 0 pwl(0 0 1.031u 0 1.032u {vdd})
ren ensrc en 50

* time grid
* a pulse train on a node of its own puts a breakpoint every 2.5 ns through the step, so the
* simulator steps at most 1 ns there and up to 20 ns through the calibration
vgrid grid 0 pulse(0 1 21.05u 2.5n 2.5n 2.5n 10n 50)
rgrid grid 0 1k

.model majortrim_cal_cosim d_cosim simulation="$ROOT/build/cosim/majortrim_cal_cosim.so" delay=100p
.include benches/fsm.inc
xfsm clk rst_n en 0 det trim0 trim1 trim2 trim3 trim4 trim5 cal preset done vdd 0 majortrim_fsm

xdut vdd 0 ibias vcm vin vout trim0 trim1 trim2 trim3 trim4 trim5 cal preset det 0 majortrim_top
.include circuits/majortrim_top.sp
.include benches/harness.inc
xload vout vdd 0 sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits, so the short steps at breakpoints still print as increasing times
set numdgt=15
save v(vout) v(vcm) v(en) v(done) v(xdut.gp) v(xdut.gn) v(vin) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vdd)
tran 20n 21.55u 0 20n
meas tran vin_step_v avg v(vin) from=20.95u to=21.05u
wrdata whole.dat v(vout) v(vcm) v(en) v(done) v(xdut.gp) v(xdut.gn) v(vin) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vdd)
.endc
