* majortrim_bias: mirror diode from ibias and the dac gate line

.subckt majortrim_bias IBIAS VBN VBD VSS

* bias diode
* 10 uA at 2 uA per square, the length of m5 and m7
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=2
XCBN VBN VSS cap_cmim w=20u l=20u
XRBN IBIAS VBN VSS rppd w=1u l=10u

* dac gate line
* the dac units draw no gate current, so vbd is a filtered copy of the diode voltage
* and steering glitches stay off vbn
XRBD IBIAS VBD VSS rppd w=0.5u l=40u
XCBD VBD VSS cap_cmim w=10u l=10u

XW1 VBN VSS cparasitic c=20f
.ends majortrim_bias
