* detect_idle: supply current of the detector while cal is low, and its threshold while cal is high

vdd vdd 0 {vdd}
* the buffers have their own supply, so i(vdd) is the detector's alone
vlogic vlogic 0 {vdd}

* vout at 0.45 V, then 0.85 V, with cal low; then a ramp of 0.1 V/us from 0.2 V with cal high
vsig sig 0 pwl(0 0.45 2u 0.45 2.001u 0.85 4u 0.85 4.001u 0.2 4.5u 0.2 12.5u 1.0)
rsig sig vout 50
vcal calsrc 0 pwl(0 0 4u 0 4.001u {vdd})
xcal cal calsrc vlogic 0 sg13g2_buf_1

xdut vout det cal vdd 0 majortrim_detect
.include circuits/majortrim_detect.sp
* det into the fsm, a standard-cell input on the logic supply
xfsm fsm det vlogic 0 sg13g2_buf_1

.control
set num_threads=1
save i(vdd) v(vout) v(det) v(vdd)
tran 2n 12.5u

* the last 0.5 us at each level, after the step has settled
meas tran idd_low avg i(vdd) from=1.5u to=2u
meas tran idd_high avg i(vdd) from=3.5u to=4u
let idle_na = -1e9*idd_low
if -1e9*idd_high > idle_na
  let idle_na = -1e9*idd_high
end
print idle_na

let half = 0.5*v(vdd)[0]
meas tran switch_time when v(det)=$&half rise=1 from=4.5u
meas tran threshold_v find v(vout) at=$&switch_time
print threshold_v
.endc
