# Sequencer constraints, every register on the falling edge

source /opt/signoff/sdc.tcl

# 100 MHz sensor clock, 50% duty
create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# jitter of the clock source
set_clock_uncertainty -setup 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# A small standard cell drives every input, and each output sees a few gates and their wiring (20 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set outside [at_mean_arrival clk]

# The latch's dec and ready are valid 4 ns after the rising edge.
set_input_delay {*}$outside -max 4.0 [get_ports {dec ready}]

# The latch resets at the falling edge and lets dec and ready change 0.70 ns after it (ready at
# ff_hot, until latch_out holds it), so the minimum is counted from the falling edge. Counted from
# the rising edge as 5.70 ns, it would be held against the previous falling edge and check nothing.
set_input_delay {*}$outside -clock_fall -min 0.70 -add_delay [get_ports {dec ready}]

# SoC registers on the rising edge drive start and scan, with 2 ns of clock-to-output and wiring at
# most and 0.1 ns at least.
set_input_delay {*}$outside -max 2.0 [get_ports {start scan_en scan_in}]
set_input_delay {*}$outside -min 0.1 [get_ports {start scan_en scan_in}]

# An SoC register on the rising edge releases the reset, so it gets the same delays, and recovery
# and removal are timed against the falling edge.
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# The analog controls must settle in the low phase. pulse_gen captures pump_en and fine at the next
# rising edge, so 1 ns is kept before it for its setup and the wiring. No hold margin is needed,
# because they change half a period away from that edge.
set analog_controls [get_ports {en cal chop pump_en fine preset}]
set_output_delay {*}$outside -max 1.0 $analog_controls
set_output_delay {*}$outside -min 0.0 $analog_controls

# SoC registers capture busy and scan_out at the rising edge, with 2 ns for their setup and the wiring.
set_output_delay {*}$outside -max 2.0 [get_ports {busy scan_out}]
set_output_delay {*}$outside -min 0.0 [get_ports {busy scan_out}]
