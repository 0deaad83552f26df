# ------------------------------------------------------------------------------
# measure.tcl    figures of the klareg benches from raw data
# ------------------------------------------------------------------------------
# Usage: tclsh benches/measure.tcl BENCH [FOLDER]
# FOLDER defaults to $SIGNOFF_DIR. Figures are printed as "name = value".

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# ------------------------------------------------------------------------------
# Raw data
# ------------------------------------------------------------------------------

# Reads a file written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# A complex vector stands twice in the header (real, then imaginary part) and
# comes back as NAME and NAME:im. The first column is the scale. An operating
# point has one row, every sweep at least two.
proc measure::table {path {least 2}} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < $least + 1} {
        error "$path holds fewer than $least rows of data"
    }

    set header [lindex $lines 0]
    if {[string is double -strict [lindex $header 0]]} {
        error "$path has no header line"
    }
    set names {}
    foreach name $header {
        if {$name in $names} {
            set name $name:im
            if {$name in $names} {
                error "$path names $name more than twice"
            }
        }
        lappend names $name
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
    }
    dict set columns :scale [lindex $names 0]
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "the data has no vector $name"
    }
    return [dict get $table $name]
}

proc measure::scale {table} {
    return [dict get $table [dict get $table :scale]]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc measure::interpolate {x0 y0 x1 y1 x} {
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Value of ys at x, for xs rising
proc measure::value_at {xs ys x} {
    set count [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the data, [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] >= $x} {
            return [interpolate [lindex $xs [expr {$i - 1}]] [lindex $ys [expr {$i - 1}]] \
                        [lindex $xs $i] [lindex $ys $i] $x]
        }
    }
    return [lindex $ys end]
}

# Time average of ys over [from, to] by trapezoids
proc measure::average {times values from to} {
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set y0 [lindex $values [expr {$i - 1}]]
        set y1 [lindex $values $i]
        set ya [interpolate $t0 $y0 $t1 $y1 $a]
        set yb [interpolate $t0 $y0 $t1 $y1 $b]
        set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

proc measure::decibels {re im} {
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0} {
        error "a gain of exactly zero has no level in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Phase margin, unity-gain frequency, and the largest gain above three times
# the unity-gain frequency, whose negative is the gain margin. The loop gain
# must be signed so that negative feedback gives a positive real number at the
# lowest frequency.
# Gain in dB and phase in degrees, unwrapped from the first point on
proc measure::gain_phase {res ims} {
    variable pi
    set gains {}
    set phases {}
    set previous 0.0
    set turns 0.0
    foreach re $res im $ims {
        lappend gains [decibels $re $im]
        set raw [expr {atan2($im, $re) * 180.0 / $pi}]
        if {[llength $phases]} {
            set step [expr {$raw + $turns - $previous}]
            if {$step > 180.0} {
                set turns [expr {$turns - 360.0}]
            } elseif {$step < -180.0} {
                set turns [expr {$turns + 360.0}]
            }
        }
        set previous [expr {$raw + $turns}]
        lappend phases $previous
    }
    return [list $gains $phases]
}

proc measure::loop_figures {freqs res ims} {
    set count [llength $freqs]
    lassign [gain_phase $res $ims] gains phases

    if {[lindex $gains 0] <= 0} {
        error "the loop gain is below unity at the lowest frequency"
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "the loop gain is not positive at the lowest frequency ([format %.1f [lindex $phases 0]] deg): check its sign"
    }

    set crossing -1
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $gains [expr {$i - 1}]] > 0 && [lindex $gains $i] <= 0} {
            set crossing $i
            break
        }
    }
    if {$crossing < 0} {
        error "the loop gain never falls through unity"
    }

    set i0 [expr {$crossing - 1}]
    set g0 [lindex $gains $i0]
    set g1 [lindex $gains $crossing]
    set share [expr {$g0 / ($g0 - $g1)}]
    set logf [expr {log10([lindex $freqs $i0]) + $share * (log10([lindex $freqs $crossing]) - log10([lindex $freqs $i0]))}]
    set unity [expr {pow(10.0, $logf)}]
    set phase [expr {[lindex $phases $i0] + $share * ([lindex $phases $crossing] - [lindex $phases $i0])}]

    set above {}
    foreach freq $freqs gain $gains {
        if {$freq > 3.0 * $unity} {
            lappend above $gain
        }
    }
    set figures [dict create phase_margin [expr {180.0 + $phase}] unity_freq $unity]
    if {[llength $above]} {
        set peak [tcl::mathfunc::max {*}$above]
        dict set figures hf_gain $peak
        dict set figures gain_margin [expr {-$peak}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

proc measure::rejection_at {freqs res ims frequency} {
    set logs {}
    set levels {}
    foreach freq $freqs re $res im $ims {
        lappend logs [expr {log10($freq)}]
        lappend levels [decibels $re $im]
    }
    return [expr {-[value_at $logs $levels [expr {log10($frequency)}]]}]
}

# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

# Drop of vout below its level just before the first rising load edge, up to
# the falling edge that follows (or the end).
proc measure::undershoot {times vouts loads} {
    set low [tcl::mathfunc::min {*}$loads]
    set high [tcl::mathfunc::max {*}$loads]
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        error "the load never steps"
    }
    set middle [expr {$low + 0.5 * $swing}]
    set start [expr {$low + 0.05 * $swing}]

    set count [llength $times]
    set edge -1
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $loads [expr {$i - 1}]] < $middle && [lindex $loads $i] >= $middle} {
            set edge $i
            break
        }
    }
    if {$edge < 0} {
        error "the load has no rising edge"
    }
    set before $edge
    while {$before > 0 && [lindex $loads $before] > $start} {
        incr before -1
    }
    if {$before == 0 && [lindex $loads 0] > $start} {
        error "the load rises at the start of the run"
    }
    set reference [lindex $vouts $before]

    set lowest $reference
    for {set i $before} {$i < $count} {incr i} {
        if {$i > $edge && [lindex $loads $i] < $middle} {
            break
        }
        set lowest [expr {min($lowest, [lindex $vouts $i])}]
    }
    return [expr {$reference - $lowest}]
}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# Time from the start of the supply ramp (1% of its final value) to the last
# moment the signal lies outside tolerance times the reference. A signal that
# ends outside the band never settled, and fails.
proc measure::settle_time {times supplies values reference tolerance} {
    if {$reference <= 0} {
        error "the settled value $reference is not positive"
    }
    set count [llength $times]
    set final [lindex $supplies end]
    if {$final <= 0} {
        error "the supply ends at $final"
    }
    set start -1
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $supplies $i] > 0.01 * $final} {
            if {$i == 0} {
                set start [lindex $times 0]
            } else {
                set start [interpolate [lindex $supplies [expr {$i - 1}]] [lindex $times [expr {$i - 1}]] \
                               [lindex $supplies $i] [lindex $times $i] [expr {0.01 * $final}]]
            }
            break
        }
    }
    if {$start < 0} {
        error "the supply never rises"
    }

    set band [expr {$tolerance * $reference}]
    set last [lindex $values end]
    if {abs($last - $reference) > $band} {
        error "never settled: ends at $last, not within [expr {100.0 * $tolerance}]% of $reference"
    }
    set crossing [band_entry $times $values $reference $band 0 [expr {$count - 1}]]
    if {$crossing eq ""} {
        return 0.0
    }
    return [expr {max(0.0, $crossing - $start)}]
}

