* calsw_series: on-resistance of the series switch from X to GN

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* cal and pd low, pdb high, through standard-cell buffers
vcal calsrc 0 0
vpd pdsrc 0 0
vpdb pdbsrc 0 {vdd}
xcal cal calsrc vlogic 0 sg13g2_buf_1
xpd pd pdsrc vlogic 0 sg13g2_buf_1
xpdb pdb pdbsrc vlogic 0 sg13g2_buf_1

xvcm vcm 0 vcm_ref
.include benches/harness.inc

* input pair replica on gn and gp, biased as in the core with its tail near 0.3 V
.subckt pair_gate G VSS
VD D VSS 0.85
VS S VSS 0.3
XM D G S VSS sg13_lv_nmos w=108u l=1.2u ng=18
.ends pair_gate

* one switch for each level of x, with +10 uA into gn from 1 us and -10 uA from 2 us
.subckt series_probe X GN VCM CAL PD PDB VDD VSS level=0.65
VX X VSS {level}
IF VSS GN pwl(0 0 1u 0 1.01u 10u 2u 10u 2.01u -10u)
XN GN VSS pair_gate
XP GP VSS pair_gate
XDUT X GN GP VCM CAL PD PDB VDD VSS majortrim_calsw
.ends series_probe

xmid xm gnm vcm cal pd pdb vdd 0 series_probe level=0.65
xlow xl gnl vcm cal pd pdb vdd 0 series_probe level=0.55
xhigh xh gnh vcm cal pd pdb vdd 0 series_probe level=0.75
.include circuits/majortrim_calsw.sp

.control
set num_threads=1
save xm gnm xl gnl xh gnh
tran 2n 3u

foreach probe m l h
  let drop = v(gn$probe) - v(x$probe)
  meas tran up_$probe avg drop from=1.8u to=2u
  meas tran down_$probe avg drop from=2.8u to=3u
end
let series_ohm = (up_m - down_m) / 20u
let series_low_ohm = (up_l - down_l) / 20u
let series_high_ohm = (up_h - down_h) / 20u
print series_ohm series_low_ohm series_high_ohm
.endc
