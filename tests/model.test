# ------------------------------------------------------------------------------
# model.test    known-answer tests of benches/model_fit.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Point makers
# ------------------------------------------------------------------------------

# Bandgap points: VREF = level(T) + slope (VIN - 2.5)
proc bandgap_points {levels slope} {
    set records {}
    foreach t {-40 27 85} level $levels {
        foreach vin {1.6 2.5 3.6} {
            lappend records [dict create temp $t vin $vin \
                vref [expr {$level + $slope * ($vin - 2.5)}]]
        }
    }
    return $records
}

# Path points from a divider and per-temperature offset, load and line terms
proc path_points {divider offsets loads lines {vref 0.6}} {
    set records {}
    foreach t {-40 27 85} offset $offsets load $loads line $lines {
        foreach vin {1.6 2.5 3.6} {
            foreach iload {1e-4 1e-3 1e-2} {
                set fb [expr {$vref + $offset - $load * sqrt($iload) + $line * ($vin - 2.5)}]
                lappend records [dict create temp $t vin $vin iload $iload \
                    vref $vref fb $fb vout [expr {$divider * $fb}]]
            }
        }
    }
    return $records
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

test squares-quadratic "a quadratic is recovered from its own points" -body {
    set rows {}
    set values {}
    foreach t {-40 -10 27 60 85} {
        lappend rows [list 1.0 $t [expr {$t * $t}]]
        lappend values [expr {0.6 + 2e-5 * $t - 3e-7 * $t * $t}]
    }
    lassign [model::least_squares $rows $values] a b c
    list [near $a 0.6 1e-9] [near $b 2e-5 1e-11] [near $c -3e-7 1e-12]
} -result {1 1 1}

test squares-line "a line through noisy points is the mean fit" -body {
    # residuals +1, -2, +1 cancel in both sums
    set rows {{1.0 0.0} {1.0 1.0} {1.0 2.0}}
    set values {2.001 2.498 3.001}
    lassign [model::least_squares $rows $values] a b
    list [near $a 2.0 1e-9] [near $b 0.5 1e-9]
} -result {1 1}

test squares-scaled "columns three decades apart are solved" -body {
    set rows {}
    set values {}
    foreach vin {1.6 2.5 3.6} {
        foreach iload {1e-4 1e-3 1e-2} {
            lappend rows [list 1.0 [expr {sqrt($iload)}] $vin]
            lappend values [expr {2e-3 - 0.04 * sqrt($iload) + 1e-4 * $vin}]
        }
    }
    lassign [model::least_squares $rows $values] a b c
    list [near $a 2e-3 1e-10] [near $b -0.04 1e-9] [near $c 1e-4 1e-10]
} -result {1 1 1}

test squares-too-few "fewer points than coefficients fail" -body {
    model::least_squares {{1.0 1.0}} {2.0}
} -returnCodes error -match glob -result "*1 points for 2 coefficients"

test squares-singular "a repeated column fails" -body {
    model::least_squares {{1.0 1.0} {1.0 1.0} {1.0 1.0}} {1.0 2.0 3.0}
} -returnCodes error -match glob -result "*singular"

test squares-garbled "a garbled value fails" -body {
    model::least_squares {{1.0 0.0} {1.0 1.0}} {1.0 1.2x}
} -returnCodes error -match glob -result "*is not a number"

test squares-nan "nan fails" -body {
    model::least_squares {{1.0 0.0} {1.0 nan}} {1.0 2.0}
} -returnCodes error -match glob -result "*is not a number"

# ------------------------------------------------------------------------------
# Quadratic in temperature
# ------------------------------------------------------------------------------

test three-through "the quadratic passes its three values and a known midpoint" -body {
    set values {0.5998 0.6003 0.5999}
    set at_points [lmap t {-40 27 85} {format %.4f [model::through_three $values $t]}]
    # (T + 40)(85 - T) is 3400 at 0 C
    set curve [lmap t {-40 27 85} {expr {($t + 40.0) * (85.0 - $t)}}]
    list $at_points [near [model::through_three $curve 0] 3400.0 1e-9]
} -result {{0.5998 0.6003 0.5999} 1}

# ------------------------------------------------------------------------------
# Bandgap fit
# ------------------------------------------------------------------------------

test bandgap-known "levels and VIN slope are recovered" -body {
    set params [model::fit_bandgap [bandgap_points {0.5999 0.6003 0.5998} -3e-5]]
    list [format %.6f [dict get $params VREF_COLD]] \
        [format %.6f [dict get $params VREF_ROOM]] \
        [format %.6f [dict get $params VREF_HOT]] \
        [near [dict get $params VREF_LINE] -3e-5 1e-12]
} -result {0.599900 0.600300 0.599800 1}

test bandgap-sign "a rising VREF gives a positive slope" -body {
    set params [model::fit_bandgap [bandgap_points {0.6 0.6 0.6} 2e-5]]
    near [dict get $params VREF_LINE] 2e-5 1e-12
} -result 1

test bandgap-missing "a missing temperature fails" -body {
    set records [lrange [bandgap_points {0.6 0.6 0.6} 0] 0 5]
    model::fit_bandgap $records
} -returnCodes error -result "bandgap fit: no point at 85 C"

# ------------------------------------------------------------------------------
# Path fit
# ------------------------------------------------------------------------------

test path-known "divider, offsets, load and line terms are recovered" -body {
    set params [model::fit_path [path_points 2.0 {1.5e-3 2e-3 2.6e-3} {0.031 0.041 0.052} {1e-4 1.3e-4 1.6e-4}]]
    list [near [dict get $params DIVIDER] 2.0 1e-12] \
        [near [dict get $params OFFSET_COLD] 1.5e-3 1e-10] \
        [near [dict get $params OFFSET_HOT] 2.6e-3 1e-10] \
        [near [dict get $params LOAD_ROOM] 0.041 1e-9] \
        [near [dict get $params LINE_HOT] 1.6e-4 1e-11]
} -result {1 1 1 1 1}

test path-divider "a divider of 1.6 is read as 1.6, not 2" -body {
    set params [model::fit_path [path_points 1.6 {2e-3 2e-3 2e-3} {0.04 0.04 0.04} {1e-4 1e-4 1e-4}]]
    list [near [dict get $params DIVIDER] 1.6 1e-12] [near [dict get $params OFFSET_ROOM] 2e-3 1e-10]
} -result {1 1}

test path-sign "a load that raises VOUT gives a negative load term" -body {
    set params [model::fit_path [path_points 2.0 {0 0 0} {-0.02 -0.02 -0.02} {0 0 0}]]
    near [dict get $params LOAD_COLD] -0.02 1e-9
} -result 1

test path-negative-load "a negative load fails" -body {
    set records [path_points 2.0 {0 0 0} {0 0 0} {0 0 0}]
    lset records 0 [dict replace [lindex $records 0] iload -1e-3]
    model::fit_path $records
} -returnCodes error -match glob -result "*negative load*"

test path-garbled "a garbled VOUT fails" -body {
    set records [path_points 2.0 {0 0 0} {0 0 0} {0 0 0}]
    lset records 5 [dict replace [lindex $records 5] vout 1.2.0]
    model::fit_path $records
} -returnCodes error -match glob -result "*is not a number"

# ------------------------------------------------------------------------------
# On resistance
# ------------------------------------------------------------------------------

test ron-known "resistance and coefficient are recovered" -body {
    set records {}
    foreach t {-40 27 85} {
        set ron [expr {11.0 * (1 + 1.4e-3 * ($t - 27))}]
        lappend records [dict create temp $t iload 0.01 vin 1.4 vout [expr {1.4 - 0.01 * $ron}]]
    }
    set params [model::fit_ron $records]
    list [near [dict get $params RON_ROOM] 11.0 1e-9] [near [dict get $params RON_TC] 1.4e-3 1e-12]
} -result {1 1}

test ron-sign "VOUT above VIN fails" -body {
    set records {}
    foreach t {-40 27 85} {
        lappend records [dict create temp $t iload 0.01 vin 1.4 vout 1.5]
    }
    model::fit_ron $records
} -returnCodes error -match glob -result "*Ohm at 27 C"

# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

test read-points "tagged points are keyed alike in every number form" -body {
    set text "Circuit: x\npoint -40 1.6 1e-4\nvout = 1.2023e+00\nNote: gmin\nvref = 5.9988e-01\npoint -40.0 1.60 0.001\nvout = 1.2008e+00\nvref = 0.5999\n"
    set points [model::read_points $text point {vout vref}]
    list [dict keys $points] [dict get $points {-40 1.6 0.0001} vout]
} -result {{{-40 1.6 0.0001} {-40 1.6 0.001}} 1.2023}

test read-missing "a point without its value fails" -body {
    set text "point 27 2.5 0.001\nvout =Note: Starting dynamic gmin stepping\nvref = 0.6\n"
    model::read_points $text point {vout vref}
} -returnCodes error -result "point 27 2.5 0.001: no value of vout"

test read-garbled "a garbled value fails" -body {
    model::read_points "point 27 2.5 0.001\nvout = 1.2x\n" point {vout}
} -returnCodes error -match glob -result "*is not a number"

test read-key "a garbled key fails" -body {
    model::read_points "point 27 2.5V 0.001\nvout = 1.2\n" point {vout}
} -returnCodes error -match glob -result "*is not a number"

test read-twice "a point listed twice fails" -body {
    model::read_points "point 27\nvout = 1\npoint 27.0\nvout = 1\n" point {vout}
} -returnCodes error -result "point 27: listed twice"

# ------------------------------------------------------------------------------
# Worst error
# ------------------------------------------------------------------------------

test worst-first "the larger error is picked when it comes first" -body {
    lassign [model::worst_error {a 1.203 b 1.200} {a 1.200 b 1.201}] worst where
    list [format %.4f $worst] $where
} -result {0.0030 a}

test worst-second "the larger error is picked when it comes second" -body {
    lassign [model::worst_error {a 1.201 b 1.200} {a 1.200 b 1.203}] worst where
    list [format %.4f $worst] $where
} -result {0.0030 b}

test worst-sign "an error below the transistors counts as its size" -body {
    lassign [model::worst_error {a 1.195 b 1.202} {a 1.200 b 1.200}] worst where
    list [format %.4f $worst] $where
} -result {0.0050 a}

test worst-missing "a point with no model value fails" -body {
    model::worst_error {a 1.2} {a 1.2 b 1.2}
} -returnCodes error -result "comparison: no model value at b"

test worst-extra "a model point outside the reference fails" -body {
    model::worst_error {a 1.2 c 1.2} {a 1.2}
} -returnCodes error -result "comparison: c is not a reference point"

test worst-empty "no points fail" -body {
    model::worst_error {} {}
} -returnCodes error -result "comparison: no reference points"

test worst-garbled "a garbled value fails" -body {
    model::worst_error {a 1.2 b {}} {a 1.2 b 1.2}
} -returnCodes error -match glob -result "*is not a number"

cleanupTests
