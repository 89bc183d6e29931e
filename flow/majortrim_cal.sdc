create_clock -name clk -period 2000 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bench side
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the bench changes en and det at least 10 ns after a rising edge and 200 ns before the next,
# since det settles only once preset is released at mid-period. rst_n also clears the
# falling-edge flop, so it is released while the clock is low, as in the benches.
set_input_delay -clock clk -min 10 [get_ports {en det}]
set_input_delay -clock clk -max 1800 [get_ports {en det}]

# pd reaches the search registers unsynchronised, so that the edge that first samples it takes
# no decision. it must change at least 10 ns after a rising edge and 10 ns before the next, the
# window timed here, or an edge could load part of a decision. its gating of cal and preset in
# the analog needs no clock.
set_input_delay -clock clk -min 10 [get_ports pd]
set_input_delay -clock clk -max 1990 [get_ports pd]

set_input_delay -clock clk -clock_fall -min 10 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -max 800 [get_ports rst_n]

# the outputs must be settled 500 ns before the next rising edge
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 500 [all_outputs]
