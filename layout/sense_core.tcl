set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout comb.tcl]

namespace eval core {
    variable pitch 0.5        ;# metal2 track pitch
    variable trackWidth 0.26
    variable stubWidth 0.23   ;# the width of the generator's own contact strips
    variable spineWidth 0.4
    variable dummyTrim -1.8   ;# um off the free ends of the reflected drops, less than 0 lengthens them
    variable gap 0.45         ;# between device outlines in a row
    variable cells {}
    variable terminals {}
    variable stubs {}
    variable wiring {}
    variable mirror {inl inr outl outr bl blb p q latl latr bufl1 bufr1 bufl2 bufr2 r_n s_n}
}

# GEOMETRY HELPERS
# Magic works on a 5 nm grid, so every coordinate is rounded to it.
proc core::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc core::box {left bottom right top} {
    magic::box values [grid $left]um [grid $bottom]um [grid $right]um [grid $top]um
}

proc core::rect {layer left bottom right top} {
    box $left $bottom $right $top
    magic::paint $layer
}

# Wiring of a net is recorded, so the dummy hookup can copy it
proc core::paintNet {net layer left bottom right top} {
    variable wiring
    rect $layer $left $bottom $right $top
    dict lappend wiring $net [list $layer $left $bottom $right $top]
}

proc core::mirrorNet {net} {
    variable mirror
    set index [lsearch -exact $mirror $net]
    if {$index < 0} {
        return $net
    }
    return [lindex $mirror [expr {$index ^ 1}]]
}

# DEVICES
# Every device is one finger of the kit's generator with its gate contact on
# top. Its origin is the middle of the poly, its source and drain strips sit
# L/2 + 0.145 um either side, and the strips' middle is about 0.16 um below
# the origin whatever the width. A flipped row turns each device upside down.
proc core::cellFor {type w l} {
    variable cells
    set key "$type $w $l"
    if {![dict exists $cells $key]} {
        magic::load core_devices
        magic::box 0 0 0 0
        set before [magic::cellname list children core_devices]
        magic::gencell sky130::sky130_fd_pr__$type d[dict size $cells] \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        set new {}
        foreach cell [magic::cellname list children core_devices] {
            if {$cell ni $before} {
                set new $cell
            }
        }
        if {$new eq ""} {
            error "sense_core: the generator drew no cell for $key"
        }
        dict set cells $key $new
        magic::load sense_core
    }
    return [dict get $cells $key]
}

# Extent below and above the origin, and the middle of the gate pad
proc core::outline {type w l} {
    if {[string match p* $type]} {
        set top [expr {floor(($w - 0.355) / 2.0 * 200.0 + 1e-6) / 200.0}]
        return [list [expr {$w - $top + 0.13}] [expr {$top + 0.485}] [expr {$top + 0.32}]]
    }
    set top [expr {floor(($w - 0.31) / 2.0 * 200.0 + 1e-6) / 200.0}]
    return [list [expr {$w - $top + 0.13}] [expr {$top + 0.44}] [expr {$top + 0.275}]]
}

