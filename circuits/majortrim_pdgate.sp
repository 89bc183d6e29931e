* majortrim_pdgate: power-down gating of the calibration controls

.subckt majortrim_pdgate PD CAL PRESET PDB CALG PRESETG VDD VSS

XNB PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XPB PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u

* cal and preset reach the analog blocks only while pd is low, with no clock, so the detector,
* the half-step unit, the calibration switches and the preset switch turn off with pd
XNC1 CALN CAL C1 VSS sg13_lv_nmos w=1u l=0.13u
XNC2 C1 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPC1 CALN CAL VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC2 CALN PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC CALG CALN VSS VSS sg13_lv_nmos w=1u l=0.13u
XPC CALG CALN VDD VDD sg13_lv_pmos w=2u l=0.13u

XNP1 PRESETN PRESET P1 VSS sg13_lv_nmos w=1u l=0.13u
XNP2 P1 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPP1 PRESETN PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u
XPP2 PRESETN PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XNP PRESETG PRESETN VSS VSS sg13_lv_nmos w=1u l=0.13u
XPP PRESETG PRESETN VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends majortrim_pdgate
