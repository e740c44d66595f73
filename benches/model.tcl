source [file join [file dirname [file normalize [info script]]] phases.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parallel 3
    variable samples {101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120}
    variable splits_mv {2 4 8 16 32 64 128 256 400}
    variable failure_split_mv 10
    variable failure_draws 100000
    variable failure_seed 1
    variable bounce_mv 100
}

# FIGURES OF A RUN
# Every "name = number" line of a log, as a dict of lists in the order printed
proc model::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "model: $name is not a number: $value"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# The one value printed under a name
proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "model: $name was not printed"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "model: $name was printed [llength $values] times"
    }
    return [lindex $values 0]
}

# All values printed under a name, at least one
proc model::series {figures name} {
    if {![dict exists $figures $name]} {
        error "model: $name was not printed"
    }
    return [dict get $figures $name]
}

# INTERPOLATION
# Linear in a table whose abscissas rise, within its range only
proc model::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "model: interpolation needs two or more points of x and y"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "model: interpolation abscissas do not rise at [lindex $xs $i]"
        }
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "model: $x is outside the table, [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + double($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# STATISTICS
proc model::worst {values} {
    if {[llength $values] == 0} {
        error "model: no value to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Mean and sample standard deviation
proc model::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "model: a sigma needs two or more samples, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Failure rate in ppm, or the 95% upper bound 3/N where no failure was seen.
# Returns the rate and 1 where it is such a bound.
proc model::failure_ppm {failures draws} {
    if {![string is entier -strict $failures] || ![string is entier -strict $draws]
            || $draws < 1 || $failures < 0 || $failures > $draws} {
        error "model: $failures failures in $draws draws is no count"
    }
    if {$failures == 0} {
        return [list [expr {3.0e6 / $draws}] 1]
    }
    return [list [expr {1.0e6 * $failures / $draws}] 0]
}

proc model::read_error_pct {model_ns transistor_ns} {
    if {$transistor_ns <= 0 || $model_ns <= 0} {
        error "model: read times must be positive, model $model_ns ns and transistors $transistor_ns ns"
    }
    return [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]
}

# CORE NET NAMES
# The extraction flattens the core, so the StrongARM's latch node is xsa_latl there
# and xsa.latl in the schematic. The preamplifier outputs are nets of the core itself.
proc model::core_nets {netlist} {
    if {[timed::flat_core $netlist]} {
        return {latl xdut.xsa_latl latr xdut.xsa_latr outl xdut.outl outr xdut.outr}
    }
    return {latl xdut.xsa.latl latr xdut.xsa.latr outl xdut.outl outr xdut.outr}
}

# DECKS
proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Header copy with mismatch on and its own seed
proc model::mismatch_header {header seed path} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set count [regsub -line {^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$} $text ".param MC_MM_SWITCH=1" text]
    if {$count != 1} {
        error "model: no MC_MM_SWITCH=0 line in $header"
    }
    set count [regsub -line {^\.option\s+seed\s*=\s*\d+\s*$} $text ".option seed=$seed" text]
    if {$count != 1} {
        error "model: no seed option in $header"
    }
    write $path $text
}

# The kit cells come in the netlist, extracted from their layouts, because the
# configuration lists them in this bench's cell key.
proc model::includes {header netlist} {
    return ".include $header\n.include $netlist\n"
}

# The read deck of the read bench, with its includes made absolute
proc model::read_deck {header netlist} {
    variable root
    set channel [open [file join $root benches read.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck "[lindex $lines 0]\n[includes $header $netlist]"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        append deck $line\n
    }
    return $deck
}

# RUNS
# Runs at most $parallel at once, each writing NAME.log in the directory. A run is
# ngspice on NAME.sp, unless program is given: a command prefix that returns the
# command line of a run from its name. A run listed in the dict follows gives the
# runs that wait for it and the command that writes their decks once its own log
# is in, and those runs go to the head of the queue.
proc model::simulate {directory names {follows {}} {program {}}} {
    variable parallel
    variable running 0
    variable failed {}
    variable finished 0
    variable output
    variable queue $names
    variable after $follows
    set tool ngspice
    while {$running > 0 || [llength $queue] > 0} {
        while {$running < $parallel && [llength $queue] > 0 && [llength $failed] == 0} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {$program eq ""} {
                set command [list ngspice -b [file join $directory $name.sp]]
            } else {
                set command [{*}$program $name]
            }
            set tool [file tail [lindex $command 0]]
            set channel [open "|[concat $command [list 2>@1]]" r]
            fconfigure $channel -blocking 0
            set output($name) ""
            fileevent $channel readable [list model::reap $channel $directory $name]
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait model::finished
    }
    if {[llength $failed] > 0} {
        error "model: $tool failed on [join $failed {, }]"
    }
}

proc model::reap {channel directory name} {
    variable running
    variable failed
    variable finished
    variable output
    variable queue
    variable after
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    write [file join $directory $name.log] $output($name)
    unset output($name)
    if {$status} {
        lappend failed $name
    } elseif {[dict exists $after $name]} {
        lassign [dict get $after $name] next command
        if {[catch {uplevel #0 $command} message]} {
            lappend failed "[join $next {, }] ($message)"
        } else {
            set queue [concat $next $queue]
        }
    }
    incr running -1
    incr finished
}

proc model::log_figures {directory name} {
    set path [file join $directory $name.log]
    if {![file readable $path]} {
        error "model: no log of $name"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {figures $text} result]} {
        error "$result (in $name.log)"
    }
    return $result
}

# PHASE TIMING
# The column's read at the corner, the run of the phases bench. Its edges time
# the threshold and decision decks, and give the model its wordline-to-sense
# time and the width of sense enable, each at half supply.
proc model::phase_edges {directory} {
    set path [file join $directory phases.log]
    set edges [phases::read_edges [timed::read_file $path "phases log"] phases.log]
    phases::complete $edges $phases::column_edges phases.log
    return $edges
}

proc model::phase_figures {edges} {
    set wordline [timed::crossing $edges wl0 rise]
    set wordline_off [timed::crossing $edges wl0 fall]
    set sense [timed::crossing $edges sae rise]
    set sense_off [timed::crossing $edges sae fall]
    return [dict create wordline_to_sense_ns [list [expr {$sense - $wordline}]] \
        wordline_width_ns [list [expr {$wordline_off - $wordline}]] \
        sense_width_ns [list [expr {$sense_off - $sense}]]]
}

# BITLINE DISCHARGE
# The whole bitline with a stored 1 on row 0, so blb falls. The wordline comes from
# a kit driver and stays high for two half cycles, and sense enable stays low.
proc model::bitline_deck {header netlist} {
    set deck "cansense model: bitline discharge by one cell\n"
    append deck [includes $header $netlist]
    append deck {
.param t_e2=6.25n t_e3=7.5n t_e5=10n edge=100p

* SUPPLY AND PHASES
vdd vdd 0 {vdd}
vaz az_in 0 pwl(0 0 {t_e2} 0 {t_e2+edge} {vdd})
vazn az_n_in 0 pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} 0)
vpre pre_in 0 pwl(0 {vdd} {t_e3} {vdd} {t_e3+edge} 0)
vwl wl_in 0 pwl(0 0 {t_e3} 0 {t_e3+edge} {vdd} {t_e5} {vdd} {t_e5+edge} 0)
xdrv_az az_in 0 0 vdd vdd az sky130_fd_sc_hd__inv_2
xdrv_azn az_n_in 0 0 vdd vdd az_n sky130_fd_sc_hd__inv_2
xdrv_pre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_2
xdrv_wl wl_in vdd 0 0 vdd vdd wl0 sky130_fd_sc_hd__and2_2
cwl0 wl0 0 5f

* COLUMN WITHOUT THE SEQUENCER
xcell0 bl blb wl0 vdd 0 sram_cell
xcell1 bl blb 0 vdd 0 sram_cell
xcell2 bl blb 0 vdd 0 sram_cell
xcell3 bl blb 0 vdd 0 sram_cell
xcell4 bl blb 0 vdd 0 sram_cell
xcell5 bl blb 0 vdd 0 sram_cell
xcell6 bl blb 0 vdd 0 sram_cell
xcell7 bl blb 0 vdd 0 sram_cell
xcell8 bl blb 0 vdd 0 sram_cell
xcell9 bl blb 0 vdd 0 sram_cell
xcell10 bl blb 0 vdd 0 sram_cell
xcell11 bl blb 0 vdd 0 sram_cell
xcell12 bl blb 0 vdd 0 sram_cell
xcell13 bl blb 0 vdd 0 sram_cell
xcell14 bl blb 0 vdd 0 sram_cell
xcell15 bl blb 0 vdd 0 sram_cell
xload bl blb vdd 0 cell_load
xprecharge bl blb pre_n vdd precharge
xwrite bl blb 0 0 vdd 0 write_driver
xsense bl blb az az_n 0 s_n r_n vdd 0 sense_core
xlatch s_n r_n q q_n vdd 0 sr_latch
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(q)=0 v(q_n)={vdd}

.control
set num_threads=1
save v(vdd) v(wl0) v(bl) v(blb)
tran 5p 10n
let half = v(vdd)[0] / 2
let wordline = -1
meas tran wordline when v(wl0)=$&half rise=1
if wordline lt 0
  echo "bitline: wordline edge not found"
  quit 1
end
let point = 0
while point le 22
  let elapsed = 0.1e-9 * point
  let at = wordline + elapsed
  let bl_now = -1e9
  let blb_now = -1e9
  meas tran bl_now find v(bl) at=$&at
  meas tran blb_now find v(blb) at=$&at
  if bl_now lt -1e6 | blb_now lt -1e6
    echo "bitline: bitlines not found"
    quit 1
  end
  let discharge_time_ns = 1e9 * elapsed
  let discharge_split_mv = 1e3 * (bl_now - blb_now)
  echo "discharge_time_ns = $&discharge_time_ns"
  echo "discharge_split_mv = $&discharge_split_mv"
  let point = point + 1
end
quit 0
.endc
.end
}
    return $deck
}

# DECISION TIME
# The sense core and its SR latch read a split set through 1 kohm, as in the
# split bench, at each input of the list beyond the threshold with no mismatch, in
# both polarities, clocked as the column clocks them. Each read starts from the
# opposite data. The StrongARM time runs from sense enable to its falling output
# (s_n on a 1, r_n on a 0), and the latch time from there to the latch output.
proc model::decision_deck {header netlist nets offset_mv edges} {
    variable splits_mv
    set deck "cansense model: decision time of the sense core against its split\n"
    append deck {
.param split=30m latch_q=0 bl_edge=200p

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BITLINES
vbl bl_src 0 pwl(0 {vdd} {t_wordline} {vdd} {t_wordline+bl_edge} {vdd-max(0,-split)}
+ {t_precharge_on} {vdd-max(0,-split)} {t_precharge_on+bl_edge} {vdd})
vblb blb_src 0 pwl(0 {vdd} {t_wordline} {vdd} {t_wordline+bl_edge} {vdd-max(0,split)}
+ {t_precharge_on} {vdd-max(0,split)} {t_precharge_on+bl_edge} {vdd})
rbl bl_src bl 1k
rblb blb_src blb 1k
.include benches/bitline.inc

* SENSE CORE, LATCH AND OUTPUT REGISTER INPUT
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch
cs_n s_n vss 2f
cr_n r_n vss 2f
cq q vss 10f
xmux q vss vss vss vss vdd vdd mux_out sky130_fd_sc_hd__mux2_1
.ic v(q)={latch_q*vdd} v(q_n)={(1-latch_q)*vdd}

.control
set num_threads=1
save v(vdd) v(sae) v(s_n) v(r_n) v(q) v(@OUTL@) v(@OUTR@)
* Small inputs decide late, so each read runs 2 ns past sense enable's fall.
let decision_end = t_sense_off + 2n
}
    foreach split $splits_mv {
        foreach value {1 0} {
            set signed [expr {$offset_mv + ($value ? $split : -$split)}]
            set start [expr {$value ? 0 : 1}]
            set edge [expr {$value ? "rise" : "fall"}]
            set side [expr {$value ? "s_n" : "r_n"}]
            set sign [expr {$value ? 1 : -1}]
            append deck [string map [list @SPLIT@ $signed @START@ $start @EDGE@ $edge @SIDE@ $side @SIGN@ $sign @MAG@ $split @VALUE@ $value] {
alterparam split = @SPLIT@m
alterparam latch_q = @START@
reset
tran 5p $&decision_end
let half = v(vdd)[0] / 2
let sense = -1
let decided = -1
let latched = -1
meas tran sense when v(sae)=$&half rise=1
meas tran decided when v(@SIDE@)=$&half fall=1 td=$&sense
meas tran latched when v(q)=$&half @EDGE@=1 td=$&sense
if sense lt 0 | decided lt sense | latched lt decided
  echo "decision: no StrongARM or latch edge for a split of @SPLIT@ mV"
  quit 1
end
let outl_sense = -1e9
let outr_sense = -1e9
meas tran outl_sense find v(@OUTL@) at=$&sense
meas tran outr_sense find v(@OUTR@) at=$&sense
if outl_sense lt -1e6 | outr_sense lt -1e6
  echo "decision: no preamplifier output for a split of @SPLIT@ mV"
  quit 1
end
let preamp = @SIGN@ * (outr_sense - outl_sense)
let decision_strongarm_ns = 1e9 * (decided - sense)
let decision_latch_ns = 1e9 * (latched - decided)
let decision_preamp_mv = 1e3 * preamp
echo "decision_value = @VALUE@"
echo "decision_input_mv = @MAG@"
echo "decision_preamp_mv = $&decision_preamp_mv"
echo "decision_strongarm_ns = $&decision_strongarm_ns"
echo "decision_latch_ns = $&decision_latch_ns"
destroy all
}]
        }
    }
    append deck "quit 0\n.endc\n.end\n"
    set deck [string map [list @OUTL@ [dict get $nets outl] @OUTR@ [dict get $nets outr]] $deck]
    return [timed::deck $deck $header $netlist $edges]
}

# The decision run reads its inputs beyond the threshold that the run with no
# mismatch has found.
proc model::write_decision {directory header netlist nets} {
    set offset [figure [log_figures $directory threshold] threshold_none_mv]
    write [file join $directory decision.sp] \
        [decision_deck $header $netlist $nets $offset [phase_edges $directory]]
}

# THRESHOLD
# The split at which the decision on the latch nodes turns, found by bisection with
# no bounce and with both rails stepping 100 mV as sense enable rises, as in the
# bounce bench, clocked as the column clocks it. The sources and drivers sit on
# the bounced rails.
proc model::threshold_deck {header netlist nets edges} {
    variable bounce_mv
    set deck "cansense model: threshold of the sense core with and without bounce\n"
    append deck {
.param split=0 bounce=0 bl_edge=200p bounce_edge=200p

* SUPPLY AND BOUNCE
vsupply vdd_ext 0 {vdd}
vbounce_dd vdd_ext vdd pwl(0 0 {t_sense-bounce_edge/2} 0 {t_sense+bounce_edge/2} {bounce})
vbounce_ss vss 0 pwl(0 0 {t_sense-bounce_edge/2} 0 {t_sense+bounce_edge/2} {bounce})

* BITLINES
vbl bl_src vss pwl(0 {vdd} {t_wordline} {vdd} {t_wordline+bl_edge} {vdd-max(0,-split)}
+ {t_precharge_on} {vdd-max(0,-split)} {t_precharge_on+bl_edge} {vdd})
vblb blb_src vss pwl(0 {vdd} {t_wordline} {vdd} {t_wordline+bl_edge} {vdd-max(0,split)}
+ {t_precharge_on} {vdd-max(0,split)} {t_precharge_on+bl_edge} {vdd})
rbl bl_src bl 1k
rblb blb_src blb 1k
.include benches/bitline.inc

* SENSE CORE AND LATCH
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch
cs_n s_n vss 2f
cr_n r_n vss 2f
.ic v(q)=0 v(q_n)={vdd}

.control
set num_threads=1
save v(vdd) v(vss) v(sae) v(@LATL@) v(@LATR@)
}
    foreach {case amplitude} [list none 0 bounce [expr {$bounce_mv * 1e-3}]] {
        append deck [string map [list @CASE@ $case @AMPLITUDE@ $amplitude] {
* Each read is preset to zero, the value that a failed run leaves behind. The steps
* are 50 ps long, as in the offset bench.
alterparam bounce = @AMPLITUDE@
let low = -50e-3
let high = 50e-3
let step = -2
while step lt 13
  if step eq -2
    let middle = low
  end
  if step eq -1
    let middle = high
  end
  if step ge 0
    let middle = (low + high) / 2
  end
  let read = 0
  alterparam split = $&middle
  reset
  tran 50p $&t_sense_end
  let last = length(v(sae)) - 1
  if time[last] gt t_sense_end - 1p
    let middle_rail = v(vdd)[0] / 2
    meas tran sense_fall when v(sae)=$&middle_rail fall=1
    let deadline = sense_fall - 100p
    meas tran latl_read find v(@LATL@) at=$&deadline
    meas tran latr_read find v(@LATR@) at=$&deadline
    let read = latl_read - latr_read
  end
  destroy all
  if read eq 0
    echo "threshold: a simulation failed"
    quit 1
  end
  if step eq -2 & read gt 0
    echo "threshold: the window does not bracket the threshold"
    quit 1
  end
  if step eq -1 & read lt 0
    echo "threshold: the window does not bracket the threshold"
    quit 1
  end
  if step ge 0
    if read gt 0
      let high = middle
    else
      let low = middle
    end
  end
  let step = step + 1
end
let threshold_@CASE@_mv = 1e3 * (low + high) / 2
echo "threshold_@CASE@_mv = $&threshold_@CASE@_mv"
}]
    }
    append deck "quit 0\n.endc\n.end\n"
    set deck [string map [list @LATL@ [dict get $nets latl] @LATR@ [dict get $nets latr]] $deck]
    return [timed::deck $deck $header $netlist $edges]
}

# The threshold runs, with no mismatch and on each sample, once the column's
# read has given their timing
proc model::write_thresholds {directory header netlist nets} {
    variable samples
    set edges [phase_edges $directory]
    write [file join $directory threshold.sp] [threshold_deck $header $netlist $nets $edges]
    foreach seed $samples {
        write [file join $directory threshold_seed$seed.sp] \
            [threshold_deck [file join $directory header_seed$seed.spice] $netlist $nets $edges]
    }
}

# PARAMETER FILE
# Decision lines hold the input beyond the threshold with no mismatch, so the
# table and the offset draw do not count the systematic offset twice. The split
# stops growing when the wordline falls, which at the slow corners is before
# sense enable rises, so the rate is taken over the time that the wordline is
# high before sense enable.
proc model::parameters {phases bitline decision nominal samples corner source} {
    set wordline_to_sense [figure $phases wordline_to_sense_ns]
    set wordline_width [figure $phases wordline_width_ns]
    set sense_width [figure $phases sense_width_ns]
    set split_time [expr {min($wordline_to_sense, $wordline_width)}]
    set split_at_sense [interpolate [series $bitline discharge_time_ns] \
        [series $bitline discharge_split_mv] $split_time]
    set rate [expr {double($split_at_sense) / $split_time}]

    set offset [figure $nominal threshold_none_mv]
    set sensitivity [expr {double([figure $nominal threshold_bounce_mv] - $offset) / $model::bounce_mv}]
    set offsets {}
    set sensitivities {}
    foreach sample $samples {
        set none [figure $sample threshold_none_mv]
        lappend offsets $none
        lappend sensitivities [expr {double([figure $sample threshold_bounce_mv] - $none) / $model::bounce_mv}]
    }
    set offset_sigma [lindex [spread $offsets] 1]
    set sensitivity_sigma [lindex [spread $sensitivities] 1]

    set values [series $decision decision_value]
    set inputs [series $decision decision_input_mv]
    set outputs [series $decision decision_preamp_mv]
    set strongarms [series $decision decision_strongarm_ns]
    set latches [series $decision decision_latch_ns]
    foreach list [list $inputs $outputs $strongarms $latches] {
        if {[llength $list] != [llength $values]} {
            error "model: the decision run printed unequal lists"
        }
    }
    set table {}
    foreach value $values input $inputs output $outputs strongarm $strongarms latch $latches {
        if {$value ni {0 1}} {
            error "model: decision value $value is neither 0 nor 1"
        }
        if {$input <= 0 || $strongarm <= 0 || $latch <= 0} {
            error "model: decision of $value at $input mV has StrongARM $strongarm ns and latch $latch ns"
        }
        lappend table [list $value $input $output $strongarm $latch]
    }

    # The gain is the slope between the two smallest reads of 1, because the
    # StrongARM's own offset shifts the preamplifier output at the threshold.
    set ones [lsort -real -index 1 [lsearch -all -inline -index 0 $table 1]]
    if {[llength $ones] < 2 || [llength $table] - [llength $ones] < 2} {
        error "model: the decision run printed fewer than two reads of a value"
    }
    lassign [lindex $ones 0] - input0 output0
    lassign [lindex $ones 1] - input1 output1
    set gain [expr {double($output1 - $output0) / ($input1 - $input0)}]

    set text "# $source\n"
    append text "# Parameters of the read-path model at $corner, one name and value a line, units in the name.\n"
    append text "# A decision line holds VALUE INPUT_MV PREAMP_MV STRONGARM_NS LATCH_NS: the input beyond\n"
    append text "# the threshold with no mismatch, the preamplifier output difference at sense enable, the\n"
    append text "# time from sense enable to the StrongARM output and on to the latch output, inputs rising.\n"
    append text [format "wordline_to_sense_ns %.5f\n" $wordline_to_sense]
    append text [format "wordline_width_ns %.5f\n" $wordline_width]
    append text [format "sense_width_ns %.5f\n" $sense_width]
    append text [format "discharge_mv_per_ns %.4f\n" $rate]
    append text [format "gain_at_sense %.4f\n" $gain]
    append text [format "offset_mean_mv %.5f\n" $offset]
    append text [format "offset_sigma_mv %.5f\n" $offset_sigma]
    append text [format "bounce_sensitivity_mean %.6f\n" $sensitivity]
    append text [format "bounce_sensitivity_sigma %.6f\n" $sensitivity_sigma]
    foreach value {1 0} {
        foreach row [lsort -real -index 1 [lsearch -all -inline -index 0 $table $value]] {
            lassign $row - input output strongarm latch
            append text [format "decision %d %.5f %.4f %.5f %.5f\n" $value $input $output $strongarm $latch]
        }
    }
    return [dict create text $text split_at_sense $split_at_sense rate $rate gain $gain \
        wordline_to_sense $wordline_to_sense wordline_width $wordline_width \
        sense_width $sense_width offset $offset \
        offset_sigma $offset_sigma sensitivity $sensitivity sensitivity_sigma $sensitivity_sigma]
}

# ICARUS
proc model::icarus {directory top arguments} {
    variable root
    set sources [list [file join $root model read_path_pkg.sv] [file join $root model read_path.sv] \
        [file join $root model $top.sv]]
    set binary [file join $directory $top.vvp]
    exec iverilog -g2012 -o $binary -s $top {*}$sources 2>@1
    set output [exec vvp -n $binary {*}$arguments 2>@1]
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR)} $output]} {
        error "model: $top failed\n$output"
    }
    return $output
}

