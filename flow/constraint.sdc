# ============================================================================
# constraint.sdc  timing constraints of the wake-up sequencer
# ============================================================================
current_design wake_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# The word comes from the system's own registers on the same clock.
set_input_delay -clock clk -max [expr 0.3 * $period] [get_ports {phase[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {phase[*]}]

# The outputs drive the static gate drivers and bias enables of the macro,
# about 5 fF each plus the wire to them.
set_load 0.015 [all_outputs]
set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en and rst_n are asynchronous: the clock gate and the two-flop synchroniser
# take them, so they keep a one-period bound and no hold check.
set_input_delay -clock clk 0.0 [get_ports {en rst_n}]
set_max_delay $period -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05
