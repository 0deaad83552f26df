# ------------------------------------------------------------------------------
# measure.test    known-answer tests of benches/measure.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]

# ------------------------------------------------------------------------------
# Signal makers
# ------------------------------------------------------------------------------

proc log_grid {start stop per_decade} {
    set points {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$start * pow(10.0, double($i) / $per_decade)}]
    }
    return $points
}

# A0 / product (1 + j f / pole), optionally negated
proc loop_gain {freqs gain poles {sign 1}} {
    set res {}
    set ims {}
    foreach f $freqs {
        set re [expr {$sign * $gain}]
        set im 0.0
        foreach pole $poles {
            set x [expr {$f / $pole}]
            set denominator [expr {1.0 + $x * $x}]
            set new_re [expr {($re + $im * $x) / $denominator}]
            set new_im [expr {($im - $re * $x) / $denominator}]
            set re $new_re
            set im $new_im
        }
        lappend res $re
        lappend ims $im
    }
    return [list $res $ims]
}

proc time_grid {stop step} {
    set times {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set scratch [file join /tmp measure_test_[pid]]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Raw data reader
# ------------------------------------------------------------------------------

test table-real "reads named real columns" -body {
    write_file $scratch/a.data " time v(out) i\n 0 1 2\n 1e-6 1.5 -3e-3\n"
    set data [measure::table $scratch/a.data]
    list [measure::scale $data] [measure::column $data v(out)] [measure::column $data i]
} -result {{0.0 1e-6} {1.0 1.5} {2.0 -0.003}}

test table-complex "a repeated name is the imaginary part" -body {
    write_file $scratch/b.data " frequency gain gain\n 1 0.5 -0.25\n 10 0.1 -0.2\n"
    set data [measure::table $scratch/b.data]
    list [measure::column $data gain] [measure::column $data gain:im]
} -result {{0.5 0.1} {-0.25 -0.2}}

test table-missing "a missing file fails" -body {
    measure::table $scratch/none.data
} -returnCodes error -match glob -result "no data file*"

test table-garbled "a garbled number fails" -body {
    write_file $scratch/c.data " time v\n 0 1\n 1 1.2x\n 2 1.3\n"
    measure::table $scratch/c.data
} -returnCodes error -match glob -result "*is not a number"

test table-short-row "a row with a missing field fails" -body {
    write_file $scratch/d.data " time v\n 0 1\n 1\n 2 1.3\n"
    measure::table $scratch/d.data
} -returnCodes error -match glob -result "*has 1 fields, not 2"

test table-nan "nan fails" -body {
    write_file $scratch/e.data " time v\n 0 1\n 1 nan\n 2 1\n"
    measure::table $scratch/e.data
} -returnCodes error -match glob -result "*is not a number"

test table-one-row "an operating point has one row" -body {
    write_file $scratch/h.data " vout_op vout_op\n 1.2 1.2\n"
    measure::column [measure::table $scratch/h.data 1] vout_op
} -result 1.2

test table-one-row-sweep "a sweep of one row fails" -body {
    write_file $scratch/i.data " time v\n 0 1\n"
    measure::table $scratch/i.data
} -returnCodes error -match glob -result "*fewer than 2 rows*"

test table-no-header "data without a header fails" -body {
    write_file $scratch/f.data " 0 1\n 1 2\n 2 3\n"
    measure::table $scratch/f.data
} -returnCodes error -match glob -result "*no header line"

test column-absent "an absent vector fails" -body {
    write_file $scratch/g.data " time v\n 0 1\n 1 2\n"
    measure::column [measure::table $scratch/g.data] vout
} -returnCodes error -result "the data has no vector vout"

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

test loop-one-pole "one pole gives 90 degrees at A0 times the pole" -body {
    set freqs [log_grid 1 1e9 20]
    lassign [loop_gain $freqs 1000.0 {100.0}] res ims
    set figures [measure::loop_figures $freqs $res $ims]
    list [format %.1f [dict get $figures phase_margin]] \
        [expr {abs([dict get $figures unity_freq] / 1e5 - 1) < 0.01}]
} -result {90.1 1}

test loop-two-pole "a second pole at unity gain gives 45 degrees" -body {
    # |T| = 1 where f = p2 when A0 p1 = p2 sqrt 2
    set freqs [log_grid 1 1e9 40]
    set p2 [expr {1e4 * 10.0 / sqrt(2.0)}]
    lassign [loop_gain $freqs 1e4 [list 10.0 $p2]] res ims
    set figures [measure::loop_figures $freqs $res $ims]
    list [format %.0f [dict get $figures phase_margin]] \
        [expr {abs([dict get $figures unity_freq] / $p2 - 1) < 0.02}]
} -result {45 1}

test loop-three-pole "the phase unwraps past -180 degrees" -body {
    set freqs [log_grid 1 1e9 40]
    lassign [loop_gain $freqs 1e5 {10.0 1e3 1e4}] res ims
    set figures [measure::loop_figures $freqs $res $ims]
    expr {[dict get $figures phase_margin] < -30.0}
} -result 1

# The first grid point above 3e5 Hz is 3.16e5 Hz, where |T| is 1/3.16
test loop-high-gain "hf_gain is the peak above three times unity" -body {
    set freqs [log_grid 1 1e9 20]
    lassign [loop_gain $freqs 1000.0 {100.0}] res ims
    format %.1f [dict get [measure::loop_figures $freqs $res $ims] hf_gain]
} -result -10.0

test loop-gain-margin "the gain margin is the negative of that peak" -body {
    set freqs [log_grid 1 1e9 20]
    lassign [loop_gain $freqs 1000.0 {100.0}] res ims
    format %.1f [dict get [measure::loop_figures $freqs $res $ims] gain_margin]
} -result 10.0

# A resonance at 10 MHz with a Q of 50 lifts the gain there to 0.5, above the
# -9.6 dB at three times the unity-gain frequency
test loop-gain-margin-peak "a resonance above unity sets the gain margin" -body {
    set freqs [log_grid 1 1e9 50]
    lassign [loop_gain $freqs 1000.0 {100.0}] res ims
    set peaked_re {}
    set peaked_im {}
    foreach f $freqs re $res im $ims {
        set x [expr {$f / 1e7}]
        set dre [expr {1.0 - $x * $x}]
        set dim [expr {$x / 50.0}]
        set denominator [expr {$dre * $dre + $dim * $dim}]
        lappend peaked_re [expr {($re * $dre + $im * $dim) / $denominator}]
        lappend peaked_im [expr {($im * $dre - $re * $dim) / $denominator}]
    }
    set figures [measure::loop_figures $freqs $peaked_re $peaked_im]
    format %.1f [dict get $figures gain_margin]
} -result 6.0

test loop-wrong-sign "positive feedback sign fails" -body {
    set freqs [log_grid 1 1e9 20]
    lassign [loop_gain $freqs 1000.0 {100.0} -1] res ims
    measure::loop_figures $freqs $res $ims
} -returnCodes error -match glob -result "*not positive at the lowest frequency*"

test loop-never-unity "gain that stays above unity fails" -body {
    set freqs [log_grid 1 1e3 20]
    lassign [loop_gain $freqs 1e6 {10.0}] res ims
    measure::loop_figures $freqs $res $ims
} -returnCodes error -result "the loop gain never falls through unity"

test loop-ngspice "a loop gain that ngspice wrote" -constraints ngspice -body {
    set folder [file join $scratch ngspice_loop]
    file mkdir $folder
    file copy -force [file join $here cases loop_rc.sp] $folder
    exec sh -c "cd $folder && ngspice -b loop_rc.sp > loop_rc.log 2>&1"
    set data [measure::table [file join $folder bgloop.data]]
    set figures [measure::loop_figures [measure::scale $data] \
                     [measure::column $data loopgain] [measure::column $data loopgain:im]]
    list [format %.0f [dict get $figures phase_margin]] \
        [format %.2g [dict get $figures unity_freq]]
} -result {90 1.6e+05}

# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

test psr-between-points "rejection is interpolated at 10 kHz" -body {
    # |gain| = 1e-3 f / 1 kHz, so 1e-2 (40 dB) at 10 kHz, off the grid
    set freqs [log_grid 13 1.3e6 7]
    set res {}
    set ims {}
    foreach f $freqs {
        lappend res 0.0
        lappend ims [expr {1e-3 * $f / 1e3}]
    }
    format %.2f [measure::rejection_at $freqs $res $ims 1e4]
} -result 40.00

test psr-out-of-range "10 kHz outside the sweep fails" -body {
    measure::rejection_at {100 1000} {0.1 0.1} {0 0} 1e4
} -returnCodes error -match glob -result "*outside the data*"

# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

proc step_signal {dips} {
    # load 1 mA, up to 10 mA at 5 us (100 ns edge), down at 15 us
    set times [time_grid 20e-6 10e-9]
    set loads {}
    set vouts {}
    foreach t $times {
        if {$t < 5e-6} {
            set load 1e-3
        } elseif {$t < 5.1e-6} {
            set load [expr {1e-3 + 9e-3 * ($t - 5e-6) / 1e-7}]
        } elseif {$t < 15e-6} {
            set load 10e-3
        } else {
            set load 1e-3
        }
        set v 1.2
        foreach {at depth} $dips {
            set v [expr {$v - $depth * exp(-pow(($t - $at) / 0.3e-6, 2))}]
        }
        lappend loads $load
        lappend vouts $v
    }
    return [list $times $vouts $loads]
}

test step-known "a 30 mV dip after the edge" -body {
    lassign [step_signal {6e-6 0.03}] times vouts loads
    format %.4f [measure::undershoot $times $vouts $loads]
} -result 0.0300

test step-worst-first "the deeper dip first" -body {
    lassign [step_signal {6e-6 0.03 10e-6 0.02}] times vouts loads
    format %.4f [measure::undershoot $times $vouts $loads]
} -result 0.0300

test step-worst-last "the deeper dip last" -body {
    lassign [step_signal {6e-6 0.02 10e-6 0.03}] times vouts loads
    format %.4f [measure::undershoot $times $vouts $loads]
} -result 0.0300

test step-falling-edge "a dip after the falling edge does not count" -body {
    lassign [step_signal {6e-6 0.01 17e-6 0.05}] times vouts loads
    format %.4f [measure::undershoot $times $vouts $loads]
} -result 0.0100

test step-no-step "a flat load fails" -body {
    measure::undershoot {0 1 2} {1.2 1.2 1.2} {1e-3 1e-3 1e-3}
} -returnCodes error -result "the load never steps"

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

proc settling {delay tau {ring 0}} {
    # supply ramps 0 to 1.6 V in 10 us from t = 0; output rises at delay
    set times [time_grid 300e-6 0.1e-6]
    set supplies {}
    set values {}
    foreach t $times {
        lappend supplies [expr {1.6 * min(1.0, $t / 10e-6)}]
        if {$t < $delay} {
            lappend values 0.0
        } else {
            set x [expr {($t - $delay) / $tau}]
            lappend values [expr {1.2 * (1.0 - exp(-$x) * cos($ring * $x))}]
        }
    }
    return [list $times $supplies $values]
}

test settle-exponential "delay plus tau ln 100, from 1% of the supply" -body {
    lassign [settling 20e-6 10e-6] times supplies values
    set expected [expr {20e-6 + 10e-6 * log(100.0) - 0.1e-6}]
    set measured [measure::settle_time $times $supplies $values 1.2 0.01]
    expr {abs($measured - $expected) < 0.2e-6}
} -result 1

test settle-ringing "the last excursion counts, not the largest" -body {
    lassign [settling 20e-6 20e-6 3.0] times supplies values
    set measured [measure::settle_time $times $supplies $values 1.2 0.01]
    expr {$measured > 80e-6 && $measured < 20e-6 + 20e-6 * log(100.0)}
} -result 1

test settle-stuck "a wrong final value fails" -body {
    lassign [settling 20e-6 10e-6] times supplies values
    measure::settle_time $times $supplies $values 0.6 0.01
} -returnCodes error -match glob -result "never settled*"

test settle-flat "no supply ramp fails" -body {
    measure::settle_time {0 1 2} {0 0 0} {1 1 1} 1.0 0.01
} -returnCodes error -match glob -result "the supply ends at*"

test within-inside "a value inside the window comes back" -body {
    measure::within "VREF" 0.6 0.582 0.618
} -result 0.6

test within-below "a value below the window fails" -body {
    measure::within "VREF" 0.03 0.582 0.618
} -returnCodes error -result "VREF is 0.03, outside 0.582 to 0.618"

test within-above "a value above the window fails" -body {
    measure::within "VOUT" 3.3 1.164 1.236
} -returnCodes error -result "VOUT is 3.3, outside 1.164 to 1.236"

# Supply at 1.6 V inside each event {on off tau}, 0.3 V between them, with
# 1 us edges. The output is held at 0 while the supply is low and relaxes to
# 0.6 V with tau once the supply edge is over. A tau of 0 never restarts.
proc dipping {events stop} {
    set times [time_grid $stop 0.1e-6]
    set supplies {}
    set values {}
    foreach t $times {
        set supply 0.3
        set value 0.0
        foreach event $events {
            lassign $event on off tau
            if {$t < $on || ($off ne "end" && $t > $off + 1e-6)} {
                continue
            }
            set rise [expr {min(1.0, ($t - $on) / 1e-6)}]
            set fall [expr {$off eq "end" || $t < $off ? 0.0 : ($t - $off) / 1e-6}]
            set supply [expr {0.3 + 1.3 * $rise * (1.0 - $fall)}]
            if {$tau > 0 && $t > $on + 1e-6} {
                set value [expr {0.6 * (1.0 - exp(-($t - $on - 1e-6) / $tau))}]
            }
        }
        lappend supplies $supply
        lappend values $value
    }
    return [list $times $supplies $values]
}

# from the 99% crossing of the supply edge, which lies 0.0123 us before its end
proc restart_expected {tau} {
    expr {1e-6 * (1.0 - (0.99 * 1.6 - 0.3) / 1.3) + $tau * log(100.0)}
}

test restart-known "each return settles in tau ln 100" -body {
    set events {{10e-6 200e-6 10e-6} {300e-6 500e-6 30e-6} {600e-6 end 20e-6}}
    lassign [dipping $events 900e-6] times supplies values
    set measured [measure::restart_times $times $supplies $values 0.6 0.01]
    set errors {}
    foreach time $measured tau {10e-6 30e-6 20e-6} {
        lappend errors [expr {abs($time - [restart_expected $tau]) < 0.2e-6}]
    }
    list [llength $measured] $errors
} -result {3 {1 1 1}}

test restart-falling-edge "the falling supply edge does not count" -body {
    set events {{10e-6 200e-6 10e-6} {300e-6 end 20e-6}}
    lassign [dipping $events 600e-6] times supplies values
    # the signal follows the supply down at once on the first falling edge
    set coupled {}
    foreach t $times s $supplies v $values {
        lappend coupled [expr {$t > 200e-6 && $t < 202e-6 ? $v - 0.8 * (1.6 - $s) : $v}]
    }
    set measured [measure::restart_times $times $supplies $coupled 0.6 0.01]
    list [expr {abs([lindex $measured 0] - [restart_expected 10e-6]) < 0.2e-6}] \
         [expr {abs([lindex $measured 1] - [restart_expected 20e-6]) < 0.2e-6}]
} -result {1 1}

test lasts-full "a run that reaches its stop time passes" -body {
    measure::lasts {0 100e-6 299.9e-6} 300e-6 "the start-up"
} -result {}

test lasts-aborted "a run that ngspice aborted fails" -body {
    measure::lasts {0 10e-6 17.5e-6} 300e-6 "the start-up"
} -returnCodes error -result "the start-up stops at 17.5 us, not 300 us"

test restart-stuck "a dip after which the output stays low fails" -body {
    set events {{10e-6 200e-6 10e-6} {300e-6 500e-6 0} {600e-6 end 20e-6}}
    lassign [dipping $events 900e-6] times supplies values
    measure::restart_times $times $supplies $values 0.6 0.01
} -returnCodes error -match glob -result "never restarted: 0.0 at 50*"

test restart-no-return "a supply that never reaches its final value fails" -body {
    measure::restart_times {0 1 2 3} {0.3 0.3 0.3 0.3} {0 0 0 0} 0.6 0.01
} -returnCodes error -result "the supply never returns to its final value"

test final-mean "mean over the last tenth" -body {
    # 0 up to 90 s, then 0.05 uA
    set times [time_grid 100 0.5]
    set values {}
    foreach t $times {
        lappend values [expr {$t < 90 ? 1e-6 : 0.05e-6}]
    }
    format %.3g [measure::final_mean $times $values]
} -result 5e-08

test open-paths "counts outputs above half of VLS at the end" -body {
    write_file $scratch/p.data " time vls sel0 sel1 sel2 sel3\n 0 0 0 0 0 0\n 1 3.0 0.1 2.9 1.6 1.4\n"
    measure::open_paths [measure::table $scratch/p.data]
} -result 2

test open-paths-missing "a missing select fails" -body {
    write_file $scratch/q.data " time vls sel0 sel1 sel2\n 0 0 0 0 0\n 1 3.0 0.1 2.9 1.6\n"
    measure::open_paths [measure::table $scratch/q.data]
} -returnCodes error -result "the data has no vector sel3"

test ends-within "1% band around the reference" -body {
    list [measure::ends_within {0 1.19} 1.2 0.01] [measure::ends_within {0 1.21} 1.2 0.01] \
        [measure::ends_within {1.2 0.6} 1.2 0.01]
} -result {1 1 0}

# ------------------------------------------------------------------------------
# Supply ramps and dips
# ------------------------------------------------------------------------------

test peak-first "the largest value first" -body {
    measure::peak {1.31 1.2 -0.4 1.25}
} -result 1.31

test peak-last "the largest value last" -body {
    measure::peak {-0.4 1.2 1.25 1.31}
} -result 1.31

test peak-empty "no samples fail" -body {
    measure::peak {}
} -returnCodes error -result "no samples"

test forward-bias-first "the worst terminal first, at its last sample" -body {
    format %.3f [measure::forward_bias {1.0 1.0 1.0} {{0.5 0.3 1.2} {0.2 0.3 1.05}}]
} -result 0.200

test forward-bias-last "the worst terminal last, at its first sample" -body {
    format %.3f [measure::forward_bias {1.0 1.0 1.0} {{0.9 0.3 1.05} {1.2 0.5 0.9}}]
} -result 0.200

test forward-bias-reverse "wells above every terminal give the smallest reverse bias" -body {
    format %.3f [measure::forward_bias {2.0 2.0} {{0.6 0.5} {1.5 0.1}}]
} -result -0.500

test forward-bias-short "a terminal with fewer samples fails" -body {
    measure::forward_bias {1.0 1.0} {{0.5 0.5} {0.5}}
} -returnCodes error -result "a terminal has 1 samples, the well 2"

test forward-bias-empty "no samples fail" -body {
    measure::forward_bias {} {{}}
} -returnCodes error -result "no samples"

# VOUT twice the dip signal, VREF the dip signal with a 0.64 V glitch at
# 400 us, the well 50 mV under the supply, the tap at half VOUT, IPARK at
# VREF, IBT and ATEST at 0, and a glitch of 0.5 V above the well at 700 us on
# the terminal named by glitch; without it VREF stands at most 0.35 V above
# the well, on the falling supply edges
proc supply_files {folder events load {vout_op 1.2} {glitch ibt}} {
    lassign [dipping $events 900e-6] times supplies values
    set text " time vin vout vref well ntap ipark ibt atest\n"
    foreach t $times s $supplies v $values {
        set vref [expr {$t > 400e-6 && $t < 401e-6 ? 0.64 : $v}]
        set well [expr {$s - 0.05}]
        set terminals [dict create vref $vref ntap $v ipark $vref ibt 0.0 atest 0.0]
        if {$t > 700e-6 && $t < 701e-6} {
            dict set terminals $glitch [expr {$well + 0.5}]
        }
        append text " $t $s [expr {2.0 * $v}] [dict get $terminals vref] $well"
        foreach name {ntap ipark ibt atest} {
            append text " [dict get $terminals $name]"
        }
        append text "\n"
    }
    file mkdir $folder
    write_file $folder/supply.data $text
    write_file $folder/supply_op.data " vin vout_op iload_op stop\n 1.6 $vout_op $load 900e-6\n"
}

test command-supply-worst-last "peaks, copy difference and the slowest recovery last" -body {
    supply_files $scratch/supply1 {{10e-6 200e-6 10e-6} {300e-6 500e-6 5e-6} {600e-6 end 20e-6}} 1e-3
    exec tclsh [file join $here .. benches measure.tcl] supply $scratch/supply1
} -match regexp -result {vout_peak = 1\.2\nvref_peak = 0\.64\nwell_forward = 0\.5\nrecovery = 92\.[0-9]+}

test command-supply-worst-first "the slowest recovery first" -body {
    supply_files $scratch/supply2 {{10e-6 200e-6 20e-6} {300e-6 500e-6 5e-6} {600e-6 end 10e-6}} 1e-3
    exec tclsh [file join $here .. benches measure.tcl] supply $scratch/supply2
} -match regexp -result {vout_peak = 1\.2\nvref_peak = 0\.64\nwell_forward = 0\.5\nrecovery = 92\.[0-9]+}

test command-supply-no-load "no recovery figure without a load" -body {
    supply_files $scratch/supply3 {{10e-6 200e-6 10e-6} {300e-6 500e-6 5e-6} {600e-6 end 20e-6}} 0
    exec tclsh [file join $here .. benches measure.tcl] supply $scratch/supply3
} -match regexp -result {^vout_peak = 1\.2\nvref_peak = 0\.64\nwell_forward = 0\.5$}

test command-supply-well-vref "a VREF above the well counts" -body {
    supply_files $scratch/supply6 {{10e-6 200e-6 10e-6} {300e-6 500e-6 5e-6} {600e-6 end 20e-6}} 0 1.2 vref
    exec tclsh [file join $here .. benches measure.tcl] supply $scratch/supply6
} -match regexp -result {well_forward = 0\.5$}

test command-supply-well-atest "an ATEST above the well counts" -body {
    supply_files $scratch/supply7 {{10e-6 200e-6 10e-6} {300e-6 500e-6 5e-6} {600e-6 end 20e-6}} 0 1.2 atest
    exec tclsh [file join $here .. benches measure.tcl] supply $scratch/supply7
} -match regexp -result {well_forward = 0\.5$}

test command-supply-no-well "a run without the well fails" -body {
    supply_files $scratch/supply8 {{10e-6 200e-6 10e-6} {300e-6 500e-6 5e-6} {600e-6 end 20e-6}} 0
    set path $scratch/supply8/supply.data
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set text ""
    foreach line $lines {
        append text [join [lreplace $line 4 4] " "] "\n"
    }
    write_file $path $text
    catch {exec tclsh [file join $here .. benches measure.tcl] supply $scratch/supply8} message
    string match "*the data has no vector well*" $message
} -result 1

test command-supply-two-events "a run with one dip fails at 1 mA" -body {
    supply_files $scratch/supply4 {{10e-6 200e-6 10e-6} {300e-6 end 5e-6}} 1e-3
    catch {exec tclsh [file join $here .. benches measure.tcl] supply $scratch/supply4} message
    string match "*the supply returns 2 times, not 3*" $message
} -result 1

test command-supply-wrong-state "an operating point outside the VOUT window fails" -body {
    supply_files $scratch/supply5 {{10e-6 200e-6 10e-6} {300e-6 500e-6 5e-6} {600e-6 end 20e-6}} 1e-3 0.56
    catch {exec tclsh [file join $here .. benches measure.tcl] supply $scratch/supply5} message
    string match "*VOUT at the operating point is 0.56, outside*" $message
} -result 1

# ------------------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------------------

proc idle {stop current slope} {
    set times [time_grid $stop 10e-6]
    set currents {}
    set vouts {}
    foreach t $times {
        lappend currents [expr {$current * (1.0 + 0.2 * sin(2e4 * $t))}]
        lappend vouts [expr {1.2 + $slope * $t}]
    }
    return [list $times $currents $vouts]
}

test iq-known "mean current and drift over the last millisecond" -body {
    lassign [idle 6e-3 30e-6 -0.5] times currents vouts
    set figures [measure::quiescent $times $currents $vouts]
    list [expr {abs([dict get $figures iq] / 30e-6 - 1) < 0.02}] \
        [format %.4f [dict get $figures vout_drift]]
} -result {1 -0.0005}

test iq-short "a run under 5 ms fails" -body {
    lassign [idle 2e-3 30e-6 0] times currents vouts
    measure::quiescent $times $currents $vouts
} -returnCodes error -match glob -result "the run lasts*"

test iq-sign "a negative supply current fails" -body {
    lassign [idle 6e-3 -30e-6 0] times currents vouts
    measure::quiescent $times $currents $vouts
} -returnCodes error -match glob -result "*check its sign"

# ------------------------------------------------------------------------------
# Dropout
# ------------------------------------------------------------------------------

proc falling_sweep {order} {
    # VOUT = 1.2 V, or VIN - 0.2 V below that: 1% down at VIN 1.388 V
    set vins {}
    set vouts {}
    for {set i 0} {$i <= 150} {incr i} {
        set vin [expr {2.7 - 0.01 * $i}]
        lappend vins $vin
        lappend vouts [expr {min(1.2, $vin - 0.2)}]
    }
    if {$order eq "rising"} {
        return [list [lreverse $vins] [lreverse $vouts]]
    }
    return [list $vins $vouts]
}

test dropout-falling "known dropout, sweep downward" -body {
    lassign [falling_sweep falling] vins vouts
    format %.3f [measure::dropout $vins $vouts]
} -result 0.200

test dropout-rising "known dropout, sweep upward" -body {
    lassign [falling_sweep rising] vins vouts
    format %.3f [measure::dropout $vins $vouts]
} -result 0.200

test dropout-no-2v5 "a sweep without 2.5 V fails" -body {
    measure::dropout {2.0 1.8 1.6} {1.2 1.2 1.1}
} -returnCodes error -match glob -result "*outside the data*"

test dropout-never "a sweep that never drops out fails" -body {
    measure::dropout {2.5 2.0 1.5} {1.2 1.2 1.2}
} -returnCodes error -result "VOUT never falls 1% below its value at VIN 2.5 V in the sweep"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test command-missing "a bench without its data exits non-zero" -body {
    file mkdir $scratch/empty
    catch {exec tclsh [file join $here .. benches measure.tcl] step $scratch/empty} message
    string match "*no data file*" $message
} -result 1

test command-unknown "an unknown bench exits non-zero" -body {
    catch {exec tclsh [file join $here .. benches measure.tcl] nobench $scratch} message
    string match "*no measurement for bench*" $message
} -result 1

test command-bgstart "start-up figures from files" -body {
    lassign [settling 20e-6 10e-6] times supplies values
    set text " time vin vref istart\n"
    foreach t $times s $supplies v $values {
        append text " $t $s [expr {$v / 2.0}] [expr {$t > 100e-6 ? 0.02e-6 : 1e-6}]\n"
    }
    file mkdir $scratch/bgstart
    write_file $scratch/bgstart/bgstart.data $text
    write_file $scratch/bgstart/bgstart_op.data " vin vref_op stop\n 1.6 0.6 150e-6\n"
    exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart
} -match regexp -result {started = 1\nsettle_time = 65\.[0-9]+\nvref_peak = 0\.6\nstartup_current = 0\.02}

test command-bgstart-never "a start-up that never reaches the window counts as not started" -body {
    lassign [settling 20e-6 10e-6] times supplies values
    set text " time vin vref istart\n"
    foreach t $times s $supplies v $values {
        append text " $t $s [expr {$v / 100.0}] 1e-6\n"
    }
    file mkdir $scratch/bgstart_never
    write_file $scratch/bgstart_never/bgstart.data $text
    write_file $scratch/bgstart_never/bgstart_op.data " vin vref_op stop\n 1.6 0.6 150e-6\n"
    exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart_never
} -result {started = 0}

test command-bgstart-high "a start-up that ends above the window counts as not started" -body {
    lassign [settling 20e-6 10e-6] times supplies values
    set text " time vin vref istart\n"
    foreach t $times s $supplies v $values {
        append text " $t $s [expr {$v * 2.0}] 0.0\n"
    }
    file mkdir $scratch/bgstart_high
    write_file $scratch/bgstart_high/bgstart.data $text
    write_file $scratch/bgstart_high/bgstart_op.data " vin vref_op stop\n 1.6 0.6 150e-6\n"
    exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart_high
} -result {started = 0}

test command-bgstart-aborted "a start-up cut short by ngspice fails" -body {
    lassign [settling 20e-6 10e-6] times supplies values
    set text " time vin vref istart\n"
    foreach t $times s $supplies v $values {
        if {$t > 100e-6} {
            break
        }
        append text " $t $s [expr {$v / 2.0}] 0.0\n"
    }
    file mkdir $scratch/bgstart_short
    write_file $scratch/bgstart_short/bgstart.data $text
    write_file $scratch/bgstart_short/bgstart_op.data " vin vref_op stop\n 1.6 0.6 150e-6\n"
    catch {exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart_short} message
    string match "*the bandgap start-up stops at 100 us, not 150 us*" $message
} -result 1

test command-bgstart-wrong-state "an operating point outside the VREF window fails" -body {
    lassign [settling 20e-6 10e-6] times supplies values
    set text " time vin vref istart\n"
    foreach t $times s $supplies v $values {
        append text " $t $s [expr {$v / 2.0}] 0.0\n"
    }
    file mkdir $scratch/bgstart_zero
    write_file $scratch/bgstart_zero/bgstart.data $text
    write_file $scratch/bgstart_zero/bgstart_op.data " vin vref_op stop\n 1.6 0.03 150e-6\n"
    catch {exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart_zero} message
    string match "*VREF at the operating point is 0.03, outside*" $message
} -result 1

# A 1 ms ramp to 1.6 V, run to 1.14 ms; VREF starts at 500 us and rings once,
# with its peak at x = 3 pi / 4: 0.6 (1 + exp(-3 pi / 4) / sqrt(2)) = 0.64022 V
proc slow_ramp {stop} {
    set text " time vin vref istart\n"
    foreach t [time_grid $stop 1e-6] {
        set vin [expr {1.6 * min(1.0, $t / 1e-3)}]
        set vref 0.0
        if {$t > 500e-6} {
            set x [expr {($t - 500e-6) / 20e-6}]
            set vref [expr {0.6 * (1.0 - exp(-$x) * cos($x))}]
        }
        append text " $t $vin $vref [expr {$t > 700e-6 ? 0.02e-6 : 1e-6}]\n"
    }
    return $text
}

test command-bgstart-slow "a 1 ms ramp, with the peak of a ringing VREF" -body {
    file mkdir $scratch/bgstart_slow
    write_file $scratch/bgstart_slow/bgstart.data [slow_ramp 1.14e-3]
    write_file $scratch/bgstart_slow/bgstart_op.data " vin vref_op stop\n 1.6 0.6 1.14e-3\n"
    set figures [exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart_slow]
    regexp {vref_peak = ([0-9.]+)} $figures -> peak
    list [regexp {started = 1} $figures] [expr {abs($peak - 0.64022) < 2e-4}] \
        [regexp {startup_current = 0\.02\n?$} $figures]
} -result {1 1 1}

test command-bgstart-slow-aborted "a 1 ms ramp cut short at 1 ms fails" -body {
    file mkdir $scratch/bgstart_slow_short
    write_file $scratch/bgstart_slow_short/bgstart.data [slow_ramp 1e-3]
    write_file $scratch/bgstart_slow_short/bgstart_op.data " vin vref_op stop\n 1.6 0.6 1.14e-3\n"
    catch {exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart_slow_short} message
    string match "*the bandgap start-up stops at 1000 us, not 1140 us*" $message
} -result 1

test command-bgstart-no-stop "an operating point without the run length fails" -body {
    file mkdir $scratch/bgstart_no_stop
    write_file $scratch/bgstart_no_stop/bgstart.data [slow_ramp 1.14e-3]
    write_file $scratch/bgstart_no_stop/bgstart_op.data " vin vref_op\n 1.6 0.6\n"
    catch {exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart_no_stop} message
    string match "*no vector stop*" $message
} -result 1

test command-bgstart-no-point "a start-up without its operating point fails" -body {
    file mkdir $scratch/bgstart_no_point
    write_file $scratch/bgstart_no_point/bgstart.data [slow_ramp 1.14e-3]
    catch {exec tclsh [file join $here .. benches measure.tcl] bgstart $scratch/bgstart_no_point} message
    string match "*bgstart_op.data*" $message
} -result 1

# ------------------------------------------------------------------------------
# Test reads
# ------------------------------------------------------------------------------

# Four frames on a 50 ns grid: TEN high from samples 100, 600, 1100 and 1600
# for 50 samples, each path open from 52 samples after its frame starts, run
# to 100 us. ATEST rises to the park level with 3 us, meets VREF with its
# error, falls from 0.6 V to the tap with 2 us, and the forced current meets
# IBT with its error. A bump of vref_bump volts stands on VREF over samples
# 140 to 180 and one of vref_dip over samples 1200 to 1240.
proc test_read_data {folder errors {vref_bump 0.0} {vref_dip 0.0} {stop 100e-6}} {
    lassign $errors error_vref error_tap error_bias
    set step 50e-9
    set starts {100 600 1100 1600}
    set text " time vout atest iforce vref tap ibt vls ten sel0 sel1 sel2 sel3\n"
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * $step}]
        if {$t > $stop * 1.0000001} {
            break
        }
        set vref 0.6
        if {$i >= 140 && $i < 180} {
            set vref [expr {$vref + $vref_bump}]
        }
        if {$i >= 1200 && $i < 1240} {
            set vref [expr {$vref + $vref_dip}]
        }
        set tap 0.598
        set ibt 2e-6
        set ten 0.0
        set selects {0.0 0.0 0.0 0.0}
        set path -1
        foreach start $starts k {0 1 2 3} {
            if {$i >= $start && $i < $start + 50} {
                set ten 1.2
            }
            if {$i >= $start + 52} {
                set path $k
            }
        }
        if {$path >= 0} {
            lset selects $path 2.4
        }
        set since [expr {$path >= 0 ? ($i - [lindex $starts $path] - 52) * $step : 0.0}]
        set iforce 0.0
        switch -- $path {
            -1 {
                set atest 0.0
            }
            0 {
                set atest [expr {0.6 * (1.0 - exp(-$since / 3e-6))}]
            }
            1 {
                set atest [expr {$vref * (1.0 + $error_vref / 100.0)}]
            }
            2 {
                set target [expr {$tap * (1.0 + $error_tap / 100.0)}]
                set atest [expr {$target + (0.6 - $target) * exp(-$since / 2e-6)}]
            }
            3 {
                set atest 0.5
                set iforce [expr {$ibt * (1.0 + $error_bias / 100.0)}]
            }
        }
        append text " $t 1.2 $atest $iforce $vref $tap $ibt 2.4 $ten $selects\n"
    }
    file mkdir $folder
    write_file $folder/testmode.data $text
    write_file $folder/testmode_run.data " yes stop\n 1 100e-6\n"
}

