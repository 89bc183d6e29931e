* majortrim_gain: input and feedback resistors for a gain of -2

.subckt majortrim_gain VIN X VOUT VSS

* rin one unit of about 4 kohm, rf two units in series so the ratio tracks
* 4 kohm rather than 5 kohm: the resistors are a fifth of the output noise power
XRIN VIN X VSS rppd w=2u l=30.4u
XRF1 X RM VSS rppd w=2u l=30.4u
XRF2 RM VOUT VSS rppd w=2u l=30.4u

.ends majortrim_gain
