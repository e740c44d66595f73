# Writes a [[cell]] entry with parasitics = "c" for every kit standard cell that
# a netlist or bench instantiates, or checks a configuration against them.
#
#   tclsh synth/kit_cells.tcl write SOURCE...
#   tclsh synth/kit_cells.tcl check ENTRIES CONFIG SOURCE...
#
# check fails when a kit cell of a source has no entry in ENTRIES, or when a
# command bench of CONFIG leaves out of its cell key a kit cell that its script
# instantiates, or that a source named in the script does.

namespace eval kit_cells {}

proc kit_cells::read_text {path} {
    if {![file isfile $path]} {
        error "kit_cells: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit cells named on the lines of a SPICE netlist, deck or script, comments left out
proc kit_cells::instantiated {text} {
    set cells {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {[*#]*} $line] || [string match {//*} $line]} {
            continue
        }
        foreach cell [regexp -all -inline {\msky130_fd_sc_hd__[a-z0-9_]+} $line] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    return [lsort $cells]
}

proc kit_cells::sources {paths} {
    set cells {}
    foreach path $paths {
        foreach cell [instantiated [read_text $path]] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    if {[llength $cells] == 0} {
        error "kit_cells: no kit cell in [join $paths {, }]"
    }
    return [lsort $cells]
}

# The schematic is the kit's own netlist, which the extraction is matched
# against, in place of the project's pattern for its own cells.
set kit_cells::schematic {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}

proc kit_cells::entries {cells} {
    variable schematic
    set text ""
    foreach cell $cells {
        append text "\n\[\[cell\]\]\nname = \"$cell\"\nschematic = \"$schematic\"\nparasitics = \"c\"\n"
    }
    return $text
}

# Names of the [[cell]] entries that extract the kit's layout. An entry with
# any other key or value is refused.
proc kit_cells::read_entries {text} {
    set text [regsub -all -line {^\s*#.*$} $text ""]
    set blocks [split [string map {[[cell]] \x01} $text] \x01]
    if {[string trim [lindex $blocks 0]] ne ""} {
        error "kit_cells: text before the first entry: [string trim [lindex $blocks 0]]"
    }
    if {[llength $blocks] < 2} {
        error "kit_cells: no \[\[cell\]\] entry"
    }
    set names {}
    foreach block [lrange $blocks 1 end] {
        set name ""
        set parasitics ""
        set kit ""
        foreach line [split $block \n] {
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            if {[regexp {^name\s*=\s*"(sky130_fd_sc_hd__[a-z0-9_]+)"$} $line -> value]} {
                set name $value
            } elseif {[regexp {^parasitics\s*=\s*"([a-z]+)"$} $line -> value]} {
                set parasitics $value
            } elseif {[regexp {^schematic\s*=\s*"([^"]+)"$} $line -> value]} {
                set kit $value
            } else {
                error "kit_cells: line not understood: $line"
            }
        }
        if {$name eq "" || $parasitics ne "c" || $kit ne $kit_cells::schematic} {
            error "kit_cells: an entry without a kit cell name, the kit's schematic and parasitics = \"c\""
        }
        if {$name in $names} {
            error "kit_cells: two entries for $name"
        }
        lappend names $name
    }
    return $names
}

# The cell key of each command bench, as a dict from the bench's name to its
# cells and its command
proc kit_cells::command_benches {text} {
    set benches [dict create]
    foreach block [lrange [split [string map {[[bench]] \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {[[ \x01} $block] \x01] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            error "kit_cells: a bench without a name"
        }
        if {![regexp -line {^command\s*=\s*"([^"]+)"} $block -> command]} {
            continue
        }
        set cells {}
        if {[regexp {(?w)^cell\s*=\s*\[([^\]]*)\]} $block -> list]} {
            set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
        } elseif {[regexp -line {^cell\s*=\s*"([^"]+)"} $block -> cell]} {
            set cells [list $cell]
        }
        dict set benches $name [list $cells $command]
    }
    return $benches
}

proc kit_cells::check {entries_path config_path sources} {
    set missing {}
    set names [read_entries [read_text $entries_path]]
    foreach cell [kit_cells::sources $sources] {
        if {$cell ni $names} {
            lappend missing "$cell has no entry in $entries_path"
        }
    }

    # A command bench writes its own decks, so its cell key must name every kit
    # cell that its script instantiates or includes through a source.
    dict for {bench settings} [command_benches [read_text $config_path]] {
        lassign $settings cells command
        foreach word $command {
            if {![string match *.tcl $word]} {
                continue
            }
            set script [read_text $word]
            set used [instantiated $script]
            foreach source $sources {
                if {[string first [file tail $source] $script] >= 0} {
                    lappend used {*}[instantiated [read_text $source]]
                }
            }
            foreach cell [lsort -unique $used] {
                if {$cell ni $cells} {
                    lappend missing "bench $bench uses $cell, which its cell key leaves out"
                }
            }
        }
    }
    return $missing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh synth/kit_cells.tcl write SOURCE... | check ENTRIES CONFIG SOURCE..."
    switch -- [lindex $argv 0] {
        write {
            if {[llength $argv] < 2} {
                puts stderr $usage
                exit 2
            }
            set sources [lrange $argv 1 end]
            puts "# Generated by synth/kit_cells.tcl (make kit-cells) from the synthesised"
            puts "# sequencer and the benches. Each kit cell is simulated from Magic's"
            puts "# extraction of the kit's own layout."
            puts -nonewline [kit_cells::entries [kit_cells::sources $sources]]
        }
        check {
            if {[llength $argv] < 4} {
                puts stderr $usage
                exit 2
            }
            if {[catch {kit_cells::check {*}[lrange $argv 1 2] [lrange $argv 3 end]} missing]} {
                puts stderr $missing
                exit 1
            }
            foreach line $missing {
                puts stderr "kit_cells: $line"
            }
            if {[llength $missing] > 0} {
                exit 1
            }
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
