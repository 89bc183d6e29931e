* majortrim_gain: input and feedback resistors for a gain of -2

.subckt majortrim_gain VIN X VOUT VSS

* rin one unit of about 5 kohm, rf two units in series so the ratio tracks
XRIN VIN X VSS rppd w=2u l=38u
XRF1 X RM VSS rppd w=2u l=38u
XRF2 RM VOUT VSS rppd w=2u l=38u

XW1 X VSS cparasitic c=10f
.ends majortrim_gain
