# A kept gate is skipped by global connection and refuses the tree builder's
# moves, so both steps get the gates released and keep.tcl marks them again.
set ::released_instances {}
foreach instance [[ord::get_db_block] getInsts] {
    if {[$instance isDoNotTouch]} {
        lappend ::released_instances $instance
        $instance setDoNotTouch 0
    }
}