# Time at which the signal last enters the band around the reference, between
# samples first and last, the last lying inside it; empty if never outside
proc measure::band_entry {times values reference band first last} {
    for {set i $last} {$i > $first} {incr i -1} {
        set v0 [lindex $values [expr {$i - 1}]]
        if {abs($v0 - $reference) > $band} {
            set edge [expr {$v0 > $reference ? $reference + $band : $reference - $band}]
            return [interpolate $v0 [lindex $times [expr {$i - 1}]] \
                        [lindex $values $i] [lindex $times $i] $edge]
        }
    }
    return {}
}

# A value that lies outside the window fails the run, so a start-up that ends in
# a wrong state gives no figure.
proc measure::within {what value low high} {
    if {$value < $low || $value > $high} {
        error "$what is $value, outside $low to $high"
    }
    return $value
}

# Settling after each return of the supply. An event starts where the supply
# rises through 99% of its final value and lasts until it falls below that
# level again, or to the end of the run. Each time is measured from the start
# of its event to the last moment the signal lies outside tolerance times the
# reference, and a signal that ends an event outside the band fails. The next
# falling supply edge couples into the signal at once, so an event is judged
# only up to its last sample with the supply within 0.1% of its final value.
proc measure::restart_times {times supplies values reference tolerance} {
    if {$reference <= 0} {
        error "the settled value $reference is not positive"
    }
    set level [expr {0.99 * [lindex $supplies end]}]
    set steady [expr {0.999 * [lindex $supplies end]}]
    if {$level <= 0} {
        error "the supply ends at [lindex $supplies end]"
    }
    set band [expr {$tolerance * $reference}]
    set count [llength $times]

    set events {}
    set start -1
    for {set i 1} {$i < $count} {incr i} {
        set s0 [lindex $supplies [expr {$i - 1}]]
        set s1 [lindex $supplies $i]
        if {$start < 0 && $s0 < $level && $s1 >= $level} {
            set start $i
            set begin [interpolate $s0 [lindex $times [expr {$i - 1}]] $s1 [lindex $times $i] $level]
        } elseif {$start >= 0 && $s1 < $level} {
            lappend events [list $start [expr {$i - 1}] $begin]
            set start -1
        }
    }
    if {$start >= 0} {
        lappend events [list $start [expr {$count - 1}] $begin]
    }
    if {![llength $events]} {
        error "the supply never returns to its final value"
    }

    set results {}
    foreach event $events {
        lassign $event first last begin
        while {$last > $first && [lindex $supplies $last] < $steady} {
            incr last -1
        }
        set end [lindex $times $last]
        if {abs([lindex $values $last] - $reference) > $band} {
            error "never restarted: [lindex $values $last] at [expr {$end * 1e6}] us, not within [expr {100.0 * $tolerance}]% of $reference"
        }
        set settled [band_entry $times $values $reference $band $first $last]
        if {$settled eq ""} {
            set settled $begin
        }
        lappend results [expr {max(0.0, $settled - $begin)}]
    }
    return $results
}

