* pdgate_gating: delay from pd to the gated cal and preset, loaded by the blocks they drive

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* pd rises at 20 ns and falls at 70 ns, while cal and preset are high
vpd pdsrc 0 pwl(0 0 20n 0 21n {vdd} 70n {vdd} 71n 0)
vcal calsrc 0 {vdd}
vpreset presetsrc 0 {vdd}
xpd pd pdsrc vlogic 0 sg13g2_buf_1
xcal cal calsrc vlogic 0 sg13g2_buf_1
xpreset preset presetsrc vlogic 0 sg13g2_buf_1

xdut pd cal preset pdb calg presetg vdd 0 majortrim_pdgate
.include circuits/majortrim_pdgate.sp

* calibration switches and detector on calg, as in majortrim_top
vcm vcm 0 0.65
rx vcm x 5k
xcalsw x gn gp vcm calg pd pdb vdd 0 majortrim_calsw
.include circuits/majortrim_calsw.sp
vout vout 0 0.65
xdet vout det calg vdd 0 majortrim_detect
.include circuits/majortrim_detect.sp

* core inputs as replicas: the half-step switch on cal, the preset switch and its inverter on
* preset, and the power-down switches on pdb; the bias block's switches on pd and pdb
vo1 o1 0 0.6
xsh o1 calg o1 0 sg13_lv_nmos w=1u l=0.13u
xmpn o1 presetg o1 0 sg13_lv_nmos w=1u l=0.13u
xipn presetb presetg 0 0 sg13_lv_nmos w=0.5u l=0.13u
xipp presetb presetg vdd vdd sg13_lv_pmos w=1u l=0.13u
xpo vdd pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdd vdd pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsp vdd pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw vdd pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xsi 0 pd 0 0 sg13_lv_nmos w=1u l=0.13u
xsn 0 pd 0 0 sg13_lv_nmos w=2u l=0.13u
xsd 0 pd 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
save v(pd) v(calg) v(presetg) v(vdd)
tran 10p 120n

* time that each output stays on its old side of vdd/2 after pd crosses it, as an integral,
* so that an output that never switches reads as the whole window
let half = 0.5*v(vdd)[0]
meas tran pd_rise when v(pd)=$&half rise=1
meas tran pd_fall when v(pd)=$&half fall=1
let cal_high = v(calg) gt half
let preset_high = v(presetg) gt half
let cal_low = v(calg) lt half
let preset_low = v(presetg) lt half
meas tran cal_gate integ cal_high from=$&pd_rise to=$&pd_fall
meas tran preset_gate integ preset_high from=$&pd_rise to=$&pd_fall
meas tran cal_release integ cal_low from=$&pd_fall to=120n
meas tran preset_release integ preset_low from=$&pd_fall to=120n
let gate_ns = 1e9*cal_gate
if preset_gate > cal_gate
  let gate_ns = 1e9*preset_gate
end
let release_ns = 1e9*cal_release
if preset_release > cal_release
  let release_ns = 1e9*preset_release
end
print gate_ns release_ns
.endc
