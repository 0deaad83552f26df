# ------------------------------------------------------------------------------
# bg_array.tcl    types out the npn array of bg_core.spice
# ------------------------------------------------------------------------------
# Usage: tclsh netlist/bg_array.tcl IN OUT

set rows    24
set columns 30
set first   "* npn array begin"
set last    "* npn array end"

# ------------------------------------------------------------------------------
# Q1 placement
# ------------------------------------------------------------------------------
# Ten rows of eight Q1 units. Every Q1 unit at (r, c) has its partner at
# (23 - r, 29 - c), so the centroid of Q1 is the centre of the array.
set q1_rows {1 3 5 8 10 13 15 18 20 22}
set q1_even {1 5 9 13 17 21 25 29}
set q1_odd  {0 4 8 12 16 20 24 28}

set q1 [dict create]
foreach row $q1_rows index {0 1 2 3 4 5 6 7 8 9} {
    set picks [expr {$index % 2 ? $q1_odd : $q1_even}]
    foreach column $picks {
        dict set q1 $row,$column 1
    }
}

# ------------------------------------------------------------------------------
# Array section
# ------------------------------------------------------------------------------
# Self-heating is turned off on every unit. At some 30 nA a unit heats by well
# under 1 mK, and the thermal node stalls the transient near zero current.
proc array_lines {} {
    global rows columns q1 first last
    set lines [list $first]
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines [format "* row %02d" $row]
        for {set column 0} {$column < $columns} {incr column} {
            set tag [format "r%02dc%02d" $row $column]
            if {[dict exists $q1 $row,$column]} {
                lappend lines [format "%-14s %-4s %-4s %-4s %-4s npn13G2 selft=0" xq1_$tag NA NA E VSS]
            } else {
                lappend lines [format "%-14s %-4s %-4s %-4s %-4s npn13G2 selft=0" xq2_$tag NQ2 NQ2 E VSS]
            }
        }
    }
    lappend lines $last
    return $lines
}

# ------------------------------------------------------------------------------
# Rewrite
# ------------------------------------------------------------------------------
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh bg_array.tcl IN OUT"
    exit 2
}
lassign $argv source target

set channel [open $source r]
set text [read $channel]
close $channel
set lines [split [string trimright $text "\n"] "\n"]

set begin [lsearch -exact $lines $first]
set end   [lsearch -exact $lines $last]
if {$begin < 0 || $end < $begin} {
    puts stderr "bg_array.tcl: $source has no array section between '$first' and '$last'"
    exit 1
}
if {[dict size $q1] != 80} {
    puts stderr "bg_array.tcl: Q1 has [dict size $q1] units, not 80"
    exit 1
}

set result [concat [lrange $lines 0 [expr {$begin - 1}]] [array_lines] [lrange $lines [expr {$end + 1}] end]]
set channel [open $target w]
puts $channel [join $result "\n"]
close $channel
