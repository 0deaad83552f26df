# ------------------------------------------------------------------------------
# results.test    known-answer tests of doc/results.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc results.tcl]

set scratch [file join /tmp results_test_[pid]]
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

write_file $scratch/rows.toml {[[spec]]
name   = "window"
figure = "b.v"
min    = 1.0
max    = 2.0

[[spec]]
name    = "ceiling"
figure  = "b.t"
max     = 100
stretch = true
}

test margin-window "the nearer limit sets the margin" -body {
    list [results::margin 1.2 1.0 2.0] [results::margin 1.9 1.0 2.0]
} -result {0.19999999999999996 0.10000000000000009}

test margin-missed "a value beyond its limit has a negative margin" -body {
    results::margin 120 {} 100
} -result -20

test limits-known "names, limits and stretch" -body {
    results::limits $scratch/rows.toml
} -result {window {min 1.0 max 2.0 stretch 0} ceiling {min {} max 100 stretch 1}}

test table-worst "the worst value at each corner, in either order" -body {
    write_file $scratch/values.csv "row,where,value,unit,netlist
window,typical a=1,1.5,V,schematic
window,typical a=2,1.1,V,schematic
window,slow_cold a=1,1.95,V,schematic
window,slow_cold a=2,1.5,V,schematic
ceiling,typical,40,us,schematic
"
    results::table $scratch/values.csv [results::limits $scratch/rows.toml]
} -result {| Row | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|
| window | 1.0 to 2.0 V | 1.1 | 1.95 | - | 0.05 |
| ceiling (stretch) | at most 100 us | 40 | - | - | 60 |}

test table-unknown-row "a value of a row without limits fails" -body {
    write_file $scratch/other.csv "row,where,value,unit,netlist\nother,typical,1,V,schematic\n"
    results::table $scratch/other.csv [results::limits $scratch/rows.toml]
} -returnCodes error -match glob -result "*row other has no limits"

test table-garbled "a file without the header fails" -body {
    write_file $scratch/garbled.csv "window,typical,1.5,V,schematic\n"
    results::table $scratch/garbled.csv [results::limits $scratch/rows.toml]
} -returnCodes error -match glob -result "*does not begin with the header*"

test table-missing "a missing file fails" -body {
    results::table $scratch/none.csv {}
} -returnCodes error -match glob -result "no values *"

test characteristics-known "lowest, median and highest at each corner, in any order" -body {
    write_file $scratch/spread.csv "row,where,value,unit,netlist
window,typical a=1,1.5,V,schematic
window,typical a=2,1.1,V,schematic
window,typical a=3,1.9,V,schematic
window,slow_cold a=1,1.8,V,schematic
window,slow_cold a=2,1.2,V,schematic
window,slow_cold a=3,1.3,V,schematic
window,slow_cold a=4,1.6,V,schematic
window,fast_hot a=1,none,V,schematic
"
    set text [results::characteristics $scratch/spread.csv [results::limits $scratch/rows.toml]]
    lrange [split $text "\n"] 11 end
} -result {{   * - window} {     - 1.0 to 2.0} {     - typical} {     - 3} {     - 1.1} {     - 1.5} {     - 1.9} {     - V} {   * -} {     -} {     - slow_cold} {     - 4} {     - 1.2} {     - 1.45} {     - 1.8} {     - V}}

test characteristics-garbled "a line with a missing field fails" -body {
    write_file $scratch/short.csv "row,where,value,unit,netlist\nwindow,typical,1.5,V\n"
    results::characteristics $scratch/short.csv [results::limits $scratch/rows.toml]
} -returnCodes error -match glob -result "*has 4 fields"

test characteristics-missing "a missing file fails" -body {
    results::characteristics $scratch/none.csv {}
} -returnCodes error -match glob -result "no values *"

file delete -force $scratch
cleanupTests
