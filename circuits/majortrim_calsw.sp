* majortrim_calsw: calibration switches at the op amp inputs

.subckt majortrim_calsw X GN GP VCM CAL PD PDB VDD VSS

XNI CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI CALB CAL VDD VDD sg13_lv_pmos w=1u l=0.13u

* series switch drive, on while cal and pd are both low
XNO1 SON CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNO2 SON PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPO1 SON CAL SM VDD sg13_lv_pmos w=2u l=0.13u
XPO2 SM PD VDD VDD sg13_lv_pmos w=2u l=0.13u
XNS SOFF SON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPS SOFF SON VDD VDD sg13_lv_pmos w=1u l=0.13u

* series switch, open during calibration and power-down
* at mid supply at slow_cold the nmos is barely on and the pmos carries the current, so only the
* pmos is widened to stay under 500 ohm there; each micron also loads x and costs phase margin
XSN X SON GN VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSP X SOFF GN VDD sg13_lv_pmos w=50u l=0.13u ng=10

* shunt switch, ties gn to vcm during calibration
XHN VCM CAL GN VSS sg13_lv_nmos w=2u l=0.13u
XHP VCM CALB GN VDD sg13_lv_pmos w=4u l=0.13u

* gp switch, on while pd is low
* wider than the series switch: its resistance is output noise at a gain of 3, and gp, unlike gn,
* is outside the loop, so the extra capacitance costs no phase margin
XGN VCM PDB GP VSS sg13_lv_nmos w=40u l=0.13u ng=8
XGP VCM PD GP VDD sg13_lv_pmos w=80u l=0.13u ng=16

* power-down
* both gates of the input pair go to vss, so the pair is off in series with the tail and cuts
* the leakage path from the power-down switches on d1 and o1 through m1, m2 and m5
XDN GN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP GP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends majortrim_calsw
