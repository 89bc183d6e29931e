* noise: closed-loop output noise of the driver from 1 kHz to 1 GHz

vdd vdd 0 {vdd}
ib vdd ibias 10u
xvcm vcm 0 vcm_ref
vsig sig 0 dc 0.65 ac 1
rsig sig vin 50

xdut vdd 0 ibias vcm vin vout t0 t1 t2 t3 t4 t5 cal preset det majortrim_top
.include circuits/majortrim_top.sp
.include benches/harness.inc
xlogic t0 t1 t2 t3 t4 t5 cal preset vdd 0 static_logic
xload vout vdd 0 sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vout) vsig dec 20 1k 1g 1
setplot noise2
let ngspice_rms_mv = 1e3*onoise_total
print ngspice_rms_mv
setplot noise1
wrdata noise.dat onoise_spectrum

* main contributors, as shares of the output noise power from 1 kHz to 1 GHz
* each share is the trapezoid integral of a device's squared output density over the total's
let nf = length(frequency)
let df = frequency[1,nf-1] - frequency[0,nf-2]
let s = onoise_spectrum * onoise_spectrum
let total_pw = mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
let group_pw = 0
foreach dev xdut.xcore.xm1.nsg13_lv_nmos xdut.xcore.xm2.nsg13_lv_nmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_pair_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xdut.xcore.xm3.nsg13_lv_pmos xdut.xcore.xm4.nsg13_lv_pmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_mirror_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xdut.xcore.xm5.nsg13_lv_nmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_m5_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xdut.xcore.xm6.nsg13_lv_pmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_m6_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xdut.xcore.xm7.nsg13_lv_nmos xdut.xcore.xm7c.nsg13_lv_nmos xdut.xcore.xmxp.nsg13_lv_pmos xdut.xcore.xmxn.nsg13_lv_nmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_m7_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xdut.xcore.xrz.nr1
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_rz_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xdut.xgain.xrin.nr1 xdut.xgain.xrf1.nr1 xdut.xgain.xrf2.nr1
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_resistors_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xdut.xcalsw.xsn.nsg13_lv_nmos xdut.xcalsw.xsp.nsg13_lv_pmos xdut.xcalsw.xgn.nsg13_lv_nmos xdut.xcalsw.xgp.nsg13_lv_pmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_calsw_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xdut.xcore.xd0.xu.nsg13_lv_nmos xdut.xcore.xd1.xu.nsg13_lv_nmos xdut.xcore.xd2.xu.nsg13_lv_nmos xdut.xcore.xd3.xu.nsg13_lv_nmos xdut.xcore.xd4.xu.nsg13_lv_nmos xdut.xcore.xd5.xu.nsg13_lv_nmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_dac_pct = 100 * group_pw / total_pw
let group_pw = 0
foreach dev xload.xsn.nsg13_lv_nmos xload.xsp.nsg13_lv_pmos
  let s = onoise_n.$dev * onoise_n.$dev
  let group_pw = group_pw + mean(df * (s[1,nf-1] + s[0,nf-2]) / 2) * (nf - 1)
end
let share_load_pct = 100 * group_pw / total_pw
print share_pair_pct share_mirror_pct share_m5_pct share_m6_pct share_m7_pct share_rz_pct share_resistors_pct share_calsw_pct share_dac_pct share_load_pct
.endc