# A transient that ngspice aborted still leaves its data, so the run must
# reach the time that its deck asks for.
proc measure::lasts {times duration what} {
    set end [lindex $times end]
    if {$end < 0.999 * $duration} {
        error "$what stops at [format %.4g [expr {$end * 1e6}]] us, not [format %.4g [expr {$duration * 1e6}]] us"
    }
}

# The operating point of a start-up bench, which must lie in its window
proc measure::reference {folder file name what window} {
    set point [table [file join $folder $file] 1]
    return [within $what [lindex [column $point $name] 0] {*}$window]
}

# A transient's data, which must reach the stop time of its deck
proc measure::transient {folder file duration what} {
    set data [table [file join $folder $file]]
    lasts [scale $data] $duration $what
    return $data
}

# Mean over the last tenth of the run
proc measure::final_mean {times values} {
    set end [lindex $times end]
    set from [expr {$end - 0.1 * ($end - [lindex $times 0])}]
    return [average $times $values $from $end]
}

# Shifter outputs above half of VLS at the end of the run
proc measure::open_paths {table} {
    set rail [lindex [column $table vls] end]
    if {$rail <= 0} {
        error "VLS ends at $rail"
    }
    set open 0
    foreach name {sel0 sel1 sel2 sel3} {
        if {[lindex [column $table $name] end] > 0.5 * $rail} {
            incr open
        }
    }
    return $open
}

# 1 where the last value lies within tolerance times the reference
proc measure::ends_within {values reference tolerance} {
    return [expr {abs([lindex $values end] - $reference) <= $tolerance * abs($reference)}]
}

# ------------------------------------------------------------------------------
# Supply ramps and dips
# ------------------------------------------------------------------------------

