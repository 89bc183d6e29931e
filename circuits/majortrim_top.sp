* majortrim_top: the driver with its calibration blocks

.subckt majortrim_top VDD VSS IBIAS VCM VIN VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL PRESET DET PD
XPDG PD CAL PRESET PDB CALG PRESETG VDD VSS majortrim_pdgate
XBIAS IBIAS VBN VBD PD PDB VDD VSS majortrim_bias
XGAIN VIN X VOUT VSS majortrim_gain
XCALSW X GN GP VCM CALG PD PDB VDD VSS majortrim_calsw
XCORE VDD VSS GP GN VOUT VBN VBD CALG PRESETG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PDB majortrim_core
XDET VOUT DET CALG VDD VSS majortrim_detect
.ends majortrim_top
