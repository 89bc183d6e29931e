* majortrim_calsw: calibration switches at the op amp inputs

.subckt majortrim_calsw X GN GP VCM CAL VDD VSS

XNI CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI CALB CAL VDD VDD sg13_lv_pmos w=1u l=0.13u

* series switch, open during calibration
* wide, because both devices are weak at mid supply at slow_cold
XSN X CALB GN VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSP X CAL GN VDD sg13_lv_pmos w=20u l=0.13u ng=4

* shunt switch, ties gn to vcm during calibration
XHN VCM CAL GN VSS sg13_lv_nmos w=2u l=0.13u
XHP VCM CALB GN VDD sg13_lv_pmos w=4u l=0.13u

* gp switch, always on
* four times the series switch: its resistance is output noise at a gain of 3, and gp, unlike gn,
* is outside the loop, so the extra capacitance costs no phase margin
XGN VCM VDD GP VSS sg13_lv_nmos w=40u l=0.13u ng=8
XGP VCM VSS GP VDD sg13_lv_pmos w=80u l=0.13u ng=16
.ends majortrim_calsw
