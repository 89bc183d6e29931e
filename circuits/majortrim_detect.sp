* majortrim_detect: inverter level detector on vout

.subckt majortrim_detect VOUT DET CAL VDD VSS

XNI CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI CALB CAL VDD VDD sg13_lv_pmos w=1u l=0.13u

* input switch and clamp
* the clamp holds the first inverter off the threshold while cal is low, so it draws no current
XTN VOUT CAL DI VSS sg13_lv_nmos w=0.5u l=0.13u
XTP VOUT CALB DI VDD sg13_lv_pmos w=1u l=0.13u
XCL DI CALB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* two inverters to det
XN1 D2 DI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 D2 DI VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 DET D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 DET D2 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends majortrim_detect
