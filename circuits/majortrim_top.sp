* majortrim_top: the driver with its calibration blocks

.subckt majortrim_top VDD VSS IBIAS VCM VIN VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL PRESET DET
XBIAS IBIAS VBN VBD VDD VSS majortrim_bias
XGAIN VIN X VOUT VSS majortrim_gain
XCALSW X GN GP VCM CAL VDD VSS majortrim_calsw
XCORE VDD VSS GP GN VOUT VBN VBD CAL PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 majortrim_core
XDET VOUT DET CAL VDD VSS majortrim_detect
.ends majortrim_top
