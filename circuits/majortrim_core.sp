* majortrim_core: two-stage miller op amp with nulling resistor, preset switch and 6-bit trim dac

.subckt majortrim_core VDD VSS GP GN VOUT VBN VBD CAL PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* input pair with cascodes
* w/l 60 near weak inversion, for the largest gm1 at 30 uA: gm1 over gm3 sets the first stage's noise
* sigma(vth) 3.9 mV um / sqrt(15 um2) = 1.0 mV a device, about 1.4 mV for the pair, inside the trim range
* the kit's lv nmos has an early voltage near 2 V, so without the cascodes the first stage gives only 25 dB
XM1 S1 GN TAIL VSS sg13_lv_nmos w=30u l=0.5u ng=6
XM1C D1 VCASN S1 VSS sg13_lv_nmos w=20u l=0.5u ng=4
XM2 S2 GP TAIL VSS sg13_lv_nmos w=30u l=0.5u ng=6
XM2C O1 VCASN S2 VSS sg13_lv_nmos w=20u l=0.5u ng=4

* mirror load
* sized at (i5 + idac)/2, w/l 20 so gm3 stays near half of gm1 (the mirror was the largest noise source at w/l 40)
* d1 sits 43 mV below o1 at tt; gds4 of 3 uS turns that into 0.13 uA, a 0.2 mV offset the trim removes
XM3 D1 D1 VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XM4 O1 D1 VDD VDD sg13_lv_pmos w=20u l=1u ng=4

* cascode bias
* a 1/16 copy of the load current (1.25u against 20u) through a dense diode on the tail, so vds of m1 and m2
* follows the tail; a larger copy lifts vcasn and drops m2c into triode at slow_hot
XMXP VCASN D1 VDD VDD sg13_lv_pmos w=1.25u l=1u
XMXN VCASN VCASN TAIL VSS sg13_lv_nmos w=0.5u l=2u

* tail, 60 uA for slew rate, 6:1 from the bias diode
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=60u l=2u ng=12

* second stage
* m6 short for a small c1, wide so vsg6 leaves o1 at 0.58 V at slow_cold for the cascoded stack
XM6 VOUT O1 VDD VDD sg13_lv_pmos w=150u l=0.5u ng=30
* m7 long for output resistance, same length as the bias diode for a 25:1 mirror
XM7 VOUT VBN VSS VSS sg13_lv_nmos w=250u l=2u ng=50

* compensation
* cc 0.8 pF (23u square at 1.5 fF/um2) sets gb near 80 MHz with gm1
* rz about 1.9 kohm (7 squares) = (1 + (c1 + cl)/cc)/gm6 puts the lhp zero on p2
XRZ O1 Z VSS rppd w=1u l=7u
XCC Z VOUT cap_cmim w=23u l=23u

* preset switch
* shorts o1 to vout so each trial starts near the detector threshold
XMPN O1 PRESET VOUT VSS sg13_lv_nmos w=1u l=0.13u
XMPP O1 PRESETB VOUT VDD sg13_lv_pmos w=2u l=0.13u
XIPR PRESETB PRESET VDD VSS majortrim_core_inv

* trim dac
* a unit is 1/80 of the bias diode, so 63 units make about 8 uA
* the half-step unit sinks from o1 while cal is high, so the search rounds instead of truncating
XHALF H VBD VSS VSS sg13_lv_nmos w=0.5u l=8u
XSH O1 CAL H VSS sg13_lv_nmos w=1u l=0.13u

XD0 D1 O1 VBD TRIM0 VDD VSS majortrim_dac_group units=1
XD1 D1 O1 VBD TRIM1 VDD VSS majortrim_dac_group units=2
XD2 D1 O1 VBD TRIM2 VDD VSS majortrim_dac_group units=4
XD3 D1 O1 VBD TRIM3 VDD VSS majortrim_dac_group units=8
XD4 D1 O1 VBD TRIM4 VDD VSS majortrim_dac_group units=16
XD5 D1 O1 VBD TRIM5 VDD VSS majortrim_dac_group units=32

* wire loads
XW1 O1 VSS cparasitic c=15f
XW2 D1 VSS cparasitic c=10f
XW3 TAIL VSS cparasitic c=10f
XW4 VOUT VSS cparasitic c=20f
XW5 GN VSS cparasitic c=8f
XW6 GP VSS cparasitic c=8f
.ends majortrim_core

.subckt majortrim_core_inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends majortrim_core_inv

* steering pair and its drivers
* a high bit steers the group to the diode side, which pulls vout down
.subckt majortrim_dac_steer D1 O1 S BIT VDD VSS
XI1 BITB BIT VDD VSS majortrim_core_inv
XI2 BITP BITB VDD VSS majortrim_core_inv
XSA D1 BITP S VSS sg13_lv_nmos w=1u l=0.13u
XSB O1 BITB S VSS sg13_lv_nmos w=1u l=0.13u
.ends majortrim_dac_steer

.subckt majortrim_dac_group D1 O1 VBD BIT VDD VSS units=1
XS D1 O1 S BIT VDD VSS majortrim_dac_steer
* one finger a unit, so a group's mismatch follows its area
XU S VBD VSS VSS sg13_lv_nmos w={units*0.5u} l=8u ng={units}
.ends majortrim_dac_group
