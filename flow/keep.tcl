# Every synthesised gate keeps its cell, so the layout holds the netlist that
# the transistor column simulates. The flow may still add buffers of its own.
if {[info exists ::released_instances]} {
    foreach instance $::released_instances {
        $instance setDoNotTouch 1
    }
    unset ::released_instances
} else {
    set_dont_touch [get_cells *]
}