proc measure::peak {values} {
    if {![llength $values]} {
        error "no samples"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Forward bias of the test mux's PMOS wells: the largest amount by which a
# terminal of a transmission gate (each list in sides) stands above the well
# at the same sample. Zero or below means every well junction stays
# reverse-biased.
proc measure::forward_bias {well sides} {
    if {![llength $well]} {
        error "no samples"
    }
    if {![llength $sides]} {
        error "no terminals"
    }
    set worst {}
    foreach side $sides {
        if {[llength $side] != [llength $well]} {
            error "a terminal has [llength $side] samples, the well [llength $well]"
        }
        foreach v $side w $well {
            set bias [expr {$v - $w}]
            if {$worst eq {} || $bias > $worst} {
                set worst $bias
            }
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------------------

# Mean supply current over the last millisecond of a run of at least 5 ms,
# and the drift of vout over the same window.
proc measure::quiescent {times currents vouts} {
    set end [lindex $times end]
    if {$end - [lindex $times 0] < 5e-3 * 0.999} {
        error "the run lasts [expr {($end - [lindex $times 0]) * 1e3}] ms, not 5 ms"
    }
    set from [expr {$end - 1e-3}]
    set current [average $times $currents $from $end]
    if {$current <= 0} {
        error "the supply current averages $current A: check its sign"
    }
    set drift [expr {[lindex $vouts end] - [value_at $times $vouts $from]}]
    return [dict create iq $current vout_drift $drift]
}

# ------------------------------------------------------------------------------
# Dropout
# ------------------------------------------------------------------------------

# VIN - VOUT where VOUT, followed down from VIN 2.5 V, first falls 1% below
# its value at 2.5 V
proc measure::dropout {vins vouts} {
    set pairs {}
    foreach vin $vins vout $vouts {
        lappend pairs [list $vin $vout]
    }
    set pairs [lsort -real -decreasing -index 0 $pairs]
    set falling {}
    set levels {}
    foreach pair [lreverse $pairs] {
        lappend falling [lindex $pair 0]
        lappend levels [lindex $pair 1]
    }
    set target [expr {0.99 * [value_at $falling $levels 2.5]}]

    set previous {}
    foreach pair $pairs {
        lassign $pair vin vout
        if {$vin > 2.5} {
            set previous $pair
            continue
        }
        if {$vout < $target} {
            if {$previous eq {}} {
                error "VOUT lies below its 1% line at VIN 2.5 V already"
            }
            lassign $previous vin0 vout0
            set at [interpolate $vout0 $vin0 $vout $vin $target]
            return [expr {$at - $target}]
        }
        set previous $pair
    }
    error "VOUT never falls 1% below its value at VIN 2.5 V in the sweep"
}

# ------------------------------------------------------------------------------
# Test reads
# ------------------------------------------------------------------------------

# Times at which the values cross the level upward, interpolated
proc measure::rising_crossings {times values level} {
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            lappend found [interpolate $v0 [lindex $times [expr {$i - 1}]] $v1 [lindex $times $i] $level]
        }
    }
    return $found
}

# Opening time of each path, in select order. A select opens where its
# shifter output rises through half of VLS, exactly once, and each path must
# open after the one before it.
proc measure::path_openings {times selects rail} {
    set half {}
    foreach v $rail {
        lappend half [expr {0.5 * $v}]
    }
    set openings {}
    set path 0
    foreach select $selects {
        if {[llength $select] != [llength $times]} {
            error "select $path has [llength $select] samples, not [llength $times]"
        }
        set above {}
        foreach v $select h $half {
            lappend above [expr {$v - $h}]
        }
        set found [rising_crossings $times $above 0.0]
        if {[llength $found] != 1} {
            error "path $path opens [llength $found] times, not once"
        }
        if {[llength $openings] && [lindex $found 0] <= [lindex $openings end]} {
            error "path $path opens before path [expr {$path - 1}]"
        }
        lappend openings [lindex $found 0]
        incr path
    }
    return $openings
}

# The frame of each path starts where TEN rises before its opening, and its
# read is taken where the next frame starts, or at the end of the run.
proc measure::read_windows {times enable openings} {
    set level [expr {0.5 * [tcl::mathfunc::max {*}$enable]}]
    if {$level <= 0} {
        error "TEN never rises"
    }
    set starts [rising_crossings $times $enable $level]
    set windows {}
    foreach open $openings {
        set start {}
        set read [lindex $times end]
        foreach edge $starts {
            if {$edge < $open} {
                set start $edge
            } elseif {$edge < $read} {
                set read $edge
            }
        }
        if {$start eq ""} {
            error "the path opened at $open has no frame before it"
        }
        lappend windows [list $start $open $read]
    }
    return $windows
}

# Read error in % of the internal value
proc measure::read_error {read internal} {
    if {$internal == 0} {
        error "the internal value is zero"
    }
    return [expr {100.0 * ($read - $internal) / $internal}]
}

# Largest excursion of the values from their value at from, up to to
proc measure::largest_shift {times values from to} {
    set reference [value_at $times $values $from]
    set worst 0.0
    foreach t $times v $values {
        if {$t > $from && $t <= $to} {
            set worst [expr {max($worst, abs($v - $reference))}]
        }
    }
    set last [expr {abs([value_at $times $values $to] - $reference)}]
    return [expr {max($worst, $last)}]
}

# Time from from until the values last lie outside tolerance times their
# value at to
proc measure::settle_after {times values from to tolerance} {
    set final [value_at $times $values $to]
    set band [expr {$tolerance * abs($final)}]
    if {$band <= 0} {
        error "the read ends at zero"
    }
    set first -1
    set last -1
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t > $from && $first < 0} {
            set first [expr {max($i - 1, 0)}]
        }
        if {$t <= $to} {
            set last $i
        }
    }
    if {$first < 0 || $last <= $first} {
        error "no samples between [expr {$from * 1e6}] and [expr {$to * 1e6}] us"
    }
    set entry [band_entry $times $values $final $band $first $last]
    if {$entry eq ""} {
        return 0.0
    }
    return [expr {max(0.0, $entry - $from)}]
}

# Figures of the four frames: the read errors of VREF, the tap and the bias
# current against their internal values, the shift of VREF and VOUT from the
# start of each frame to its read, and the settling of each read to 0.1% of
# its value at the read.
proc measure::test_reads {data} {
    set times [scale $data]
    set selects {}
    foreach name {sel0 sel1 sel2 sel3} {
        lappend selects [column $data $name]
    }
    set openings [path_openings $times $selects [column $data vls]]
    set windows [read_windows $times [column $data ten] $openings]

    set atest [column $data atest]
    set figures [dict create]
    set errors {}
    foreach path {1 2 3} name {vref tap bias} read {atest atest iforce} internal {vref tap ibt} {
        lassign [lindex $windows $path] start open at
        set error [read_error [value_at $times [column $data $read] $at] \
                       [value_at $times [column $data $internal] $at]]
        dict set figures read_error_$name $error
        lappend errors [expr {abs($error)}]
    }
    dict set figures read_error [tcl::mathfunc::max {*}$errors]

    set vref_shift 0.0
    set vout_shift 0.0
    foreach window $windows name {park vref tap bias} read {atest atest atest iforce} {
        lassign $window start open at
        set vref_shift [expr {max($vref_shift, [largest_shift $times [column $data vref] $start $at])}]
        set vout_shift [expr {max($vout_shift, [largest_shift $times [column $data vout] $start $at])}]
        dict set figures settle_$name [settle_after $times [column $data $read] $open $at 1e-3]
        dict set figures wait_$name [expr {$at - $open}]
    }
    dict set figures vref_shift $vref_shift
    dict set figures vout_shift $vout_shift
    return $figures
}

# ------------------------------------------------------------------------------
# DC states of a broken loop
# ------------------------------------------------------------------------------

# Zeros of the net current that a circuit pushes into a held node, each with
# the node's level, the level of a second signal there, and 1 where it is
# stable. A zero lies where the current changes sign between two points and
# is placed by linear interpolation, or in the middle of the points of exactly
# zero current between them. A curve that only touches zero has no zero
# there. A zero is stable where the current falls as the node rises.
proc measure::held_zeros {nodes currents others} {
    set count [llength $nodes]
    if {$count < 2} {
        error "the sweep holds $count points"
    }
    if {[llength $currents] != $count || [llength $others] != $count} {
        error "the sweep's vectors differ in length"
    }
    set points {}
    foreach node $nodes current $currents other $others {
        lappend points [list $node $current $other]
    }
    set points [lsort -real -index 0 $points]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $points $i 0] == [lindex $points [expr {$i - 1}] 0]} {
            error "the sweep holds [lindex $points $i 0] twice"
        }
    }

    set zeros {}
    set last {}
    set flat {}
    foreach point $points {
        lassign $point node current other
        if {$current == 0} {
            lappend flat $point
            continue
        }
        if {$last ne {} && ($current > 0) != ([lindex $last 1] > 0)} {
            if {[llength $flat]} {
                set first [lindex $flat 0]
                set final [lindex $flat end]
                set level [expr {0.5 * ([lindex $first 0] + [lindex $final 0])}]
                set level_other [expr {0.5 * ([lindex $first 2] + [lindex $final 2])}]
            } else {
                lassign $last node0 current0 other0
                set share [expr {$current0 / ($current0 - $current)}]
                set level [expr {$node0 + $share * ($node - $node0)}]
                set level_other [expr {$other0 + $share * ($other - $other0)}]
            }
            lappend zeros [dict create node $level other $level_other \
                               stable [expr {$current < 0}]]
        }
        set last $point
        set flat {}
    }
    return $zeros
}

