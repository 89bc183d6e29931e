* gain_ratio: ratio of rf to rin at the driver's operating point, with x held at vcm

* vin 0.1 V above vcm and vout 0.2 V below it, as in the driver with gain -2
vvin vin 0 0.75
vx x 0 0.65
vvout vout 0 0.45
xdut vin x vout 0 majortrim_gain
.include circuits/majortrim_gain.sp

.control
set num_threads=1
op
let rin_ohm = (v(vin) - v(x)) / -i(vvin)
let rf_ohm = (v(x) - v(vout)) / i(vvout)
let ratio = rf_ohm / rin_ohm
let ratio_error_pct = 100 * (ratio / 2 - 1)
print rin_ohm rf_ohm ratio ratio_error_pct
.endc
