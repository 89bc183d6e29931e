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

* main contributors, as shares of the output noise power from 1 kHz to 1 GHz
* each share is the trapezoid integral of a device's squared output density over the total's.
* the extracted core's devices carry no schematic names, so the core is what the named groups
* leave, together with the small terms of the detector and the sources.
let nf = length(frequency)
let df = frequency[1,nf-1] - frequency[0,nf-2]
let s = onoise_spectrum * onoise_spectrum
let total_pw = mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
let named_pw = 0
let group_pw = 0
foreach dev xdut.xgain.xrin.nr1 xdut.xgain.xrf1.nr1 xdut.xgain.xrf2.nr1
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_resistors_pct = 100 * group_pw / total_pw
let named_pw = named_pw + group_pw
let group_pw = 0
foreach dev xdut.xcalsw.xsn.nsg13_lv_nmos xdut.xcalsw.xsp.nsg13_lv_pmos xdut.xcalsw.xgn.nsg13_lv_nmos xdut.xcalsw.xgp.nsg13_lv_pmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_calsw_pct = 100 * group_pw / total_pw
let named_pw = named_pw + group_pw
let group_pw = 0
foreach dev xdut.xbias.xmb.nsg13_lv_nmos xdut.xbias.xmbc.nsg13_lv_nmos xdut.xbias.xmr.nsg13_lv_nmos xdut.xbias.xmrc.nsg13_lv_nmos xdut.xbias.xmp1.nsg13_lv_pmos xdut.xbias.xmp2.nsg13_lv_pmos xdut.xbias.xml.nsg13_lv_nmos xdut.xbias.xsw.nsg13_lv_pmos xdut.xbias.xrbd.nr1
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_bias_pct = 100 * group_pw / total_pw
let named_pw = named_pw + group_pw
let group_pw = 0
foreach dev xload.xsn.nsg13_lv_nmos xload.xsp.nsg13_lv_pmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_load_pct = 100 * group_pw / total_pw
let named_pw = named_pw + group_pw
let share_core_pct = 100 * (total_pw - named_pw) / total_pw
print share_resistors_pct share_calsw_pct share_bias_pct share_load_pct share_core_pct
.endc
