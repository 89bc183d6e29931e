* bias_line: current of the line diode on vbn with 10 uA into ibias, read against two replicas

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdd ibias 10u

xdut ibias vbn vbd pd pdb vdd 0 majortrim_bias
.include circuits/majortrim_bias.sp

* the line diode's size at four times the reference and 10% above that
iline vdd l40 40u
xl40 l40 l40 0 0 sg13_lv_nmos w=40u l=2u ng=8
iline44 vdd l44 44u
xl44 l44 l44 0 0 sg13_lv_nmos w=40u l=2u ng=8

.control
set num_threads=1
op
let line_error_pct = 10 * (v(vbn) - v(l40)) / (v(l44) - v(l40))
let vbn_v = v(vbn)
print vbn_v line_error_pct
.endc
