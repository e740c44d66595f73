set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# The kept gates stay released here, because a buffer cannot be put in front
# of a kept gate's input.
repair_timing_helper

detailed_placement

source [file join [file dirname [info script]] keep.tcl]
