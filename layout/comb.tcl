namespace eval comb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable paint {met1 m1 met2 m2 met3 m3 met4 m4}
    variable grid 5   ;# nm
}

# Interdigital comb of N fingers on one metal layer, lower left corner at the
# origin. Plate a is the bus along the bottom and the even fingers, plate b
# the bus along the top and the odd fingers. With N even the comb is the same
# after a half turn, so both plates see the same parasitics to ground.
# Lengths in um; gap is the end gap (default spacing), bus the bus width
# (default twice the finger width).
proc comb::draw {N width spacing length layer {gap ""} {bus ""}} {
    variable paint
    if {![string is integer -strict $N] || $N < 2 || $N % 2} {
        error "comb: finger count must be an even integer of 2 or more: \"$N\""
    }
    if {![dict exists $paint $layer]} {
        error "comb: layer must be one of [join [dict keys $paint] {, }]: \"$layer\""
    }
    if {$gap eq ""} {
        set gap $spacing
    }
    if {$bus eq ""} {
        set bus [expr {2.0 * $width}]
    }
    foreach name {width spacing length gap bus} {
        set $name [OnGrid $name [set $name]]
    }
    set type [dict get $paint $layer]
    set pitch [expr {$width + $spacing}]
    set right [expr {$N * $width + ($N - 1) * $spacing}]
    set top [expr {$length + 2 * $gap + 2 * $bus}]

    # buses
    Rectangle $type 0 0 $right $bus
    Rectangle $type 0 [expr {$top - $bus}] $right $top

    # fingers
    for {set finger 0} {$finger < $N} {incr finger} {
        set left [expr {$finger * $pitch}]
        if {$finger % 2 == 0} {
            Rectangle $type $left $bus [expr {$left + $width}] [expr {$top - $bus - $gap}]
        } else {
            Rectangle $type $left [expr {$bus + $gap}] [expr {$left + $width}] [expr {$top - $bus}]
        }
    }

    # plate ports
    Port a 1 $type 0 0 $right $bus
    Port b 2 $type 0 [expr {$top - $bus}] $right $top
    return [list [Micron $right] [Micron $top]]
}

# Draws the design comb of calc/design.tcl
proc comb::design {} {
    variable root
    uplevel #0 [list source [file join $root calc design.tcl]]
    set geometry $::fingercap::design
    foreach key {N W S L layer} {
        if {![dict exists $geometry $key]} {
            error "comb: design geometry has no $key"
        }
    }
    set gap [expr {[dict exists $geometry G] ? [dict get $geometry G] : ""}]
    set bus [expr {[dict exists $geometry bus] ? [dict get $geometry bus] : ""}]
    dict with geometry {
        return [draw $N $W $S $L $layer $gap $bus]
    }
}

# Dimension in um to an integer count of nm on the manufacturing grid
proc comb::OnGrid {name value} {
    variable grid
    if {![string is double -strict $value] || !($value > 0.0) || $value > 1e4} {
        error "comb: $name is not a positive number: \"$value\""
    }
    set nanometres [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nanometres) > 1e-6 || $nanometres % $grid} {
        error "comb: $name is off the $grid nm grid: $value"
    }
    return $nanometres
}

proc comb::Micron {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

proc comb::Box {left bottom right top} {
    box values [Micron $left]um [Micron $bottom]um [Micron $right]um [Micron $top]um
}

proc comb::Rectangle {type left bottom right top} {
    Box $left $bottom $right $top
    paint $type
}

proc comb::Port {name index type left bottom right top} {
    Box $left $bottom $right $top
    label $name FreeSans 0.1um 0 0 0 center $type
    port make $index
    port use signal
    port class inout
}