# VREF of the stable state with the highest PG, the working state when
# there is one state only
proc measure::state_vref {zeros} {
    set best ""
    foreach zero $zeros {
        if {[dict get $zero stable] && ($best eq "" || [dict get $zero node] > [dict get $best node])} {
            set best $zero
        }
    }
    if {$best eq ""} {
        error "no stable state to read VREF from"
    }
    return [dict get $best other]
}

proc measure::stable_count {zeros} {
    set stable 0
    foreach zero $zeros {
        incr stable [dict get $zero stable]
    }
    return $stable
}

# The sweep must hold every point that its deck asks for, because ngspice
# ends a DC sweep at its first point that fails to converge and keeps the
# points before it. It must also span 0 V to the top of its run.
proc measure::full_sweep {levels expected top} {
    set count [llength $levels]
    if {$count != $expected} {
        error "the sweep holds $count points, not $expected: a point failed to converge"
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    if {abs($low) > 1e-6 || abs($high - $top) > 1e-6} {
        error "the sweep runs from $low to $high V, not 0 to $top V"
    }
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc measure::loop_bench {folder file} {
    set data [table [file join $folder $file]]
    set figures [loop_figures [scale $data] [column $data loopgain] [column $data loopgain:im]]
    dict for {name value} $figures {
        print $name $value
    }
}

proc measure::bench {name folder} {
    # the specification's VOUT window, and VREF's through the divider of two
    set vout_window {1.164 1.236}
    set vref_window {0.582 0.618}

    switch -- $name {
        loop {
            loop_bench $folder loop.data
        }
        bgloop {
            loop_bench $folder bgloop.data
        }
        psr {
            set data [table [file join $folder psr.data]]
            print psr_10k [rejection_at [scale $data] [column $data gain] [column $data gain:im] 1e4]
        }
        step {
            set data [transient $folder step.data 20e-6 "the load step"]
            print undershoot [undershoot [scale $data] [column $data vout] [column $data iload]]
        }
        dropout {
            set data [table [file join $folder dropout.data]]
            print dropout [dropout [column $data vin] [column $data vout]]
        }
        startup {
            set reference [reference $folder startup_op.data vout_op "VOUT at the operating point" $vout_window]
            set data [transient $folder startup.data 300e-6 "the start-up"]
            within "final VOUT" [lindex [column $data vout] end] {*}$vout_window
            set time [settle_time [scale $data] [column $data vin] [column $data vout] $reference 0.01]
            print settle_time [expr {$time * 1e6}]

            set preset [transient $folder startup_preset.data 300e-6 "the preset start-up"]
            print preset_paths_open [open_paths $preset]
            print preset_settled [ends_within [column $preset vout] $reference 0.01]
        }
        bgstates {
            set run [table [file join $folder bgstates_run.data] 1]
            set data [table [file join $folder bgstates.data]]
            full_sweep [column $data pg] [expr {int(round([lindex [column $run points] 0]))}] \
                [lindex [column $run span] 0]
            set zeros [held_zeros [column $data pg] [column $data ipg] [column $data vref]]
            print bg_states [stable_count $zeros]
            if {[stable_count $zeros]} {
                print state_vref [state_vref $zeros]
            }
            foreach zero $zeros {
                puts [format "zero: pg %.3f V, vref %.3f V, %s" [dict get $zero node] [dict get $zero other] \
                          [expr {[dict get $zero stable] ? "stable" : "unstable"}]]
            }
        }
        bgstart {
            set point [table [file join $folder bgstart_op.data] 1]
            set reference [within "VREF at the operating point" [lindex [column $point vref_op] 0] {*}$vref_window]
            set data [transient $folder bgstart.data [lindex [column $point stop] 0] "the bandgap start-up"]

            # a start-up that ends outside the window gets no other figure
            lassign $vref_window low high
            set final [lindex [column $data vref] end]
            set started [expr {$final >= $low && $final <= $high}]
            print started $started
            if {!$started} {
                return
            }
            set time [settle_time [scale $data] [column $data vin] [column $data vref] $reference 0.01]
            print settle_time [expr {$time * 1e6}]
            print vref_peak [peak [column $data vref]]
            print startup_current [expr {[final_mean [scale $data] [column $data istart]] * 1e6}]
        }
        supply {
            set point [table [file join $folder supply_op.data] 1]
            set reference [within "VOUT at the operating point" [lindex [column $point vout_op] 0] {*}$vout_window]
            set load [lindex [column $point iload_op] 0]
            set data [transient $folder supply.data [lindex [column $point stop] 0] "the supply run"]
            print vout_peak [peak [column $data vout]]
            print vref_peak [peak [column $data vref]]
            set sides {}
            foreach name {vref ntap ipark ibt atest} {
                lappend sides [column $data $name]
            }
            print well_forward [forward_bias [column $data well] $sides]

            # with no load an overshoot bleeds only through the divider
            if {$load > 0} {
                set times [restart_times [scale $data] [column $data vin] [column $data vout] $reference 0.01]
                if {[llength $times] < 3} {
                    error "the supply returns [llength $times] times, not 3"
                }
                print recovery [expr {[tcl::mathfunc::max {*}$times] * 1e6}]
            }
        }
        testmode {
            set run [table [file join $folder testmode_run.data] 1]
            set data [transient $folder testmode.data [lindex [column $run stop] 0] "the test read"]
            set figures [test_reads $data]
            print read_error [dict get $figures read_error]
            foreach name {vref tap bias} {
                print read_error_$name [dict get $figures read_error_$name]
            }
            print vref_shift [expr {[dict get $figures vref_shift] * 1e3}]
            print vout_shift [expr {[dict get $figures vout_shift] * 1e3}]
            foreach name {park vref tap bias} {
                print settle_$name [expr {[dict get $figures settle_$name] * 1e6}]
                print wait_$name [expr {[dict get $figures wait_$name] * 1e6}]
            }
        }
        iq {
            set data [table [file join $folder iq.data]]
            set figures [quiescent [scale $data] [column $data ivin] [column $data vout]]
            print iq [expr {[dict get $figures iq] * 1e6}]
            print vout_drift [expr {[dict get $figures vout_drift] * 1e3}]
        }
        default {
            error "no measurement for bench '$name'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh measure.tcl BENCH \[FOLDER\]"
        exit 2
    }
    set folder [lindex $argv 1]
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "measure.tcl: no folder given and SIGNOFF_DIR is not set"
            exit 2
        }
        set folder $env(SIGNOFF_DIR)
    }
    if {[catch {measure::bench [lindex $argv 0] $folder} message]} {
        puts stderr "measure.tcl: [lindex $argv 0]: $message"
        exit 1
    }
}
