# Wake-up sequencer constraints

set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Receivers and buffers of the macro around the block
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# EN is asynchronous to CLK. Rather than a false path it gets a window after the clock edge, so
# that the synchroniser's recovery and removal checks and the gating into bias_en and valid keep
# a bound. A release inside the recovery window only delays or upsets the first stage, which the
# second stage absorbs.
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports en]
set_input_delay -min 0.0 -clock clk [get_ports en]

# Half a period for the outputs, so they settle before the phases switch on the falling CLK edge
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