proc test_read_table {folder errors args} {
    test_read_data $folder $errors {*}$args
    return [measure::table $folder/testmode.data]
}

test path-openings "each select crosses half of VLS once, in order" -body {
    set data [test_read_table $scratch/reads1 {0 0 0}]
    set selects {}
    foreach name {sel0 sel1 sel2 sel3} {
        lappend selects [measure::column $data $name]
    }
    set openings [measure::path_openings [measure::scale $data] $selects [measure::column $data vls]]
    lmap open $openings {format %.4f [expr {$open * 1e6}]}
} -result {7.5750 32.5750 57.5750 82.5750}

test path-openings-twice "a select that opens twice fails" -body {
    measure::path_openings {0 1 2 3 4} {{0 2 0 2 2}} {2 2 2 2 2}
} -returnCodes error -result "path 0 opens 2 times, not once"

test path-openings-never "a select that never opens fails" -body {
    measure::path_openings {0 1 2 3 4} {{0 0 2 2 2} {0 0 0 0 0.9}} {2 2 2 2 2}
} -returnCodes error -result "path 1 opens 0 times, not once"

test path-openings-order "a path that opens before the one before it fails" -body {
    measure::path_openings {0 1 2 3 4} {{0 0 0 2 0} {0 2 0 0 0}} {2 2 2 2 2}
} -returnCodes error -result "path 1 opens before path 0"

