* majortrim_bias: mirror line for m5 and m7, fed from ibias through a 1:4 copy, and the dac gate line

.subckt majortrim_bias IBIAS VBN VBD PD PDB VDD VSS

* input switch
* opens in power-down, so the system's pmos source leaves saturation and carries only leakage.
* l = 0.5u keeps that leakage small with vdd across the switch. the reference diode's gate is
* taken behind the switch, so its drop only lifts the pin
XSW I PD IBIAS VDD sg13_lv_pmos w=10u l=0.5u ng=2

* reference diode
* 10 uA at 2 uA per square, the length of m5 and m7
* the cascode diode lifts i to about 0.6 V so that the copy below sees the same vds as mb
XMBC I I N VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMB N N VSS VSS sg13_lv_nmos w=10u l=2u ng=2

* copy into the pmos mirror
XMRC P I R VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMR R N VSS VSS sg13_lv_nmos w=10u l=2u ng=2
XMP1 P P VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XMP2 VBN P VDD VDD sg13_lv_pmos w=64u l=2u ng=8

* line diode
* vbn is driven by a diode at four times the reference current, so its 1/gm (about 1.6 kohm) rather than
* ibias's diode and a filter resistor (about 9 kohm) discharges the 6 to 9 pF of gate on vbn. m7's
* gate-drain capacitance kicks vbn up by about 20 mV when vout leaves the low rail, and the slow line
* held vout 0.1% off for 100 ns after the overload.
* mp2 drains straight into it, so its vsd is vdd - vbn, 0.2 V to 0.5 V above mp1's vsg, and the line
* runs 0.5% to 2.6% above four times the copy. a cascode diode between them would need a vgs that
* moves from 0.2 V to 0.5 V over the corners to close that gap
XML VBN VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=8
XCBN VBN VSS cap_cmim w=20u l=20u

* dac gate line
* the dac units draw no gate current, so vbd is a filtered copy of the reference diode
* and steering glitches stay off vbn
XRBD N VBD VSS rppd w=0.5u l=40u
XCBD VBD VSS cap_cmim w=10u l=10u

* power-down
* i at vss turns the copy off, p at vdd turns both pmos mirrors off
XSI I PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XSP P PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XSN VBN PD VSS VSS sg13_lv_nmos w=2u l=0.13u
XSD VBD PD VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends majortrim_bias
