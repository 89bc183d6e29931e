* settle_macro: the settle bench's step on the macro extracted flat, which keeps no block's node names

.include benches/settle_step.inc
.include circuits/majortrim_top.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits, so the short steps at breakpoints still print as increasing times
set numdgt=15
save v(vout)
tran 0.1n 1.2u 0 0.1n
wrdata settle.dat v(vout)
.endc