test path-openings-short "a select with fewer samples fails" -body {
    measure::path_openings {0 1 2 3 4} {{0 0 2 2}} {2 2 2 2 2}
} -returnCodes error -result "select 0 has 4 samples, not 5"

test read-windows "frame start, opening and read of each path" -body {
    set data [test_read_table $scratch/reads2 {0 0 0}]
    set windows [measure::read_windows [measure::scale $data] [measure::column $data ten] \
                     {7.575e-6 32.575e-6 57.575e-6 82.575e-6}]
    lmap window $windows {lmap t $window {format %.3f [expr {$t * 1e6}]}}
} -result {{4.975 7.575 29.975} {29.975 32.575 54.975} {54.975 57.575 79.975} {79.975 82.575 100.000}}

test read-windows-no-frame "an opening before the first frame fails" -body {
    measure::read_windows {0 1 2 3 4} {0 0 1 0 0} {1.5 3.5}
} -returnCodes error -result "the path opened at 1.5 has no frame before it"

test read-windows-no-enable "TEN that never rises fails" -body {
    measure::read_windows {0 1 2 3 4} {0 0 0 0 0} {1.5}
} -returnCodes error -result "TEN never rises"

test read-error-low "a read 1% low" -body {
    format %.4f [measure::read_error 0.594 0.6]
} -result -1.0000

