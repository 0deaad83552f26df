# ------------------------------------------------------------------------------
# layout.test    the drawn core against the array of bg_core.spice
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The sizes block of the layout script, evaluated on its own
proc layout_sizes {path} {
    set text [read_file $path]
    set begin [string first "set array_rows" $text]
    set end [string first "# Pitches and tracks" $text]
    if {$begin < 0 || $end < $begin} {
        error "$path has no sizes block"
    }
    set sizes [interp create -safe]
    $sizes eval [string range $text $begin [expr {$end - 1}]]
    return $sizes
}

# Q1 positions as row,column of the layout's array
proc layout_q1 {sizes} {
    set positions {}
    foreach row [$sizes eval {set q1_rows}] index [lsearch -all [$sizes eval {set q1_rows}] *] {
        foreach column [lindex [$sizes eval {set q1_columns}] [expr {$index % 2}]] {
            lappend positions [format %d,%d $row $column]
        }
    }
    return [lsort $positions]
}

# Q1 positions from the instance names of the netlist's array
proc netlist_q1 {path} {
    set positions {}
    foreach {-> row column} [regexp -all -inline -line {^xq1_r(\d+)c(\d+)\s} [read_file $path]] {
        lappend positions [format %d,%d [scan $row %d] [scan $column %d]]
    }
    return [lsort $positions]
}

test q1-positions "the layout places Q1 where the netlist's array has it" -body {
    set sizes [layout_sizes [file join $root layout bg_core.tcl]]
    set drawn [layout_q1 $sizes]
    set typed [netlist_q1 [file join $root netlist bg_core.spice]]
    list [expr {[llength $drawn] > 0}] [expr {$drawn eq $typed}]
} -result {1 1}

test array-size "rows times columns equal the npn count of the netlist" -body {
    set sizes [layout_sizes [file join $root layout bg_core.tcl]]
    set count [llength [regexp -all -inline -line {^xq[12]_r\d+c\d+\s} [read_file [file join $root netlist bg_core.spice]]]]
    expr {[$sizes eval {expr {$array_rows * $array_columns}}] == $count}
} -result 1

test q1-moved "a Q1 unit moved by one column is found" -body {
    set sizes [layout_sizes [file join $root layout bg_core.tcl]]
    set columns [$sizes eval {set q1_columns}]
    lset columns 0 0 [expr {[lindex $columns 0 0] + 1}]
    $sizes eval [list set q1_columns $columns]
    expr {[layout_q1 $sizes] eq [netlist_q1 [file join $root netlist bg_core.spice]]}
} -result 0

test sizes-missing "a script without its sizes block fails" -body {
    set path [file join /tmp layout_test_[pid].tcl]
    set channel [open $path w]
    puts $channel "puts hello"
    close $channel
    catch {layout_sizes $path} message
    file delete $path
    set message
} -match glob -result "*has no sizes block"

cleanupTests
