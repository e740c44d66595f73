namespace eval wire_loads {
    variable margin 1.2
    variable floor_ff 0.5
}

proc wire_loads::read_file {path what} {
    if {![file isfile $path]} {
        error "wire loads: no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc wire_loads::number {text what} {
    if {![string is double -strict $text] || [string tolower $text] in {nan inf -inf +inf} || $text < 0} {
        error "wire loads: unreadable $what \"$text\""
    }
    return $text
}

# SPICE name of a Verilog or SPEF net, as synth/to_spice.tcl writes it
proc wire_loads::spice_name {name} {
    set name [string trimleft [string map {\\[ [ \\] ] \\. . \\/ /} $name] \\]
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $name -> base index]} {
        return $base$index
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "wire loads: net name not understood: $name"
    }
    return $name
}

# ROUTED SPEF
# Wire capacitance of every net in fF. A D_NET total is the net's capacitance
# to ground plus its coupling to other nets, taken as grounded. The SPEF must
# say PIN_CAP NONE, because otherwise the total also holds the capacitance of
# the cell pins, which the SPICE cells bring themselves.
proc wire_loads::read_spef {text} {
    if {![regexp -line {^\*DESIGN_FLOW\s+(.*)$} $text -> flow] || ![regexp {"PIN_CAP NONE"} $flow]} {
        error "wire loads: SPEF does not say PIN_CAP NONE, so its totals may hold pin capacitance"
    }
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)\s*$} $text -> scale unit]} {
        error "wire loads: SPEF without its capacitance unit"
    }
    set factors {FF 1.0 PF 1e3 NF 1e6}
    if {![dict exists $factors [string toupper $unit]]} {
        error "wire loads: SPEF capacitance unit \"$unit\" not understood"
    }
    set to_ff [expr {[number $scale "capacitance unit"] * [dict get $factors [string toupper $unit]]}]

    # The name map runs from its keyword to the first blank line.
    set names [dict create]
    set in_map 0
    set starts 0
    set ends 0
    set references {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "*NAME_MAP"} {
            set in_map 1
        } elseif {$in_map && $line eq ""} {
            set in_map 0
        } elseif {$in_map} {
            if {![regexp {^\*([0-9]+)\s+(\S+)$} $line -> index name]} {
                error "wire loads: SPEF name map line not understood: \"$line\""
            }
            dict set names *$index $name
        } elseif {[string match {\*D_NET*} $line]} {
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> reference total]} {
                error "wire loads: SPEF net line not understood: \"$line\""
            }
            lappend references $reference $total
            incr starts
        } elseif {$line eq "*END"} {
            incr ends
        }
    }
    if {$starts == 0} {
        error "wire loads: SPEF holds no net"
    }
    if {$ends != $starts} {
        error "wire loads: SPEF has $starts nets and $ends ends, so it is cut or garbled"
    }

    set loads [dict create]
    foreach {reference total} $references {
        if {[string match {\**} $reference]} {
            if {![dict exists $names $reference]} {
                error "wire loads: SPEF net $reference is not in its name map"
            }
            set reference [dict get $names $reference]
        }
        set name [spice_name $reference]
        if {[dict exists $loads $name]} {
            error "wire loads: SPEF gives net $name twice"
        }
        dict set loads $name [expr {[number $total "net capacitance"] * $to_ff}]
    }
    return $loads
}

# SYNTHESISED NETLIST
# SPICE names of every port and wire that the Yosys netlist declares
proc wire_loads::netlist_nets {text} {
    set nets {}
    foreach {-> range names} [regexp -all -inline {(?:^|\n)\s*(?:input|output|inout|wire)\s+(\[[0-9]+:[0-9]+\]\s*)?([^;]+);} $text] {
        foreach name [split $names ,] {
            set name [string trim $name]
            if {$range eq ""} {
                lappend nets [spice_name $name]
                continue
            }
            regexp {\[([0-9]+):([0-9]+)\]} $range -> high low
            for {set index [expr {min($high, $low)}]} {$index <= max($high, $low)} {incr index} {
                lappend nets [spice_name "$name\[$index\]"]
            }
        }
    }
    set nets [lsort -unique $nets]
    if {[llength $nets] == 0} {
        error "wire loads: netlist declares no net"
    }
    return $nets
}

# ESTIMATE TABLE
proc wire_loads::estimate {routed_ff} {
    variable margin
    variable floor_ff
    set tenths [expr {int(ceil($routed_ff * $margin * 10.0 - 1e-9))}]
    return [format %.1f [expr {max($tenths / 10.0, $floor_ff)}]]
}

# Table text for every net of the netlist, from the routed loads
proc wire_loads::table {routed nets} {
    variable margin
    variable floor_ff
    set lines [list [format "# Generated by flow/wire_loads.tcl from the routed sequencer, routed wire capacitance\
        times %s rounded up to 0.1 fF, at least %s fF (tclsh flow/run.tcl --write-wire-loads)" $margin $floor_ff]]
    foreach net [lsort -dictionary $nets] {
        if {![dict exists $routed $net]} {
            error "wire loads: the routed SPEF has no net $net"
        }
        lappend lines "$net [estimate [dict get $routed $net]]"
    }
    return [join $lines \n]\n
}

proc wire_loads::read_table {text} {
    set lines [split [string trimright $text \n] \n]
    if {![string match "# Generated by flow/wire_loads.tcl*" [lindex $lines 0]]} {
        error "wire loads: table without its generated first line"
    }
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        if {[string match #* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [lindex $words 0]]} {
            error "wire loads: table line not understood: \"$line\""
        }
        lassign $words name value
        if {[dict exists $table $name]} {
            error "wire loads: table gives net $name twice"
        }
        dict set table $name [number $value "table capacitance"]
    }
    if {[dict size $table] == 0} {
        error "wire loads: table holds no net"
    }
    return $table
}

# Routed nets above their estimate, and routed nets that the table leaves out
proc wire_loads::compare {routed table} {
    set over {}
    set missing {}
    dict for {net value} $routed {
        if {![dict exists $table $net]} {
            lappend missing $net
        } elseif {$value > [dict get $table $net]} {
            lappend over $net
        }
    }
    return [dict create over [lsort -dictionary $over] missing [lsort -dictionary $missing]]
}

# Nets in falling order of capacitance, the first count of them
proc wire_loads::largest {loads count} {
    set pairs {}
    dict for {net value} $loads {
        lappend pairs [list $net $value]
    }
    return [lrange [lsort -real -decreasing -index 1 $pairs] 0 [expr {$count - 1}]]
}

proc wire_loads::total {loads} {
    set sum 0.0
    dict for {net value} $loads {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# MAIN
# tclsh flow/wire_loads.tcl SPEF prints every net's wire capacitance in fF.
# tclsh flow/wire_loads.tcl -table SPEF NETLIST prints the estimate table.
if {[info script] eq $::argv0} {
    if {[catch {
        if {[llength $argv] == 1} {
            set routed [wire_loads::read_spef [wire_loads::read_file [lindex $argv 0] SPEF]]
            foreach net [lsort -dictionary [dict keys $routed]] {
                puts [format "%s %.3f" $net [dict get $routed $net]]
            }
        } elseif {[llength $argv] == 3 && [lindex $argv 0] eq "-table"} {
            set routed [wire_loads::read_spef [wire_loads::read_file [lindex $argv 1] SPEF]]
            set nets [wire_loads::netlist_nets [wire_loads::read_file [lindex $argv 2] netlist]]
            puts -nonewline [wire_loads::table $routed $nets]
        } else {
            error "usage: tclsh flow/wire_loads.tcl SPEF | -table SPEF NETLIST"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