test read-error-high "a read 2% high" -body {
    format %.4f [measure::read_error 3.06e-6 3e-6]
} -result 2.0000

test read-error-zero "a zero internal value fails" -body {
    measure::read_error 0.1 0.0
} -returnCodes error -result "the internal value is zero"

test largest-shift-first "the larger excursion first" -body {
    format %.4f [measure::largest_shift {0 1 2 3 4 5} {0.6 0.595 0.6 0.603 0.6 0.6} 0 5]
} -result 0.0050

test largest-shift-last "the larger excursion last" -body {
    format %.4f [measure::largest_shift {0 1 2 3 4 5} {0.6 0.603 0.6 0.595 0.6 0.6} 0 5]
} -result 0.0050

test largest-shift-window "an excursion outside the window does not count" -body {
    format %.4f [measure::largest_shift {0 1 2 3 4 5} {0.6 0.601 0.6 0.6 0.5 0.6} 0 3]
} -result 0.0010

test settle-after-exponential "tau ln 1000 to 0.1% of the final value" -body {
    set times [time_grid 60e-6 10e-9]
    set values {}
    foreach t $times {
        lappend values [expr {$t < 1e-6 ? 0.0 : 0.6 * (1.0 - exp(-($t - 1e-6) / 2e-6))}]
    }
    format %.3f [expr {[measure::settle_after $times $values 1e-6 60e-6 1e-3] * 1e6}]
} -result [format %.3f [expr {2.0 * log(1000.0)}]]

