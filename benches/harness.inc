* bench fixtures shared by the decks

* sar common-mode reference
* the sar's buffered 0.65 V reference has 500 ohm of output resistance, and its own 20 pF
* decoupling capacitor sits at the pin (115.4 um square, 20.0 pF at typical)
.subckt vcm_ref VCM VSS
VREF REF VSS 0.65
RREF REF VCM 500
XCD VCM VSS cap_cmim w=115.4u l=115.4u
.ends vcm_ref

* sar sampling switch, closed, and its 2 pF array
.subckt sar_load VOUT VDD VSS
XSN VOUT VDD SMP VSS sg13_lv_nmos w=4u l=0.13u
XSP VOUT VSS SMP VDD sg13_lv_pmos w=8u l=0.13u
XCS SMP VSS cap_cmim w=36.5u l=36.5u
.ends sar_load

* static trim code and control levels through standard-cell buffers
.subckt static_logic TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL PRESET VDD VSS code=32 cal=0 preset=0
VB0 B0 VSS {vdd*(floor(code/1)-2*floor(code/2))}
VB1 B1 VSS {vdd*(floor(code/2)-2*floor(code/4))}
VB2 B2 VSS {vdd*(floor(code/4)-2*floor(code/8))}
VB3 B3 VSS {vdd*(floor(code/8)-2*floor(code/16))}
VB4 B4 VSS {vdd*(floor(code/16)-2*floor(code/32))}
VB5 B5 VSS {vdd*(floor(code/32)-2*floor(code/64))}
VBC BC VSS {vdd*cal}
VBP BP VSS {vdd*preset}
X0 TRIM0 B0 VDD VSS sg13g2_buf_1
X1 TRIM1 B1 VDD VSS sg13g2_buf_1
X2 TRIM2 B2 VDD VSS sg13g2_buf_1
X3 TRIM3 B3 VDD VSS sg13g2_buf_1
X4 TRIM4 B4 VDD VSS sg13g2_buf_1
X5 TRIM5 B5 VDD VSS sg13g2_buf_1
XC CAL BC VDD VSS sg13g2_buf_1
XP PRESET BP VDD VSS sg13g2_buf_1
.ends static_logic

* system bias source
* a pmos mirror on its own supply, as a bias distribution feeds one block: its own 10 uA reference
* into a diode and a copy of the same size, long for output resistance, and the wire to the pin
.subckt ibias_source OUT VSUP VSS iref=10u
IREF G VSS {iref}
XD G G VSUP VSUP sg13_lv_pmos w=4u l=4u
XO OUT G VSUP VSUP sg13_lv_pmos w=4u l=4u
XW OUT VSS cparasitic c=100f
.ends ibias_source