# MAIN
proc model::main {} {
    variable root
    variable samples
    variable failure_split_mv
    variable failure_draws
    variable failure_seed
    variable bounce_mv
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "model: $name is not set, so the bench must run under signoff"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set corner $::env(SIGNOFF_CORNER)
    set nets [core_nets $netlist]

    # DECKS
    # The threshold and decision decks are written once the column's read has
    # given their timing, the decision deck once the threshold is in.
    write [file join $directory read.sp] [read_deck $header $netlist]
    write [file join $directory phases.sp] [phases::column_deck $header $netlist]
    write [file join $directory bitline.sp] [bitline_deck $header $netlist]
    set thresholds {threshold}
    foreach seed $samples {
        mismatch_header $header $seed [file join $directory header_seed$seed.spice]
        lappend thresholds threshold_seed$seed
    }
    set follows [dict create \
        phases [list $thresholds [list model::write_thresholds $directory $header $netlist $nets]] \
        threshold [list decision [list model::write_decision $directory $header $netlist $nets]]]
    simulate $directory {phases read bitline} $follows

    # PARAMETERS
    set sample_figures {}
    foreach seed $samples {
        lappend sample_figures [log_figures $directory threshold_seed$seed]
    }
    set view [expr {[dict get $nets latl] eq "xdut.xsa_latl" ? "extracted" : "schematic"}]
    set source "Generated by benches/model.tcl at $corner from block runs with the $view sense core."
    set model [parameters [phase_figures [phase_edges $directory]] [log_figures $directory bitline] \
        [log_figures $directory decision] [log_figures $directory threshold] $sample_figures $corner $source]
    set parameter_file [file join $directory read_path.params]
    write $parameter_file [dict get $model text]

    # MODEL READS AND FAILURES
    set reads [figures [icarus $directory read_once [list +read_path=$parameter_file +read_path_nominal]]]
    set model_read [worst [list [figure $reads model_read_one_ns] [figure $reads model_read_zero_ns]]]
    set model_split [figure $reads model_split_one_mv]
    set counts [figures [icarus $directory failrate [list +read_path=$parameter_file \
        +read_path_seed=$failure_seed +draws=$failure_draws +bounce_mv=$bounce_mv \
        +splits_mv=$failure_split_mv]]]
    set draws [figure $counts draws]
    if {$draws != $failure_draws} {
        error "model: the failure count ran $draws draws, not $failure_draws"
    }
    lassign [failure_ppm [figure $counts failures] $draws] ppm bound

    # TRANSISTORS
    set transistors [log_figures $directory read]
    set transistor_read [figure $transistors delay_ns]
    set transistor_split [figure $transistors split_mv]

    # FIGURES
    puts "Sense core: $view."
    puts "Parameters from block runs at $corner: wordline_to_sense_ns, wordline_width_ns and sense_width_ns from phases.sp,"
    puts "the column's read, which also clocks the threshold and decision decks;"
    puts "discharge_mv_per_ns from bitline.sp, the decision table and gain_at_sense from decision.sp,"
    puts "offset_mean_mv and bounce_sensitivity_mean from threshold.sp (no mismatch), and both sigmas"
    puts "from [llength $samples] mismatch samples in threshold_seed*.sp (seeds [join $samples {, }])."
    puts "The sigmas come from [llength $samples] samples, fewer than the 30 of the offset sigma row."
    puts "The transistor read time is from read.sp, the read deck of the read bench."
    puts [format "wordline_to_sense_ns = %.4f" [dict get $model wordline_to_sense]]
    puts [format "wordline_width_ns = %.4f" [dict get $model wordline_width]]
    puts [format "sense_width_ns = %.4f" [dict get $model sense_width]]
    puts [format "discharge_mv_per_ns = %.3f" [dict get $model rate]]
    puts [format "gain_at_sense = %.3f" [dict get $model gain]]
    puts [format "offset_mean_mv = %.4f" [dict get $model offset]]
    puts [format "offset_sigma_mv = %.4f" [dict get $model offset_sigma]]
    puts [format "bounce_sensitivity_mean = %.6f" [dict get $model sensitivity]]
    puts [format "bounce_sensitivity_sigma = %.6f" [dict get $model sensitivity_sigma]]
    puts [format "model_read_ns = %.4f" $model_read]
    puts [format "transistor_read_ns = %.4f" $transistor_read]
    puts [format "model_split_mv = %.2f" $model_split]
    puts [format "transistor_split_mv = %.2f" $transistor_split]
    puts [format "read_error_pct = %.3f" [read_error_pct $model_read $transistor_read]]
    if {$bound} {
        puts "No read failed at $failure_split_mv mV in $draws draws, so fail_10mv_ppm is the 95% upper bound 3/N."
    }
    puts [format "fail_10mv_ppm = %.4g" $ppm]
    puts "fail_10mv_draws = $draws"
}

if {[info script] eq $::argv0} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