test settle-after-no-samples "a window without samples fails" -body {
    measure::settle_after {0 1 2 3} {1 1 1 1} 1.2 1.5 1e-3
} -returnCodes error -match glob -result "no samples between*"

test test-reads-known "errors, shifts, settling and waits of four frames" -body {
    set figures [measure::test_reads [test_read_table $scratch/reads3 {0.5 -0.2 0.1} 0.003 -0.004]]
    set result {}
    foreach name {read_error read_error_vref read_error_tap read_error_bias} {
        lappend result [format %.4f [dict get $figures $name]]
    }
    lappend result [format %.4f [expr {[dict get $figures vref_shift] * 1e3}]]
    lappend result [format %.4f [expr {[dict get $figures vout_shift] * 1e3}]]
    foreach name {park vref tap bias} {
        lappend result [format %.2f [expr {[dict get $figures settle_$name] * 1e6}]]
    }
    foreach name {park vref tap bias} {
        lappend result [format %.3f [expr {[dict get $figures wait_$name] * 1e6}]]
    }
    set result
} -result [list 0.5000 0.5000 -0.2000 0.1000 4.0000 0.0000 \
               [format %.2f [expr {0.025 + 3.0 * log(1.0 / (1e-3 + (1.0 - 1e-3) * exp(-22.375 / 3.0)))}]] \
               0.02 [format %.2f [expr {0.025 + 2.0 * log((0.6 - 0.598 * 0.998) / (1e-3 * 0.598 * 0.998))}]] \
               0.02 22.400 22.400 22.400 17.425]

