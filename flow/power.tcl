# SESSION
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(POWER_LIB)
read_db $::env(POWER_ODB)
read_spef $::env(POWER_SPEF)
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# ACTIVITY
# A cell on the clock network switches with the clock. Any other added cell is
# given one transition every clock cycle (0.4 per ns), an upper bound, because
# every register and latch of the sequencer moves at most once a cycle.
set cells [get_cells $::env(POWER_CELLS)]
foreach cell $cells {
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
        if {[get_property $pin clocks] eq ""} {
            set_power_activity -pins $pin -density 0.4 -duty 0.5
        }
    }
}

# REPORT
set report $::env(POWER_REPORT)
file delete $report
report_power -instances $cells -digits 4 > $report
