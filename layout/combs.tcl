set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root calc fingercap.tcl]
source [file join $root calc design.tcl]

namespace eval combs {
    variable root $::root
    variable tolerance 10.0   ;# percent, stack mode against Magic
}

# EXTRACTION READER

# SPICE value with an optional scale suffix, in fF
proc combs::femtofarads {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumak]?)f?$} $text -> number suffix]} {
        error "combs: unparsed capacitance \"$text\""
    }
    set scale [dict get {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 m 1e12 meg 1e24 k 1e18 {} 1e15} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# Capacitors of an ext2spice netlist between plates a and b and from each
# plate to the substrate, in fF. Parallel capacitors are summed. Any other
# capacitor, or a missing one, is an error.
proc combs::readExtraction {path {substrate VSUBS}} {
    if {![file readable $path]} {
        error "combs: no extracted netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names [dict create {a b} Cs [list a $substrate] Ca [list b $substrate] Cb]
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*c} $line]} {
            continue
        }
        if {[llength $line] < 4} {
            error "combs: unparsed capacitor line in $path: $line"
        }
        lassign $line element first second value
        set pair [lsort [list $first $second]]
        set match ""
        foreach {nodes key} $names {
            if {$pair eq [lsort $nodes]} {
                set match $key
            }
        }
        if {$match eq ""} {
            error "combs: capacitor $element between $first and $second is not a plate capacitance ($path)"
        }
        set previous [expr {[dict exists $result $match] ? [dict get $result $match] : 0.0}]
        dict set result $match [expr {$previous + [femtofarads $value]}]
    }
    foreach {nodes key} $names {
        if {![dict exists $result $key]} {
            error "combs: no capacitance between [join $nodes { and }] in $path"
        }
        if {!([dict get $result $key] > 0.0)} {
            error "combs: capacitance between [join $nodes { and }] is not positive in $path"
        }
    }
    return $result
}

# MAGIC RUN

# Draws and extracts one comb in its own folder, returns the netlist path
proc combs::extract {folder name geometry} {
    variable root
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set magicrc [file join $pdkRoot sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $magicrc]} {
        error "combs: no Magic startup file at $magicrc"
    }

    # Stale cells would be loaded and drawn over, so each run starts empty
    file delete -force $folder
    file mkdir $folder
    dict with geometry {}
    set script [file join $folder $name.magic.tcl]
    set body {if {[catch {
    source @GENERATOR@
    load @NAME@
    comb::draw @N@ @W@ @S@ @L@ @LAYER@ @G@ @BUS@
    save @NAME@
    select top cell
    drc check
    drc catchup
    puts "comb drc count [drc listall count total]"
    foreach {rule areas} [drc listall why] {
        puts "comb drc rule $rule"
    }
    extract all
    ext2spice cthresh 0
    ext2spice
} message]} {
    puts "comb error: $message"
}
quit -noprompt}
    set channel [open $script w]
    puts $channel [string map [list @GENERATOR@ [list [file join $root layout comb.tcl]] \
        @NAME@ $name @N@ $N @W@ $W @S@ $S @L@ $L @LAYER@ $layer @G@ $G @BUS@ $bus] $body]
    close $channel

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $magicrc [file tail $script] < /dev/null > [file tail $log] 2>@1} message]
    cd $here
    if {$failed} {
        error "combs: Magic failed on $name: $message (log $log)"
    }

    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp {comb error: ([^\n]*)} $output -> message]} {
        error "combs: Magic script failed on $name: $message"
    }
    if {![regexp {comb drc count (\d+)} $output -> count]} {
        error "combs: no DRC count for $name (log $log)"
    }
    if {$count != 0} {
        error "combs: $name has $count DRC errors (log $log)"
    }
    return [file join $folder $name.spice]
}

# COMPARISON

# Paper mode on the same comb: the oxide column becomes the substrate, the
# fingers lie on it with air above, and the substrate depth stands in for the
# distance Sg to the coplanar grounds that SKY130 does not have.
proc combs::paperGeometry {geometry} {
    set layer [dict get $geometry layer]
    set stack [dict get $::fingercap::layers $layer]
    set height [dict get $stack bottom]
    dict with geometry {}
    return [list N $N W $W S $S G $G L $L t [dict get $stack thickness] h $height \
        er [fingercap::verticalPermittivity $height] Sg $height]
}

proc combs::percent {model reference} {
    return [expr {100.0 * ($model - $reference) / $reference}]
}

proc combs::main {outdir} {
    variable tolerance
    set design $::fingercap::design
    foreach key {G bus} default [list [dict get $design S] [expr {2.0 * [dict get $design W]}]] {
        if {![dict exists $design $key]} {
            dict set design $key $default
        }
    }
    set count [dict get $design N]
    set rows {}
    set offenders {}
    foreach fingers [list [expr {$count / 2}] $count [expr {3 * $count / 2}]] {
        if {$fingers % 2} {
            incr fingers
        }
        set geometry [dict replace $design N $fingers]
        set name comb$fingers
        set netlist [extract [file join $outdir $name] $name $geometry]
        set magic [readExtraction $netlist]
        set stack [fingercap::stack $geometry]
        set paper [fingercap::paper [paperGeometry $geometry]]
        foreach {quantity paperKey stackKey magicKey} {Cs Cs Cs Cs {a to substrate} C1 C1 Ca {b to substrate} C2 C2 Cb} {
            set reference [dict get $magic $magicKey]
            set stackValue [dict get $stack $stackKey]
            set paperValue [dict get $paper $paperKey]
            set stackError [percent $stackValue $reference]
            lappend rows [list $name $quantity $paperValue $stackValue $reference [percent $paperValue $reference] $stackError]
            if {abs($stackError) > $tolerance} {
                lappend offenders "$name $quantity"
            }
        }
    }

    set header [format "%-8s %-15s %9s %9s %9s %9s %9s" comb quantity paper stack Magic "paper %" "stack %"]
    set lines [list $header [string repeat - [string length $header]]]
    foreach row $rows {
        lassign $row name quantity paperValue stackValue reference paperError stackError
        lappend lines [format "%-8s %-15s %9.3f %9.3f %9.3f %+9.1f %+9.1f" \
            $name $quantity $paperValue $stackValue $reference $paperError $stackError]
    }
    lappend lines "Capacitances in fF, errors against Magic. Layer [dict get $design layer],\
        W [dict get $design W] um, S [dict get $design S] um, L [dict get $design L] um,\
        G [dict get $design G] um, bus [dict get $design bus] um."
    set table [join $lines \n]
    puts $table
    set channel [open [file join $outdir comparison.txt] w]
    puts $channel $table
    close $channel

    if {[llength $offenders]} {
        ::error "combs: stack mode is more than $tolerance% off Magic for [join $offenders {, }]"
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/combs.tcl OUTDIR"
        exit 2
    }
    if {[catch {combs::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