test test-reads-worst-last "the largest error last, negative, and the larger shift first" -body {
    set figures [measure::test_reads [test_read_table $scratch/reads4 {0.1 -0.2 -0.7} 0.006 -0.002]]
    list [format %.4f [dict get $figures read_error]] [format %.4f [expr {[dict get $figures vref_shift] * 1e3}]]
} -result {0.7000 6.0000}

test test-reads-worst-middle "the largest error on the tap" -body {
    set figures [measure::test_reads [test_read_table $scratch/reads5 {0.1 0.9 -0.7}]]
    format %.4f [dict get $figures read_error]
} -result 0.9000

test command-testmode "figures of the testmode bench from files" -body {
    test_read_data $scratch/reads6 {0.5 -0.2 0.1} 0.003 -0.004
    exec tclsh [file join $here .. benches measure.tcl] testmode $scratch/reads6
} -match regexp -result {^read_error = 0\.5\nread_error_vref = 0\.5\nread_error_tap = -0\.(2|199[0-9]+)\nread_error_bias = 0\.1\nvref_shift = 4\nvout_shift = 0\nsettle_park = 19\.3[0-9]+\nwait_park = 22\.4\nsettle_vref = [0-9.e-]+\nwait_vref = 22\.4\nsettle_tap = 3\.38[0-9]*\nwait_tap = 22\.4\nsettle_bias = [0-9.e-]+\nwait_bias = 17\.425$}

