source [file join [file dirname [file normalize [info script]]] common.tcl]

# THE KIT'S M1M2 FINGER CELLS
# Cs of the kit's typical model and of Magic's extraction of the same cell
# (make combs), in fF, and the comb that stack mode sees in each cell
set cells {
    sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield 4.370 5.571
        {N 6 W 0.14 S 0.14 L 3.67 G 0.14 bus 0.32 layer {met1 met2} rail 0.17}
    sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield 35.000 48.580
        {N 28 W 0.14 S 0.14 L 6.92 G 0.14 bus 0.32 layer {met1 met2} rail 0.17}
}

set ratios {}
foreach {cell kit magic geometry} $cells {
    lappend ratios [expr {$kit / [dict get [fingercap::stack $geometry] Cs]}]
    test kit-magic-$cell "stack mode within 10% of Magic on $cell" -match relative -body {
        dict get [fingercap::stack $geometry] Cs
    } -result [list $magic 0.10]
    test kit-corrected-$cell "corrected stack mode within 10% of the kit's model of $cell" -match relative -body {
        dict get [fingercap::corrected $geometry] Cs
    } -result [list $kit 0.10]
}

test kit-fit "the correction is the mean ratio of the kit to stack mode" -match relative -body {
    set ::fingercap::silicon
} -result [list [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}] 0.01]

test kit-plates "the correction leaves the plates and R alone" -body {
    set geometry {N 48 W 0.14 S 0.14 L 15 layer met2}
    set stack [fingercap::stack $geometry]
    set corrected [fingercap::corrected $geometry]
    lmap key {C1 C2 R} {expr {[dict get $stack $key] == [dict get $corrected $key]}}
} -result {1 1 1}

test kit-terms "the correction scales every term of Cs alike" -match relative -body {
    set corrected [fingercap::corrected {N 6 W 0.14 S 0.14 L 3.67 layer {met1 met2} rail 0.17}]
    expr {([dict get $corrected C3] + [dict get $corrected CN] + [dict get $corrected Cend]
        + [dict get $corrected Crail] + [dict get $corrected Cv]) / [dict get $corrected Cs]}
} -result {1.0 1e-12}

test kit-refuses "a garbled dimension fails in corrected mode too" -body {
    fingercap::corrected {N 48 W 0.14 S x L 15 layer met2}
} -returnCodes error -match glob -result {*dimension S is not a positive number*}

cleanupTests
