# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# INPUTS
# The controller's registers run on the same clock and settle within half a period.
# No credit is taken for their clock-to-output delay.
set_input_delay -max 50 -clock clk [all_inputs -no_clocks]
set_input_delay -min 0 -clock clk [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# RST_N releases through the two-flop synchroniser, so its path into the
# synchroniser's clear pins is not timed.
set_false_path -from [get_ports rst_n]

# SUP_READY comes from the supply supervisor with no relation to CLK and passes to
# READY through one gate, so its path is not timed either.
set_false_path -from [get_ports sup_ready]

# OUTPUTS
# The level shifters and the controller, which samples BUSY on the next edge, get
# the second half of the period. The load is a level shifter input (about 10 fF of
# gate, from its input devices) and its wiring.
set_output_delay -max 50 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
