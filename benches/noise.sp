* noise: closed-loop output noise of the driver from 1 kHz to 1 GHz

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
vsig sig 0 dc 0.65 ac 1
rsig sig vin 50

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det 0 majortrim_top
.include circuits/majortrim_top.sp
.include benches/harness.inc
xlogic t0 t1 t2 t3 t4 t5 cal preset vdd 0 static_logic
xload vout vdd 0 sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits, so the short steps at breakpoints still print as increasing times
set numdgt=15
noise v(vout) vsig dec 20 1k 1g 1
setplot noise2
let ngspice_rms_mv = 1e3*onoise_total
print ngspice_rms_mv
setplot noise1
wrdata noise.dat onoise_spectrum
* every device's density, for the shares of the blocks, since the extracted devices carry no
* schematic names and ngspice's own integral of each device is wrong for rising densities
write noise_spectra.raw
.endc
