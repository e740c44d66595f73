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

    # The output register loads on the rise of count1_n, which is e0.
    set output_register [get_cells -of_objects [get_pins -of_objects [get_nets data_out] -filter "direction == output"]]
    set output_clock_pin [get_pins -of_objects $output_register -filter "is_clock"]
    create_generated_clock -name output_load -source [get_ports clk] -edges {1 5 9} $output_clock_pin
    set_propagated_clock [get_clocks {capture output_load}]

    # run rises once, at the first e0, while count[1] is held low, so the output
    # register sees no clock edge near the release of its reset.
    set_false_path -hold -to [get_pins -of_objects $output_register -filter "name == RESET_B"]
}

# OUTPUTS
# Outputs are timed only in the routed design, one corner at a time, so the
# flow's own repair never buffers a phase line for them.
if {[info exists ::clock_tree_built] && $::clock_tree_built && [llength [get_scenes *]] == 1} {
    # Every line of an access has settled by e0 of the next, when the input
    # latches open again and data_out is loaded. The counter moves an output
    # only at e2 and e4, so a path from clk to e0 starts two cycles ahead.
    set_output_delay -clock access 0 [all_outputs]
    set_multicycle_path -setup 2 -start -from [get_clocks clk] -to [get_clocks access]
    set_multicycle_path -hold 1 -start -from [get_clocks clk] -to [get_clocks access]

    # The window latch switches the phases at e3 and e5. At the slow corner a
    # wordline lags its clock edge by more than a slot in the routed timing,
    # so the lines are timed against each other. As a clock of its own, with one rise and one fall an
    # access, the window gives every check below its own edge.
    set window_driver [get_pins -of_objects [get_nets window] -filter "direction == output"]
    create_generated_clock -name window -source [get_ports clk] -edges {4 6 12} $window_driver
    set_propagated_clock [get_clocks window]

    # ORDER OF THE PHASES
    # At e3 the precharge turns off before a wordline opens or the write
    # driver turns on. At e5 of a write the wordline and the write driver turn
    # off before the precharge turns on. Auto-zero opens (az, then az_n) before
    # a wordline moves the bitline, and the write data is set before the write
    # driver turns on. Each check is the order alone, with no margin.
    #
    # pre_n comes from a gate of the window, the delayed window and the
    # interlock, which is high while every group enable is low. The gate raises
    # pre_n with the first of its inputs and lowers it with the last. At e3 the
    # window rises first, because the delayed window and the group enables move
    # only after it, so no rise of pre_n is timed through the other two. At e5
    # of a write the window falls first and pre_n falls after the interlock
    # rises, so the wordline and the write driver are checked against the
    # interlock's rise.
    set precharge [get_ports pre_n]
    set interlock [get_pins precharge_gate/C]
    set_false_path -through $interlock -rise_to $precharge
    set_false_path -through [get_pins precharge_gate/B] -rise_to $precharge
    foreach wordline [get_ports wl*] {
        set_data_check -rise_from $wordline -rise_to $precharge -setup 0
        set_data_check -rise_from $interlock -fall_to $wordline -setup 0
        set_data_check -rise_from $wordline -fall_to [get_ports az] -setup 0
        set_data_check -rise_from $wordline -rise_to [get_ports az_n] -setup 0
    }
    set_data_check -rise_from [get_ports wen] -rise_to $precharge -setup 0
    set_data_check -rise_from $interlock -fall_to [get_ports wen] -setup 0
    set_data_check -rise_from [get_ports wen] -to [get_ports din] -setup 0
    set_data_check -rise_from [get_ports wen] -to [get_ports din_n] -setup 0

    # The StrongARM's reset kick must land before auto-zero closes. Sense enable
    # and auto-zero both fall back with the delayed window, but auto-zero also
    # follows the window itself, and STA takes the window's fall through that
    # input as a closing of auto-zero, 1.3 ns early at the slow Liberty. The
    # gate closes only once both are low, so this order is not checked here.
    # The phases bench measures it on the transistors at every corner.

    # Auto-zero opens at e3 with the window and closes after e5 through the
    # delayed window. The delayed window rises after the window, when az is
    # already low, so no fall of az is timed through it. The window falls
    # before the delayed window, so az never rises with it, and the window's
    # clock, which times the rise of az against sense enable, is stopped there.
    set_false_path -rise_through [get_pins autozero_gate/A1]

    # Only window edges are references. The same outputs also move from the
    # counter and the input latches, and STA would take those moves as
    # references too, paired with any edge of clk.
    set_false_path -from [get_clocks {clk capture window}] -through [all_outputs] -to [get_clocks {clk capture}]

    # A data check compares lines at the same edge. The held bits settle from
    # e0 to e2, so they are timed forward to the window's rise at e3. At e5
    # only the window's own fall is compared: the counter closes a read's
    # wordline at e4, and a cell keeps its value under a read's wordline with
    # the bitlines precharged.
    set_multicycle_path -setup 1 -from [get_clocks {clk capture}] -rise_to [get_clocks window]
    set_false_path -from [get_clocks {clk capture}] -fall_to [get_clocks window]
}
