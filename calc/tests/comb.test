source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot layout comb.tcl]

# MAGIC STAND-INS
# The generator only needs box, paint, label and port, so they are recorded
# here instead of drawn.
proc resetLayout {} {
    set ::currentBox {}
    set ::rectangles {}
    set ::ports {}
}
proc box {mode args} {
    set ::currentBox [lmap value $args {string map {um {}} $value}]
}
proc paint {type} {
    lappend ::rectangles [list $type {*}$::currentBox]
}
proc label {name args} {
    set ::lastLabel [list $name [lindex $args end] {*}$::currentBox]
}
proc port {args} {
    if {[lindex $args 0] eq "make"} {
        lappend ::ports [list [lindex $args 1] {*}$::lastLabel]
    }
}

proc halfTurn {rectangles width height} {
    lmap rectangle $rectangles {
        lassign $rectangle type left bottom right top
        list $type [format %.3f [expr {$width - $right}]] [format %.3f [expr {$height - $top}]] \
            [format %.3f [expr {$width - $left}]] [format %.3f [expr {$height - $bottom}]]
    }
}

test comb-four "four fingers: two buses, fingers alternating between them" -body {
    resetLayout
    comb::draw 4 0.14 0.14 2.0 met2 0.2 0.3
    set ::rectangles
} -result {{m2 0.000 0.000 0.980 0.300} {m2 0.000 2.700 0.980 3.000} {m2 0.000 0.300 0.140 2.500} {m2 0.280 0.500 0.420 2.700} {m2 0.560 0.300 0.700 2.500} {m2 0.840 0.500 0.980 2.700}}

test comb-ports "port a on the bottom bus, port b on the top bus" -body {
    resetLayout
    comb::draw 4 0.14 0.14 2.0 met2 0.2 0.3
    set ::ports
} -result {{1 a m2 0.000 0.000 0.980 0.300} {2 b m2 0.000 2.700 0.980 3.000}}

test comb-symmetric "the design comb is the same after a half turn" -body {
    resetLayout
    lassign [comb::design] width height
    expr {[lsort $::rectangles] eq [lsort [halfTurn $::rectangles $width $height]]}
} -result 1

test comb-design-size "the design comb has the calculator's outline" -body {
    resetLayout
    lassign [comb::design] width height
    set model [fingercap::stack $::fingercap::design]
    list [expr {abs($width - [dict get $model width]) < 1e-9}] [expr {abs($height - [dict get $model height]) < 1e-9}]
} -result {1 1}

test comb-design-count "the design comb has N fingers and two buses" -body {
    resetLayout
    comb::design
    expr {[llength $::rectangles] - 2 == [dict get $::fingercap::design N]}
} -result 1

test comb-defaults "end gap defaults to the spacing and bus to twice the width" -body {
    resetLayout
    comb::draw 2 0.14 0.2 1.0 met1
    set ::rectangles
} -result {{m1 0.000 0.000 0.480 0.280} {m1 0.000 1.680 0.480 1.960} {m1 0.000 0.280 0.140 1.480} {m1 0.340 0.480 0.480 1.680}}

foreach {name arguments pattern} {
    odd-N {5 0.14 0.14 15 met2} {*even integer*}
    text-N {six 0.14 0.14 15 met2} {*even integer*}
    off-grid {4 0.1425 0.14 15 met2} {*width is off the 5 nm grid*}
    garbled-length {4 0.14 0.14 15..0 met2} {*length is not a positive number*}
    negative-spacing {4 0.14 -0.14 15 met2} {*spacing is not a positive number*}
    unknown-layer {4 0.14 0.14 15 poly} {*layer must be one of*}
    missing-length {4 0.14 0.14} {*wrong # args*}
} {
    test comb-refuses-$name "the generator fails on $name" -body {
        resetLayout
        comb::draw {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
