* majortrim_bias: mirror line for m5 and m7, fed from ibias through a 1:4 copy, and the dac gate line

.subckt majortrim_bias IBIAS VBN VBD PD PDB VDD VSS

* reference diode
* 10 uA at 2 uA per square, the length of m5 and m7
* the cascode diode lifts ibias to about 0.6 V so that the copy below sees the same vds as mb
XMBC IBIAS IBIAS N VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMB N N VSS VSS sg13_lv_nmos w=10u l=2u ng=2

* copy into the pmos mirror
XMRC P IBIAS R VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMR R N VSS VSS sg13_lv_nmos w=10u l=2u ng=2
XMP1 P P VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XMP2 Q P VDD VDD sg13_lv_pmos w=64u l=2u ng=8

* line diode
* vbn is driven by a diode at four times the reference current, so its 1/gm (about 1.6 kohm) rather than
* ibias's diode and a filter resistor (about 9 kohm) discharges the 6 to 9 pF of gate on vbn. m7's
* gate-drain capacitance kicks vbn up by about 20 mV when vout leaves the low rail, and the slow line
* held vout 0.1% off for 100 ns after the overload.
* mlc drops q to about vdd - vsg so that mp2 sees the vds of mp1
XMLC Q Q VBN VSS sg13_lv_nmos w=40u l=0.5u ng=8
XML VBN VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=8
XCBN VBN VSS cap_cmim w=20u l=20u

* dac gate line
* the dac units draw no gate current, so vbd is a filtered copy of the reference diode
* and steering glitches stay off vbn
XRBD N VBD VSS rppd w=0.5u l=40u
XCBD VBD VSS cap_cmim w=10u l=10u

* power-down
* ibias is sunk below 10 mV, so the system's source may stay on. p at vdd turns both pmos
* mirrors off
XSI IBIAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XSP P PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XSN VBN PD VSS VSS sg13_lv_nmos w=2u l=0.13u
XSD VBD PD VSS VSS sg13_lv_nmos w=1u l=0.13u

XW1 VBN VSS cparasitic c=20f
.ends majortrim_bias
