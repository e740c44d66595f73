namespace eval plates {
    variable grounds {vss vsubs 0}
}

# SPICE value with an optional scale suffix, in fF
proc plates::femtofarads {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumak]?)f?$} $text -> number suffix]} {
        error "plates: unparsed capacitance \"$text\""
    }
    set scale [dict get {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 m 1e12 meg 1e24 k 1e18 {} 1e15} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# Capacitors of one subcircuit as a dict {net {other fF ...}}, both ways
proc plates::load {path cell} {
    if {![file readable $path]} {
        error "plates: no netlist at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set found 0
    set coupling [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match c* $first]} {
            continue
        }
        if {[llength $words] < 4} {
            error "plates: unparsed capacitor line in $path: $line"
        }
        lassign $words - a b value
        set a [string tolower $a]
        set b [string tolower $b]
        set value [femtofarads $value]
        if {$a eq $b} {
            continue
        }
        foreach {one other} [list $a $b $b $a] {
            set previous [expr {[dict exists $coupling $one $other] ? [dict get $coupling $one $other] : 0.0}]
            dict set coupling $one $other [expr {$previous + $value}]
        }
    }
    if {!$found} {
        error "plates: no subcircuit $cell in $path"
    }
    if {$inside} {
        error "plates: subcircuit $cell has no .ends in $path"
    }
    return $coupling
}

# Capacitance of a plate net to ground, to vdd, and to signal nets other
# than its partner plate, in fF
proc plates::plate {coupling plate partner} {
    variable grounds
    if {![dict exists $coupling $plate]} {
        error "plates: no capacitor on plate net $plate"
    }
    set ground 0.0
    set supply 0.0
    set signal 0.0
    dict for {other value} [dict get $coupling $plate] {
        if {$other in $grounds} {
            set ground [expr {$ground + $value}]
        } elseif {$other eq "vdd"} {
            set supply [expr {$supply + $value}]
        } elseif {$other ne $partner} {
            set signal [expr {$signal + $value}]
        }
    }
    if {!($ground > 0.0)} {
        error "plates: plate net $plate has no capacitance to ground"
    }
    return [list $ground $supply $signal]
}

proc plates::coupling {coupling first second} {
    if {![dict exists $coupling $first $second]} {
        error "plates: no capacitance between plates $first and $second"
    }
    return [dict get $coupling $first $second]
}

# Plate-to-ground mismatch of each capacitor in percent of its plates' mean,
# with the worse one as mismatch_pct
proc plates::measure {coupling capacitors} {
    set worst -1.0
    set figures {}
    foreach {first second} $capacitors {
        lassign [plate $coupling $first $second] groundFirst supplyFirst signalFirst
        lassign [plate $coupling $second $first] groundSecond supplySecond signalSecond
        set mismatch [expr {200.0 * abs($groundFirst - $groundSecond) / ($groundFirst + $groundSecond)}]
        set worst [expr {max($worst, $mismatch)}]
        lappend figures \
            ${first}_ground_ff $groundFirst ${second}_ground_ff $groundSecond \
            ${first}_vdd_ff $supplyFirst ${second}_vdd_ff $supplySecond \
            ${first}_signal_ff $signalFirst ${second}_signal_ff $signalSecond \
            ${first}_${second}_ff [coupling $coupling $first $second] \
            ${first}_${second}_mismatch_pct $mismatch
    }
    if {$worst < 0.0} {
        error "plates: no capacitor to measure"
    }
    lappend figures mismatch_pct $worst
    return $figures
}

# MAIN
# tclsh benches/plates.tcl NETLIST CELL PLATE PLATE [PLATE PLATE ...]
if {[info script] eq $::argv0} {
    if {[llength $::argv] < 4 || [llength $::argv] % 2} {
        puts stderr "usage: tclsh benches/plates.tcl NETLIST CELL PLATE PLATE \[PLATE PLATE ...\]"
        exit 2
    }
    lassign $::argv netlist cell
    if {[catch {
        set figures [plates::measure [plates::load $netlist $cell] [lrange $::argv 2 end]]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
}
