# ------------------------------------------------------------------------------
# plots.test    known-answer tests of doc/plots.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
testConstraint gnuplot [expr {[auto_execok gnuplot] ne ""}]

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots.tcl]

set scratch [file join /tmp plots_test_[pid]]
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# wrdata columns of a complex gain: scale, then real and imaginary parts
proc gain_file {path name freqs gain poles} {
    set text "frequency $name $name\n"
    foreach f $freqs {
        set re $gain
        set im 0.0
        foreach pole $poles {
            set x [expr {double($f) / $pole}]
            set d [expr {1.0 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $d}] [expr {($im - $re * $x) / $d}]] re im
        }
        append text "$f $re $im\n"
    }
    write_file $path $text
}

proc rounded {rows} {
    set result {}
    foreach row $rows {
        set line {}
        foreach value $row {
            lappend line [format %.2f $value]
        }
        lappend result $line
    }
    return $result
}

test loop-one-pole "gain and phase of one pole at the pole and a decade above" -body {
    gain_file $scratch/one.data loopgain {1 1000 10000} 100.0 {1000}
    rounded [plots::loop_rows [measure::table $scratch/one.data]]
} -result {{1.00 40.00 -0.06} {1000.00 36.99 -45.00} {10000.00 19.96 -84.29}}

test loop-unwrapped "three poles pass -180 degrees without a jump" -body {
    set freqs {1 10 100 1000 10000}
    gain_file $scratch/three.data loopgain $freqs 1000.0 {10 10 10}
    lindex [rounded [plots::loop_rows [measure::table $scratch/three.data]]] end 2
} -result -269.83

test rejection-sign "a gain of 0.01 from VIN to VOUT rejects by 40 dB" -body {
    write_file $scratch/psr.data "frequency gain gain\n10 0.01 0\n100 0 -0.1\n"
    rounded [plots::rejection_rows [measure::table $scratch/psr.data]]
} -result {{10.00 40.00} {100.00 20.00}}

test transient-scale "time comes out in microseconds, columns in order" -body {
    write_file $scratch/step.data "time vout iload\n0 1.2 0.001\n2e-6 1.19 0.01\n"
    plots::transient_rows [measure::table $scratch/step.data] {iload vout}
} -result {{0.0 0.001 1.2} {2.0 0.01 1.19}}

test run-missing "a missing run folder fails" -body {
    plots::run_folder $scratch loop typical_iload_10m
} -returnCodes error -match glob -result "no run folder *"

test data-garbled "a data file with a text field fails" -body {
    write_file $scratch/bad.data "frequency loopgain loopgain\n1 x 0\n2 1 0\n"
    plots::loop_rows [measure::table $scratch/bad.data]
} -returnCodes error -match glob -result "*is not a number"

# model bench grid of one corner, VOUT falling 1 mV a mA, the model 0.1 mV high
proc grid_file {path {moved {}}} {
    set text "temp vin iload vout_transistors vout_model\n"
    foreach temp {-40 27 85} {
        foreach vin {1.6 2.5 3.6} {
            foreach iload {0.0001 0.001 0.01} {
                set vout [expr {1.2 - $iload}]
                set supply [expr {[list $temp $vin $iload] eq $moved ? 1.7 : $vin}]
                append text "$temp $supply $iload $vout [expr {$vout + 1e-4}]\n"
            }
        }
    }
    file mkdir [file dirname $path]
    write_file $path $text
}

test vout-curves "points at VIN 1.6 V by load, sorted by temperature" -constraints gnuplot -body {
    foreach corner {typical slow_cold fast_hot} {
        grid_file $scratch/spec/model/$corner/model.data
    }
    file mkdir $scratch/out
    plots::vout $scratch/spec $scratch/out $scratch
    set rows {}
    foreach row [split [string trim [read [set channel [open $scratch/vout_typical_10.dat]]]] \n] {
        lappend rows [lmap value $row {format %.4f $value}]
    }
    list [file exists $scratch/out/vout.png] $rows
} -cleanup {
    close $channel
} -result {1 {{-40.0000 10.0000 1.1900 1.1901} {27.0000 10.0000 1.1900 1.1901} {85.0000 10.0000 1.1900 1.1901}}}

test vout-short-grid "a grid with one point moved off VIN 1.6 V fails" -body {
    grid_file $scratch/short/model/typical/model.data {27 1.6 0.001}
    plots::vout $scratch/short $scratch/out $scratch
} -returnCodes error -match glob -result "*holds 8 points at VIN 1.6 V, not 9"

file delete -force $scratch
cleanupTests
