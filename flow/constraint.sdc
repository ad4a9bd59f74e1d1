current_design trim_decoder

# VIRTUAL CLOCK
# The decoder has no clock. A 50 MHz test clock writes the trim words and the TC code into the pad or fuse
# register and captures the switches one period later, so every pin-to-pin path is timed against it.
set clk_period 20.0
create_clock -name trim_clock -period $clk_period

# INPUTS
# The register's clock-to-output and the pad logic take 30 % of the period. The word changes no earlier
# than 5 % of the period after the edge.
set_input_delay -max [expr {0.30 * $clk_period}] -clock trim_clock [all_inputs]
set_input_delay -min [expr {0.05 * $clk_period}] -clock trim_clock [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs] ;# kit buffer of the pad or fuse logic

# OUTPUTS
# The switches and their gate nets take 30 % of the period to settle. Nothing behind the decoder needs the
# old word held.
set_output_delay -max [expr {0.30 * $clk_period}] -clock trim_clock [all_outputs]
set_output_delay -min 0.0 -clock trim_clock [all_outputs]

# Each output drives about 3 fF of switch gates at the edge of its block. The 0.2 pF stands for the route
# there, with a wide margin.
set_load 0.2 [all_outputs]
