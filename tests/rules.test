# ------------------------------------------------------------------------------
# rules.test    known-answer tests of layout/rules.py
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set python  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases   [file join $root build tests rules]
testConstraint klayout [expr {![catch {exec $python -c "import klayout.db"}]}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

if {[testConstraint klayout]} {
    exec $python [file join $here cases rule_layouts.py] $cases
}

# figures printed for one case, as a dict
proc figures {name} {
    global python root cases
    set output [exec $python [file join $root layout rules.py] [file join $cases $name.gds]]
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\d+)$} $line -> key value]} {
            dict set found $key $value
        }
    }
    return $found
}

proc figure {name key} {
    dict get [figures $name] $key
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

test lu-far "N+ 24 um from the only tie" -constraints klayout -body {
    figure lu_far lu_b
} -result 1

test lu-near "N+ 14 um from a tie" -constraints klayout -body {
    figure lu_near lu_b
} -result 0

test lu-diagonal "N+ 21.2 um away on the diagonal, inside a 20 um square" -constraints klayout -body {
    figure lu_diagonal lu_b
} -result 1

test lu-well "N+ inside NWell is left out" -constraints klayout -body {
    figure lu_well lu_b
} -result 0

test lu-untied "P+ without a contact is no tie" -constraints klayout -body {
    figure lu_untied lu_b
} -result 1

# ------------------------------------------------------------------------------
# Wide lines
# ------------------------------------------------------------------------------

test m1-close "0.2 um beside a 0.5 um Metal1 line" -constraints klayout -body {
    figure m1_close m1_e
} -result 1

test m1-clear "0.25 um beside a 0.5 um Metal1 line" -constraints klayout -body {
    figure m1_clear violations
} -result 0

test m1-thin "0.2 um between lines of exactly 0.3 um" -constraints klayout -body {
    figure m1_thin violations
} -result 0

test m2-long "0.22 um beside a 0.5 um Metal2 line over 2 um" -constraints klayout -body {
    figure m2_long mn_e
} -result 1

test m2-short "the same over 0.8 um" -constraints klayout -body {
    figure m2_short violations
} -result 0

test m5-long "the Metal2 case on Metal5" -constraints klayout -body {
    figure m5_long mn_e
} -result 1

test mf-long "0.5 um beside a 12 um Metal3 plate over 12 um" -constraints klayout -body {
    set found [figures mf_long]
    list [dict get $found mn_f] [dict get $found mn_e]
} -result {1 0}

test mf-short "the same over 8 um" -constraints klayout -body {
    figure mf_short violations
} -result 0

test tm2-long "4 um beside a 6 um TopMetal2 line over 60 um" -constraints klayout -body {
    figure tm2_long tm2_br
} -result 1

test tm2-short "the same over 40 um" -constraints klayout -body {
    figure tm2_short violations
} -result 0

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test file-missing "a missing GDS exits non-zero" -constraints klayout -body {
    list [catch {exec $python [file join $root layout rules.py] [file join $cases none.gds]} message] \
        [string match "*can't be read*" $message]
} -result {1 1}

test file-unreadable "a file that is no GDS exits non-zero" -constraints klayout -body {
    list [catch {exec $python [file join $root layout rules.py] [file join $cases garbage.gds]} message] \
        [string match "*can't be read*" $message]
} -result {1 1}

test cell-missing "a top cell that the file lacks exits non-zero" -constraints klayout -body {
    list [catch {exec $python [file join $root layout rules.py] [file join $cases lu_far.gds] other} message] \
        [string match "*has no cell other*" $message]
} -result {1 1}

test netlist-other "a netlist without the top cell exits non-zero" -constraints klayout -body {
    set netlist [file join $cases other.spice]
    set channel [open $netlist w]
    puts $channel ".subckt lu_near_copy a b\n.ends"
    close $channel
    list [catch {exec $python [file join $root layout rules.py] [file join $cases lu_near.gds] lu_near $netlist} message] \
        [string match "*defines no subcircuit lu_near*" $message]
} -result {1 1}

test netlist-own "a netlist with the top cell passes" -constraints klayout -body {
    set netlist [file join $cases own.spice]
    set channel [open $netlist w]
    puts $channel "* extracted\n.SUBCKT lu_near a b\n.ends"
    close $channel
    exec $python [file join $root layout rules.py] [file join $cases lu_near.gds] lu_near $netlist
} -match glob -result "*violations = 0"

cleanupTests
