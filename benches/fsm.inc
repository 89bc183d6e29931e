* calibration fsm through d_cosim, with a kit buffer on every output
* the deck defines .param vdd, the model majortrim_cal_cosim and includes the standard-cell netlist

.subckt majortrim_fsm CLK RST_N EN PD DET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL PRESET DONE VDD VSS

* input bridges
* equal thresholds give no unknown state, which the two-state verilator model would drop
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(PD VSS) %vd(DET VSS)]
+ [clk_d rst_n_d en_d pd_d det_d] fsm_in
.model fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* fsm
* the first net of each list is the most significant bit of the wrapper's vectors. the output
* delay is the delay parameter of the deck's model line, which defaults to 1 ns.
afsm [clk_d rst_n_d en_d pd_d det_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d preset_d done_d] majortrim_cal_cosim

* output bridges
adac [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d preset_d done_d]
+ [%vd(trim5_a VSS) %vd(trim4_a VSS) %vd(trim3_a VSS) %vd(trim2_a VSS) %vd(trim1_a VSS)
+ %vd(trim0_a VSS) %vd(cal_a VSS) %vd(preset_a VSS) %vd(done_a VSS)] fsm_out
.model fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers
xtrim5 TRIM5 trim5_a VDD VSS sg13g2_buf_1
xtrim4 TRIM4 trim4_a VDD VSS sg13g2_buf_1
xtrim3 TRIM3 trim3_a VDD VSS sg13g2_buf_1
xtrim2 TRIM2 trim2_a VDD VSS sg13g2_buf_1
xtrim1 TRIM1 trim1_a VDD VSS sg13g2_buf_1
xtrim0 TRIM0 trim0_a VDD VSS sg13g2_buf_1
xcal CAL cal_a VDD VSS sg13g2_buf_2
xpreset PRESET preset_a VDD VSS sg13g2_buf_2
xdone DONE done_a VDD VSS sg13g2_buf_1

.ends majortrim_fsm