# A row is a list of {name type w l left gate right} from the centre line
# outwards, placed above the track at base. A name ending in L is repeated on
# the right with mirrored nets and strips, a name starting with S on the
# right with the same nets (the common-centroid input pair), and a name
# starting with C stands once on the centre line. Taps are type ptap or ntap
# with one net. Sources and drains go to the channel below the row and gates
# to the channel above, or the other way round in a flipped row.
proc core::row {index base flip devices} {
    variable gap
    variable rowExtent
    variable items
    set below 0.3
    set above 0.3
    foreach device $devices {
        lassign $device name type w l
        if {$type ni {ptap ntap}} {
            lassign [outline $type $w $l] down up
            if {$flip} {
                lassign [list $up $down] down up
            }
            set below [expr {max($below, $down)}]
            set above [expr {max($above, $up)}]
        }
    }
    set y [grid [expr {$base + 0.6 + $below}]]
    set x 0.0
    set previous ""
    foreach device $devices {
        lassign $device name type w l left gate right
        set half [expr {$type in {ptap ntap} ? ($w > 0 ? $w : 0.3) : $l / 2.0 + 0.29}]
        set kind [expr {[string match pfet* $type] || $type eq "ntap" ? "p" : "n"}]
        if {[string match C* $name]} {
            place $index $flip $name $type $w $l 0.0 $y $left $gate $right
            lappend items($index) [list 0.0 $half $kind]
            set x $half
            set previous $kind
            continue
        }
        # A PMOS well must keep its distance from NMOS diffusion
        set space [expr {$previous ne "" && $previous ne $kind ? 0.9 : $gap}]
        set offset [expr {$x == 0.0 ? $space / 2.0 : $x + $space}]
        set centre [grid [expr {-($offset + $half)}]]
        set x [expr {-$centre + $half}]
        set previous $kind
        place $index $flip $name $type $w $l $centre $y $left $gate $right
        lappend items($index) [list $centre $half $kind] [list [expr {-$centre}] $half $kind]
        if {[string match S* $name]} {
            place $index $flip ${name}2 $type $w $l [expr {-$centre}] $y $right $gate $left
        } elseif {[regsub {L$} $name R other]} {
            place $index $flip $other $type $w $l [expr {-$centre}] $y \
                [mirrorNet $right] [mirrorNet $gate] [mirrorNet $left]
        } else {
            error "sense_core: device $name is neither centred, shared nor left"
        }
    }
    set rowExtent($index) [list [expr {$y - $below}] [expr {$y + $above}]]
    return [expr {$y + $above + 0.6}]
}

# Each terminal is {net channel side x y}, side telling whether the terminal
# lies below (down) or above (up) its channel.
proc core::place {index flip name type w l x y left gate right} {
    variable terminals
    set sign [expr {$flip ? -1 : 1}]
    set strips [expr {$flip ? $index : $index - 1}]
    set gates [expr {$flip ? $index - 1 : $index}]
    set stripSide [expr {$flip ? "down" : "up"}]
    set gateSide [expr {$flip ? "up" : "down"}]
    if {$type in {ptap ntap}} {
        tap $type $x $y [expr {$w > 0 ? $w : 0.3}]
        set net [lindex [concat $left $gate $right] 0]
        lappend terminals [list $net $strips $stripSide $x $y]
        return
    }
    magic::box 0 0 0 0
    magic::getcell [cellFor $type $w $l] {*}[expr {$flip ? "v" : ""}] \
        child 0 0 parent [grid $x]um [grid $y]um
    magic::identify $name
    set strip [expr {$l / 2.0 + 0.145}]
    set pad [lindex [outline $type $w $l] 2]
    set middle [expr {$y - $sign * 0.16}]
    lappend terminals [list $left $strips $stripSide [expr {$x - $strip}] $middle]
    lappend terminals [list $right $strips $stripSide [expr {$x + $strip}] $middle]
    lappend terminals [list $gate $gates $gateSide $x [expr {$y + $sign * $pad}]]
}

