# CLOCKS
# clk is used on both edges: the counter moves on the rising edge and the
# window latch is open while it is low. The virtual clock marks the accesses at
# the ports, rising at e0 and falling at e4, without the sequencer's own latency.
create_clock -name clk -period 2.5 [get_ports clk]
create_clock -name access -period 10 -waveform {0 5}
set_input_transition 0.08 [all_inputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# OUTPUT LOADS
# Gate and estimated wire capacitance of the column, rounded up. data_out is
# given one kit gate and a short wire.
set_load 0.015 [get_ports {wl*}]
set_load 0.020 [get_ports {pre_n az az_n sae wen din din_n}]
set_load 0.010 [get_ports data_out]

# RESET
# rst_n is released 0.3 ns to 0.9 ns after a falling edge of clk, about half a
# cycle from the rising edge that becomes e0. Released at the falling edge
# itself, it misses the removal check of the reset-release register by 0.13 ns
# at ss, -40 C, where that register's clock comes late through the clock
# buffer and its gate.
set_input_delay -clock clk -clock_fall -max 0.9 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports rst_n]

# INPUTS
# row, write_en and data_in change after e0 and must be valid by e2, when the
# input latches close. sa_q changes only after sense enable rises at e4, and is
# valid 4.5 ns after the wordline rises at e3, which is 3.25 ns after e4.
set latched_inputs [get_ports {row* write_en data_in}]
set_input_delay -clock access -max 2.5 $latched_inputs
set_input_delay -clock access -min 0.0 $latched_inputs
set_input_delay -clock access -clock_fall -max 3.25 [get_ports sa_q]
set_input_delay -clock access -clock_fall -min 0.0 [get_ports sa_q]

# DERIVED CLOCKS
# In a session with both corners loaded, a derived clock takes the slow
# corner's latency up to its divider at the fast corner too, and shows hold
# misses that are not there. These clocks are created only in the timing of the
# routed design, which loads one corner at a time, so the flow's own repair
# never sees them.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built && [llength [get_scenes *]] == 1} {
    # The input latches are open from e0 to e2, while count is 00.
    set capture_driver [get_pins -of_objects [get_nets capture] -filter "direction == output"]
    create_generated_clock -name capture -source [get_ports clk] -edges {1 3 9} $capture_driver

    # The output register loads on the fall of count[1], which is e0.
    set output_register [get_cells -of_objects [get_pins -of_objects [get_nets data_out] -filter "direction == output"]]
    set output_clock_pin [get_pins -of_objects $output_register -filter "is_clock"]
    create_generated_clock -name output_load -source [get_ports clk] -edges {5 9 13} $output_clock_pin
    set_propagated_clock [get_clocks {capture output_load}]

    # run rises once, at the first e0, while count[1] is held low, so the output
    # register sees no clock edge near the release of its reset.
    set_false_path -hold -to [get_pins -of_objects $output_register -filter "name == RESET_B"]
}
