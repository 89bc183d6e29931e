* majortrim_core: two-stage miller op amp with nulling resistor, preset switch and 6-bit trim dac

.subckt majortrim_core VDD VSS GP GN VOUT VBN VBD CAL PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PDB

* input pair
* w/l 90 in weak inversion for the largest gm1 at 45 uA a side
* l = 1.2u: the kit's lv nmos is dibl-limited (gm/gds near 30 at l = 1u), and a longer pair loads gn
* and costs phase margin
* sigma(vth) 3.9 mV um / sqrt(130 um2) = 0.34 mV a device
* no cascodes: vdd - vsg6 - (vcm - vgs1) leaves about 0.3 V at ss, 85 C, 1.14 V for two stacked devices
XM1 D1 GN TAIL VSS sg13_lv_nmos w=108u l=1.2u ng=18
XM2 O1 GP TAIL VSS sg13_lv_nmos w=108u l=1.2u ng=18

* mirror load
* balance condition with the dac current: 49 uA in w/l 87 against 250 uA in m6's w/l 450, both at
* l = 0.8u, so vsg4 = vsg6 and d1 = o1 (the first stage has only 25 dB, so any d1 - o1 is offset)
XM3 D1 D1 VDD VDD sg13_lv_pmos w=70u l=0.8u ng=14
XM4 O1 D1 VDD VDD sg13_lv_pmos w=70u l=0.8u ng=14

* output cascode bias
* half the load current (35u against 70u) into a short diode near strong inversion, whose vgs falls
* with temperature as fast as vgs7c plus vdsat7 do, so m7 and m7c both keep about 60 mV over vdsat
* at vout = 0.45 V from 0 C to 85 C. the output step kicks vbc through m7c's gate capacitance, and at
* an eighth of the load current the diode took 18 ns to pull it back, which held vout 0.1% off
* until 41 ns at tt; at half the load current the step settles in 32.6 ns there.
XMXP VBC D1 VDD VDD sg13_lv_pmos w=35u l=0.8u ng=8
* mxn's width sets vbc: narrower starves m7c and wider starves m7 at vout = 0.45 V; 2.2u and 2.3u were
* tried on the extraction (design failures, "Model settling 23.5% faster than the transistors at tt")
XMXN VBC VBC VSS VSS sg13_lv_nmos w=2.25u l=0.8u

* tail, 90 uA for slew rate, 9:4 from the 40 uA line diode
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=90u l=2u ng=18

* second stage
* with m7 cascoded, gds6 sets the second stage's gain. w/l 450 keeps vdsat6 low enough that the gain
* holds 60 dB at vout = 0.85 V and 1.14 V, against the c1 it adds
XM6 VOUT O1 VDD VDD sg13_lv_pmos w=360u l=0.8u ng=72
* m7 at the line diode's length for 250 uA, m7c wide so its vdsat leaves room at 0.45 V
XM7C VOUT VBC S7 VSS sg13_lv_nmos w=500u l=1u ng=100
XM7 S7 VBN VSS VSS sg13_lv_nmos w=250u l=2u ng=50

* compensation
* cc 1.5 pF (32u square): gm1 is 1.5 times the first cut's, so cc keeps beta*gb near 30 MHz
* rz about 2.3 kohm (9 squares), tuned on the loop bench for phase margin against noise
XRZ O1 Z VSS rppd w=1u l=9u
XCC Z VOUT cap_cmim w=32u l=32u

* preset switch
* shorts o1 to vout so each trial starts near the detector threshold
XMPN O1 PRESET VOUT VSS sg13_lv_nmos w=1u l=0.13u
XMPP O1 PRESETB VOUT VDD sg13_lv_pmos w=2u l=0.13u
XIPR PRESETB PRESET VDD VSS majortrim_core_inv

* trim dac
* a unit is 1/80 of the reference diode, so 63 units make about 8 uA
* the half-step unit sinks from o1 while cal is high, so the search rounds instead of truncating
XHALF H VBD VSS VSS sg13_lv_nmos w=0.5u l=8u
XSH O1 CAL H VSS sg13_lv_nmos w=1u l=0.13u

XD0 D1 O1 VBD TRIM0 VDD VSS majortrim_dac_group units=1
XD1 D1 O1 VBD TRIM1 VDD VSS majortrim_dac_group units=2
XD2 D1 O1 VBD TRIM2 VDD VSS majortrim_dac_group units=4
XD3 D1 O1 VBD TRIM3 VDD VSS majortrim_dac_group units=8
XD4 D1 O1 VBD TRIM4 VDD VSS majortrim_dac_group units=16
XD5 D1 O1 VBD TRIM5 VDD VSS majortrim_dac_group units=32

* power-down
* o1 at vdd turns m6 off, d1 at vdd turns the mirror and mxp off, so vbc falls. both nodes carry
* only leakage once vbn and vbd are low and the pair's gates are at vss, so a minimum switch is
* enough, and it adds about 1 fF to o1
XPO O1 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD D1 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u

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