# Substrate or well tap, diffusion contact up to metal1; a wider tap only
# spaces the devices beside it
proc core::tap {type x y width} {
    set diffusion [dict get {ptap psubdiff ntap nsubdiff} $type]
    set contact [dict get {ptap psubdiffcont ntap nsubdiffcont} $type]
    rect $diffusion [expr {$x - $width}] [expr {$y - 0.3}] [expr {$x + $width}] [expr {$y + 0.3}]
    foreach {layer half} [list $contact 0.085 locali 0.165 viali 0.085 metal1 0.145] {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# TRACKS AND SPINES
# Each channel is a list of track rows from the bottom up, each row a list of
# nets whose spans must not overlap. A net with terminals on both sides of a
# channel may have two tracks there, NET@down for the terminals below and
# NET@up for those above, which its spine joins.
proc core::channel {index base rows} {
    variable pitch
    variable trackY
    set y $base
    foreach nets $rows {
        foreach net $nets {
            if {[info exists trackY($index,$net)]} {
                error "sense_core: net $net has two tracks in channel $index"
            }
            set trackY($index,$net) $y
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

proc core::via1 {net x y} {
    paintNet $net metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paintNet $net metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paintNet $net via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc core::via2 {net x y} {
    paintNet $net metal2 [expr {$x - 0.22}] [expr {$y - 0.14}] [expr {$x + 0.22}] [expr {$y + 0.14}]
    paintNet $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paintNet $net via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A net may also have half tracks, NET< left and NET> right of the centre
# line, so that a net used on both sides stays short. Some track of the net
# without a half mark joins the two halves. A supply track named
# NET@shield or NET@screen takes no terminal and runs between its spines, to
# screen one track from the next. The two nets of a crossing pair get like
# neighbours, so neither side of the latch sees more coupling.
proc core::trackKey {index net side x} {
    variable trackY
    set half [expr {$x < 0 ? "<" : ">"}]
    foreach key [list $net@$side$half $net$half $net@$side $net] {
        if {[info exists trackY($index,$key)]} {
            return $key
        }
    }
    error "sense_core: no track for $net in channel $index"
}

proc core::netOf {key} {
    return [regsub {[@<>].*$} $key ""]
}

# Stubs, spines, then one track a net a channel from its first to its last point
proc core::route {spines} {
    variable terminals
    variable trackY
    variable stubWidth
    variable trackWidth
    variable spineWidth
    variable stubs
    set reach [dict create]
    set half [expr {$stubWidth / 2.0}]
    foreach terminal $terminals {
        lassign $terminal net index side x y
        set key [trackKey $index $net $side $x]
        set track $trackY($index,$key)
        set bottom [expr {min($y, $track)}]
        set top [expr {max($y, $track)}]
        rect metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        lappend stubs [list $net [expr {$x - $half}] $bottom [expr {$x + $half}] $top $track]
        via1 $net $x $track
        dict lappend reach "$index $key" $x
    }
    checkStubs

    set half [expr {$spineWidth / 2.0}]
    foreach {net x} $spines {
        set rows {}
        foreach name [array names trackY] {
            lassign [split $name ,] index key
            if {[netOf $key] ne $net || ($x < 0 && [string match *> $key])
                    || ($x > 0 && [string match *< $key])} {
                continue
            }
            dict lappend reach "$index $key" $x
            lappend rows $trackY($name)
        }
        if {[llength $rows] < 2} {
            error "sense_core: spine of $net joins fewer than two tracks"
        }
        set rows [lsort -real $rows]
        paintNet $net metal3 [expr {$x - $half}] [lindex $rows 0] [expr {$x + $half}] [lindex $rows end]
        foreach y $rows {
            via2 $net $x $y
        }
    }

    # A net and its mirror twin on two rows of one channel get mirror-image
    # spans, the shorter one extended, so both see the same neighbours.
    set spans [dict create]
    dict for {channelKey points} $reach {
        lassign $channelKey index key
        set left [expr {[tcl::mathfunc::min {*}$points] - 0.22}]
        set right [expr {[tcl::mathfunc::max {*}$points] + 0.22}]
        dict set spans $channelKey [list $trackY($index,$key) $left $right]
    }
    foreach channelKey [dict keys $spans] {
        lassign $channelKey index key
        set twin "$index [string map [list [netOf $key] [mirrorNet [netOf $key]]] $key]"
        if {$twin eq $channelKey || ![dict exists $spans $twin]} {
            continue
        }
        lassign [dict get $spans $channelKey] y left right
        lassign [dict get $spans $twin] y2 left2 right2
        if {$y != $y2} {
            dict set spans $channelKey [list $y [expr {min($left, -$right2)}] [expr {max($right, -$left2)}]]
        }
    }
    set half [expr {$trackWidth / 2.0}]
    dict for {channelKey span} $spans {
        lassign $span y left right
        paintNet [netOf [lindex $channelKey 1]] metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    }
    foreach name [array names trackY] {
        lassign [split $name ,] index key
        if {![dict exists $spans "$index $key"]} {
            error "sense_core: track $key in channel $index reaches nothing"
        }
    }
    checkSpans $spans
    return $spans
}

# Stubs of two nets must keep metal1 spacing, counting their via pads
proc core::checkStubs {} {
    variable stubs
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net left bottom right top
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other left2 bottom2 right2 top2
            if {$net ne $other && $left < $right2 + 0.2 && $left2 < $right + 0.2
                    && $bottom < $top2 + 0.35 && $bottom2 < $top + 0.35} {
                error "sense_core: stubs of $net (x $left to $right, y $bottom to $top) and $other (x $left2 to $right2, y $bottom2 to $top2) collide"
            }
        }
    }
}

# Two nets on one track row must keep metal2 spacing
proc core::checkSpans {spans} {
    set keys [dict keys $spans]
    foreach first $keys {
        lassign [dict get $spans $first] y left right
        foreach second $keys {
            if {$first eq $second || [lindex $first 0] ne [lindex $second 0]} {
                continue
            }
            lassign [dict get $spans $second] y2 left2 right2
            if {$y == $y2 && $left < $right2 + 0.3 && $left2 < $right + 0.3} {
                error "sense_core: tracks of [lindex $first 1] and [lindex $second 1] overlap in channel [lindex $first 0]"
            }
        }
    }
}

# FLOORPLAN
# From the bottom: the two finger capacitors; the preamplifier row (inverters,
# kick cancellers, feedback switches and their dummies); the flipped PMOS row
# of the common-centroid input pair, its dummies and the tail; the latch row
# (latch PMOS and NMOS, clock inverter and resets); and the flipped row of the
# output buffers. The latch's drains and the pair's drains meet in one
# channel. Spines on metal3 join a net's tracks, and a right-hand net's spine
# mirrors its left twin.
proc core::draw {} {
    variable trackY
    magic::load sense_core
    magic::box 0 0 0 0

    # FINGER CAPACITORS
    magic::load finger_comb
    lassign [comb::design] combWidth combHeight
    magic::load sense_core
    set combGap 0.8
    set left [expr {-$combGap / 2.0 - $combWidth}]
    magic::box 0 0 0 0
    magic::getcell finger_comb child 0 0 parent [grid $left]um 0um
    magic::identify comb_l
    magic::getcell finger_comb h child 0 0 parent [grid [expr {-$left}]]um 0um
    magic::identify comb_r

    # CHANNELS AND ROWS
    # Supply tracks lie between the inverter inputs and outputs, whose
    # coupling the inverter gain multiplies.
    set top [channel 0 [expr {$combHeight + 0.5}] {
        {inl inr} {vss} {vdd} {outl outr}
    }]
    set top [row 1 $top 0 {
        {CT1 ntap 0 0 vdd}
        {MPL pfet_01v8_lvt 0.8 0.5 vdd inl outl}
        {MKL pfet_01v8_lvt 0.63 0.35 outl sae_n outl}
        {MNL nfet_01v8_lvt 1 0.5 outl inl vss}
        {MS2L nfet_01v8_lvt 0.42 0.15 outl az inl}
        {MS1L nfet_01v8_lvt 0.42 0.15 inl az outl}
        {MDL nfet_01v8_lvt 0.42 0.15 inl az_n inl}
        {T1L ptap 0 0 vss}
    }]
    set top [channel 1 $top {
        {az_n} {az} {vdd@shield} {inl inr} {vss@screen} {vdd} {outr} {vss} {sae_n}
        {vdd@screen} {outl} {vss@shield}
    }]
    set top [row 2 $top 1 {
        {SB pfet_01v8_lvt 3 0.35 q outr tail}
        {SA pfet_01v8_lvt 3 0.35 tail outl p}
        {SD pfet_01v8_lvt 3 0.35 vdd vdd vdd}
        {MT1L pfet_01v8 3 0.15 vdd sae_n tail}
        {MT2L pfet_01v8 3 0.15 tail sae_n vdd}
        {T2L ntap 0 0 vdd}
    }]
    # Latch, pair and tail tracks lie next to their own row, supplies between.
    set top [channel 2 $top {
        {vdd@shield} {p@down} {tail} {q@down} {vdd}
        {sae_n} {p@up q@up} {vss@shield} {vdd@up} {vss} {latl latr}
    }]
    # The clock inverter's PMOS, two mirrored halves, shares the latch PMOS
    # well at the centre.
    set top [row 3 $top 0 {
        {CT3 ntap 0 0 vdd}
        {SCKP pfet_01v8 0.5 0.15 vdd sae sae_n}
        {MLPL pfet_01v8_lvt 2 0.35 p latr latl}
        {SCKN nfet_01v8 2 0.15 vss sae sae_n}
        {MLNL nfet_01v8_lvt 1 0.15 vss latr latl}
        {MRL nfet_01v8 0.42 0.15 vss sae_n latl}
        {MRPL nfet_01v8 0.42 0.15 vss sae_n p}
        {T3L ptap 0 0 vss}
    }]
    set top [channel 3 $top {
        {vdd@screen} {latr} {vss@shield} {sae_n< sae_n>} {vdd@shield} {latl} {vss@screen}
        {sae} {bufl2 bufr2} {bufl1 bufr1}
    }]
    # The wide centre tap keeps the buffer gates clear of the clock gates below.
    set top [row 4 $top 1 {
        {CT4 ntap 0.75 0 vdd}
        {MB1PL pfet_01v8 0.42 0.15 vdd latr bufl1}
        {MB2PL pfet_01v8 2.52 0.15 vdd bufl1 bufl2}
        {MB3PL pfet_01v8 0.84 0.15 vdd bufl2 r_n}
        {MB1NL nfet_01v8_lvt 1.26 0.15 vss latr bufl1}
        {MB2NL nfet_01v8 0.42 0.15 vss bufl1 bufl2}
        {MB3NL nfet_01v8_lvt 1.26 0.15 vss bufl2 r_n}
        {T4L ptap 0 0 vss}
    }]
    set top [channel 4 $top {
        {bufl1 bufr1} {bufl2 bufr2} {r_n s_n} {vdd} {vss}
    }]

    # SPINES
    # Spines whose channels overlap stand at least 0.8 um apart.
    set spines {
        vdd -10.0 vss -9.2 inl -6.8 outl -3.6 sae_n -4.4 bufl1 -3.2
        bufl2 -2.4 p -2.4 latl -1.6
    }
    set both {}
    foreach {net x} $spines {
        lappend both $net $x [mirrorNet $net] [expr {-$x}]
    }

    # CAPACITOR HOOKUP
    # The inverter-side bus of each comb meets its input track through a short
    # metal2 strap below the input spine, which the track always reaches.
    set strapX [dict get $spines inl]
    if {$strapX < $left + 0.3 || $strapX > $left + $combWidth - 0.3} {
        error "sense_core: the input spine at $strapX um is not over the comb"
    }
    set strap [expr {$trackY(0,inl) + 0.13}]
    foreach {net side} {inl -1 inr 1} {
        set x [expr {-$side * $strapX}]
        paintNet $net metal2 [expr {$x - 0.15}] [expr {$combHeight - 0.1}] [expr {$x + 0.15}] $strap
    }

    set spans [route $both]
    dummyHookup $combHeight $::core::dummyTrim
    foreach index {1 2 3 4} {
        wells $index
    }
    return [list $combWidth $combHeight $top $spans]
}

# DUMMY HOOKUP
# The bitline-side plate gets the inverter-side plate's own wiring, from its
# strap to its spine, tracks and metal1 drops, reflected about the comb's
# middle, so that its capacitance to ground grows as the other plate's does
# (finding 7 of the plan's design review). The devices' own poly and
# contacts are not copied. The inverter side's drops end among device strips
# and couple to outl, inr and vdd, where the reflection sees only substrate,
# so each reflected drop is shorter by trim at its free end.
proc core::dummyHookup {combHeight trim} {
    variable wiring
    variable stubs
    set axis [expr {$combHeight / 2.0}]
    foreach net {inl inr} {
        foreach shape [dict get $wiring $net] {
            lassign $shape layer left bottom right top
            rect $layer $left [expr {2 * $axis - $top}] $right [expr {2 * $axis - $bottom}]
        }
        foreach stub $stubs {
            lassign $stub name left bottom right top track
            if {$name ne $net} {
                continue
            }
            set low [expr {2 * $axis - $top}]
            set high [expr {2 * $axis - $bottom}]
            set track [expr {2 * $axis - $track}]
            if {$track <= $low + 0.01} {
                set high [expr {max($track + 0.16, $high - $trim)}]
            } else {
                set low [expr {min($track - 0.16, $low + $trim)}]
            }
            rect metal1 $left $low $right $high
        }
    }
}

# N-well over each run of PMOS devices and n-taps in a row
proc core::wells {index} {
    variable rowExtent
    variable items
    lassign $rowExtent($index) bottom top
    set run {}
    foreach item [concat [lsort -real -index 0 $items($index)] {{1e9 0 n}}] {
        lassign $item x half kind
        if {$kind eq "p"} {
            lappend run [expr {$x - $half}] [expr {$x + $half}]
            continue
        }
        if {[llength $run]} {
            set left [expr {[tcl::mathfunc::min {*}$run] - 0.2}]
            set right [expr {[tcl::mathfunc::max {*}$run] + 0.2}]
            rect nwell $left [expr {$bottom - 0.35}] $right [expr {$top + 0.35}]
            set run {}
        }
    }
}

# PORTS AND PROBED NETS
# Ports take the order of the sense_core subcircuit. Labels sit on the left
# end of a track of the net, and bl and blb on a metal2 patch over the
# bitline-side bus of their comb.
proc core::labels {spans combWidth} {
    set order {bl blb az az_n sae s_n r_n vdd vss}
    set middle [expr {0.4 + $combWidth / 2.0}]
    foreach {net channel} {
        bl - blb - az 1 az_n 1 sae 3 s_n 4 r_n 4 vdd 2 vss 0
        inl 0 inr 0 outl 0 outr 0
    } {
        if {$channel eq "-"} {
            set x [expr {$net eq "bl" ? -$middle : $middle}]
            set y 0.14
            rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.28
        } else {
            lassign [dict get $spans "$channel $net"] y left right
            set x [expr {$left + 0.2}]
        }
        magic::box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        magic::label $net FreeSans 0.1um 0 0 0 center metal2
        set index [lsearch -exact $order $net]
        if {$index >= 0} {
            magic::port make [expr {$index + 1}]
            magic::port use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
        }
    }
}

# MAIN
# Run from the output folder as the script of a batch Magic, it writes
# sense_core.mag, its device and comb cells and sense_core.gds there.
if {[file tail [lindex $::argv end]] eq "sense_core.tcl"} {
    if {[catch {
        lassign [core::draw] width height top spans
        core::labels $spans $width
        magic::load sense_core
        magic::writeall force
        magic::gds write sense_core.gds
    } message]} {
        puts stderr "sense_core: $::errorInfo"
        exit 1
    }
    puts "sense_core: drawn in [pwd]"
    quit -noprompt
}
