* pd_search: a search interrupted by power-down ends on the code of an uninterrupted one

vdd vdd 0 {vdd}
* ibias and the logic have their own supplies, so i(vdd) is the driver's alone
vlogic vlogic 0 {vdd}
vib vib 0 {vdd}
xib ibias vib 0 ibias_source
xvcm vcm 0 vcm_ref
vsig sig 0 0.65
rsig sig vin 50

* clock rises at 1 us and every 2 us after
vclk clksrc 0 pulse({vdd} 0 0 1n 1n 999n 2u)
rclk clksrc clkin 50
xclkbuf clk clkin vlogic 0 sg13g2_buf_1
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 300n 0 301n {vdd})
rrst rstsrc rst_n 50

* two searches from en rising 30 ns after an edge, the first one whole, the second one with pd
* rising 50 ns before its 8th edge (39 us) and falling 10 us later, 50 ns before an edge
ven ensrc 0 pwl(0 0 1.031u 0 1.032u {vdd} 20.031u {vdd} 20.032u 0 23.031u 0 23.032u {vdd})
ren ensrc en 50
vpd pdsrc 0 pwl(0 0 38.95u 0 38.951u {vdd} 48.95u {vdd} 48.951u 0)
xpd pd pdsrc vlogic 0 sg13g2_buf_1

.model majortrim_cal_cosim d_cosim simulation="$ROOT/build/cosim/majortrim_cal_cosim.so" delay=100p
.include benches/fsm.inc
xfsm clk rst_n en pd det trim0 trim1 trim2 trim3 trim4 trim5 cal preset done vlogic 0 majortrim_fsm

xdut vdd 0 ibias vcm vin vout trim0 trim1 trim2 trim3 trim4 trim5 cal preset det pd majortrim_top
.include circuits/majortrim_top.sp
.include benches/harness.inc
xload vout vdd 0 sar_load

.control
set num_threads=1
save v(vdd) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vdd)
tran 20n 56u 0 20n

* codes after each done, and done at the end of the second search and while it was frozen
let level = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)
meas tran level_whole find level at=20u
meas tran level_interrupted find level at=55.9u
meas tran done_end find v(done) at=55.9u
meas tran done_frozen max v(done) from=41.5u to=54.9u
let code_whole = floor(level_whole/v(vdd)[0] + 0.5)
let code_interrupted = floor(level_interrupted/v(vdd)[0] + 0.5)
let code_change = abs(code_interrupted - code_whole)
let done_after_wake = floor(done_end/v(vdd)[0] + 0.5)
let done_while_frozen = floor(done_frozen/v(vdd)[0] + 0.5)
print code_whole code_interrupted code_change done_after_wake done_while_frozen

* current from 2 us after pd
meas tran idd_pd avg i(vdd) from=40.95u to=41.15u
let idd_pd_ua = -1e6*idd_pd
print idd_pd_ua
.endc
