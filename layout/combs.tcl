set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root calc fingercap.tcl]
source [file join $root calc design.tcl]

namespace eval combs {
    variable root $::root
    variable tolerance 10.0   ;# percent, stack mode against Magic and the corrected stack mode against the kit

    # The kit's m1m2 finger cells without a shield, each with the comb that
    # stack mode sees in it. The 4.4 um x 4.6 um and 11.5 um x 11.7 um cells
    # are drawn in quadrants with crossed met2 fingers, which stack mode does
    # not describe, so they are compared with Magic alone.
    variable kitCells {
        sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield {N 6 W 0.14 S 0.14 L 3.67 G 0.14 bus 0.32 layer {met1 met2} rail 0.17}
        sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield {}
        sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield {N 28 W 0.14 S 0.14 L 6.92 G 0.14 bus 0.32 layer {met1 met2} rail 0.17}
        sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield {}
    }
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

# Capacitors of an ext2spice netlist between the two plates (a and b unless
# named) and from each plate to the substrate, in fF. Parallel capacitors
# are summed. Any other capacitor, or a missing one, is an error.
proc combs::readExtraction {path {substrate VSUBS} {plates {a b}}} {
    if {![file readable $path]} {
        error "combs: no extracted netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lassign $plates a b
    set names [dict create [list $a $b] Cs [list $a $substrate] Ca [list $b $substrate] Cb]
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

proc combs::pdkRoot {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

# Runs a batch Magic script in its own folder and returns its log. The
# script prints "MARKER error: ..." when one of its commands fails.
proc combs::runMagic {folder script name marker} {
    set magicrc [file join [pdkRoot] sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $magicrc]} {
        error "combs: no Magic startup file at $magicrc"
    }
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
    if {[regexp "$marker error: (\[^\n\]*)" $output -> message]} {
        error "combs: Magic script failed on $name: $message"
    }
    return $output
}

# Draws and extracts one comb in its own folder, returns the netlist path
proc combs::extract {folder name geometry} {
    variable root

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

    set output [runMagic $folder $script $name comb]
    if {![regexp {comb drc count (\d+)} $output -> count]} {
        error "combs: no DRC count for $name (log [file join $folder $name.log])"
    }
    if {$count != 0} {
        error "combs: $name has $count DRC errors (log [file join $folder $name.log])"
    }
    return [file join $folder $name.spice]
}

# KIT CELLS

# Extracts one of the kit's finger cells from a copy in its own folder, returns the netlist path
proc combs::extractKit {folder cell} {
    set layout [file join [pdkRoot] sky130A libs.ref sky130_fd_pr mag $cell.mag]
    if {![file readable $layout]} {
        error "combs: cannot read $layout"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $layout $folder

    # The cell is marked as a device, which Magic extracts as an empty
    # subcircuit. The mark is dropped here so that its wiring is extracted.
    set script [file join $folder $cell.magic.tcl]
    set channel [open $script w]
    puts $channel [string map [list @CELL@ $cell] {if {[catch {
    load @CELL@
    property device {}
    extract all
    ext2spice cthresh 0
    ext2spice
} message]} {
    puts "kit error: $message"
}
quit -noprompt}]
    close $channel

    runMagic $folder $script $cell kit
    set log [file join $folder $cell.log]

    # Magic writes the extraction beside the layout it loaded, so a missing
    # file here means that it read the kit's own copy.
    if {![file exists [file join $folder $cell.ext]]} {
        error "combs: Magic did not extract the copy of $cell in $folder (log $log)"
    }
    return [file join $folder $cell.spice]
}

# Capacitances of the kit's model of one cell at a cap corner (typical, low
# or high), from a small-signal run: c0 to c1, and each terminal to b, in fF
proc combs::kitModel {folder cell corner} {
    set files [dict create typical res_typical__cap_typical low res_low__cap_low high res_high__cap_high]
    if {![dict exists $files $corner]} {
        error "combs: cap corner must be typical, low or high: \"$corner\""
    }
    set rescap [file join [pdkRoot] sky130A libs.tech combined rescap [dict get $files $corner]]
    foreach path [list $rescap.spice ${rescap}__lin.spice] {
        if {![file readable $path]} {
            error "combs: cannot read $path"
        }
    }
    file mkdir $folder
    set deck [file join $folder $cell.$corner.sp]
    set channel [open $deck w]
    puts $channel [string map [list @CELL@ $cell @RESCAP@ $rescap] {* @CELL@ at one cap corner
.param MC_MM_SWITCH=0
.include @RESCAP@.spice
.include @RESCAP@__lin.spice
x1 c0 c1 b @CELL@
v0 c0 0 dc 0 ac 1
v1 c1 0 dc 0 ac 0
vb b 0 dc 0
.control
set num_threads=1
ac lin 1 1meg 1meg
let kit_cs = 1e15 * imag(i(v1)) / (2 * pi * 1e6)
let kit_ca = 1e15 * imag(i(vb)) / (2 * pi * 1e6)
alter v0 acmag = 0
alter v1 acmag = 1
ac lin 1 1meg 1meg
let kit_cb = 1e15 * imag(i(vb)) / (2 * pi * 1e6)
echo "kit cs = $&ac1.kit_cs"
echo "kit ca = $&ac1.kit_ca"
echo "kit cb = $&kit_cb"
.endc
.end}]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "combs: ngspice failed on $deck: $output"
    }
    set result [dict create]
    foreach {key name} {Cs cs Ca ca Cb cb} {
        if {![regexp "kit $name = (\\S+)" $output -> value] || ![string is double -strict $value] || !($value > 0.0)} {
            error "combs: no positive kit $name from $deck"
        }
        dict set result $key $value
    }
    return $result
}

proc combs::kit {outdir} {
    variable kitCells
    variable tolerance
    set rows {}
    set offenders {}
    set ratios {}
    foreach {cell geometry} $kitCells {
        set folder [file join $outdir kit $cell]
        set magic [readExtraction [extractKit $folder $cell] SUB {C0 C1}]
        set typical [kitModel $folder $cell typical]
        set low [kitModel $folder $cell low]
        set high [kitModel $folder $cell high]
        set reference [dict get $typical Cs]
        set row [list $cell $reference [dict get $low Cs] [dict get $high Cs] [dict get $magic Cs]]
        set plates [list [expr {[dict get $typical Ca] + [dict get $typical Cb]}] \
            [expr {[dict get $magic Ca] + [dict get $magic Cb]}]]
        if {[llength $geometry]} {
            set stack [fingercap::stack $geometry]
            set corrected [fingercap::corrected $geometry]
            lappend row [dict get $stack Cs] [dict get $corrected Cs]
            lappend plates [expr {[dict get $stack C1] + [dict get $stack C2]}]
            lappend ratios [expr {$reference / [dict get $stack Cs]}]
            if {abs([percent [dict get $corrected Cs] $reference]) > $tolerance} {
                lappend offenders $cell
            }
        } else {
            lappend row {} {}
            lappend plates {}
        }
        lappend rows [concat $row $plates]
    }

    set header [format "%-44s %7s %7s %7s %7s %7s %9s %7s %7s %7s %7s %7s %7s" \
        cell kit low high Magic stack corrected "Magic/k" "stack/k" "corr/k" "kit pl" "Magic pl" "stack pl"]
    set lines [list $header [string repeat - [string length $header]]]
    foreach row $rows {
        lassign $row cell reference low high magic stack corrected kitPlates magicPlates stackPlates
        set ratio [list [format %.3f [expr {$magic / $reference}]]]
        foreach value [list $stack $corrected] {
            lappend ratio [Figure $value $reference]
        }
        lappend lines [format "%-44s %7.3f %7.3f %7.3f %7.3f %7s %9s %7s %7s %7s %7.3f %7.3f %7s" \
            $cell $reference $low $high $magic [Figure $stack] [Figure $corrected] {*}$ratio \
            $kitPlates $magicPlates [Figure $stackPlates]]
    }
    set fit [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    lappend lines "Cs in fF: kit model at the typical, low and high cap corner, Magic extraction,\
        stack mode and stack mode scaled by [format %.2f $::fingercap::silicon]. Plates (pl) are\
        both terminals to the substrate, summed, at typical. Fitted kit/stack [format %.4f $fit]."
    set table [join $lines \n]
    puts $table
    set channel [open [file join $outdir kit.txt] w]
    puts $channel $table
    close $channel

    if {abs($fit - $::fingercap::silicon) > 0.005} {
        ::error "combs: the fitted correction is [format %.4f $fit], the calculator holds $::fingercap::silicon"
    }
    if {[llength $offenders]} {
        ::error "combs: corrected stack mode is more than $tolerance% off the kit for [join $offenders {, }]"
    }
}

# A figure, or its ratio to a reference, with a dash where there is none
proc combs::Figure {value {reference 1.0}} {
    if {$value eq ""} {
        return -
    }
    return [format %.3f [expr {$value / $reference}]]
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
    set status 0
    foreach step {main kit} {
        if {[catch {combs::$step [lindex $argv 0]} message]} {
            puts stderr $message
            set status 1
        }
    }
    exit $status
}
