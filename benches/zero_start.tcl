# ------------------------------------------------------------------------------
# zero_start.tcl    types out the zero initial conditions of the hinted nodes
# ------------------------------------------------------------------------------
# Usage: tclsh benches/zero_start.tcl HINTS OUT
# ngspice starts a transient with uic from the .nodeset values where a node
# has no .ic, so a start-up bench that includes operating-point hints would
# begin with those nodes at their working voltages. OUT holds a .ic of 0 V
# for every node that HINTS (and the hint files that it includes) names in a
# .nodeset, so that the start-up transients begin from all nodes at 0. An .ic
# leaves the bench's plain operating point alone.

proc hinted_nodes {path} {
    if {![file readable $path]} {
        error "no hint file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set nodes {}
    set in_nodeset 0
    foreach line $lines {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".nodeset"} {
            set in_nodeset 1
        } elseif {$word eq "+"} {
            # a continuation line belongs to the card above it
        } else {
            set in_nodeset 0
        }
        if {$word eq ".include"} {
            set inner [file join [file dirname $path] [lindex [string trim $line] 1]]
            lappend nodes {*}[hinted_nodes $inner]
            continue
        }
        if {!$in_nodeset} {
            continue
        }
        set found [regexp -all -inline {v\(([^)]+)\)\s*=} $line]
        if {$word eq ".nodeset" && ![llength $found]} {
            error "$path: a .nodeset card names no node: $line"
        }
        foreach {whole node} $found {
            lappend nodes $node
        }
    }
    return $nodes
}

proc zero_start {hints} {
    set nodes [lsort -unique [hinted_nodes $hints]]
    if {![llength $nodes]} {
        error "$hints names no node in a .nodeset"
    }
    set name [file tail $hints]
    set text "* Typed out by benches/zero_start.tcl from $name: do not edit.\n"
    append text "* 0 V at the start of a uic transient on every node that the hints name.\n"
    foreach node $nodes {
        append text ".ic v($node)=0\n"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh zero_start.tcl HINTS OUT"
        exit 2
    }
    lassign $argv hints out
    if {[catch {zero_start $hints} text]} {
        puts stderr "zero_start.tcl: $text"
        exit 1
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
}