test command-testmode-aborted "a test read cut short by ngspice fails" -body {
    test_read_data $scratch/reads7 {0 0 0} 0 0 90e-6
    catch {exec tclsh [file join $here .. benches measure.tcl] testmode $scratch/reads7} message
    string match "*the test read stops at 90 us, not 100 us*" $message
} -result 1

test command-testmode-no-ibt "a run without the IBT current fails" -body {
    test_read_data $scratch/reads8 {0 0 0}
    set path $scratch/reads8/testmode.data
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set text ""
    foreach line $lines {
        append text [join [lreplace $line 6 6] " "] "\n"
    }
    write_file $path $text
    catch {exec tclsh [file join $here .. benches measure.tcl] testmode $scratch/reads8} message
    string match "*the data has no vector ibt*" $message
} -result 1

test command-testmode-no-run "a run without its length fails" -body {
    test_read_data $scratch/reads9 {0 0 0}
    file delete $scratch/reads9/testmode_run.data
    catch {exec tclsh [file join $here .. benches measure.tcl] testmode $scratch/reads9} message
    string match "*no data file*testmode_run.data*" $message
} -result 1

test command-testmode-closed "a run in which the bias path never opens fails" -body {
    test_read_data $scratch/reads10 {0 0 0}
    set path $scratch/reads10/testmode.data
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set text "[lindex $lines 0]\n"
    foreach line [lrange $lines 1 end] {
        append text [join [lreplace $line 12 12 0.0] " "] "\n"
    }
    write_file $path $text
    catch {exec tclsh [file join $here .. benches measure.tcl] testmode $scratch/reads10} message
    string match "*path 3 opens 0 times, not once*" $message
} -result 1

file delete -force $scratch
cleanupTests
