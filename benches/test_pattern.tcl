# ------------------------------------------------------------------------------
# test_pattern.tcl    types out the test-port pattern of the testmode bench
# ------------------------------------------------------------------------------
# Usage: tclsh benches/test_pattern.tcl OUT
# OUT holds PWL sources for TCK, TDI, TEN and TRST_N at the level {vcore},
# the tester's switch from voltage reads to the 0.5 V force, and the run
# length as .csparam stop.

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
set period    100e-9
set edge      5e-9
set reset_end 0.5e-6
set first     1e-6
set key       0x5AC3

# Each frame is shifted after the wait of the one before it. The wait runs
# from the apply edge to the read, which ends just before the next frame.
# The park node settles through about 0.9 MOhm into the tester's 20 pF, so
# its wait is the longest.
set frames {
    park  0  100e-6
    vref  1  30e-6
    tap   2  30e-6
    bias  3  10e-6
}

# The tester switches to the force once the bias frame has closed the tap
# path, so the 0.5 V never reaches FB.
set force_delay 0.5e-6

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc frame_bits {key select} {
    set value [expr {($key << 8) | $select}]
    set bits {}
    for {set bit 23} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($value >> $bit) & 1}]
    }
    return $bits
}

proc level {bit} {
    return [expr {$bit ? "{vcore}" : "0"}]
}

proc seconds {time} {
    return [format %.6g $time]
}

# A PWL source from a list of {time level} steps, each step an edge long,
# written four points to a line
proc pwl {name node start steps} {
    global edge
    set points [list 0 $start]
    set now $start
    foreach step $steps {
        lassign $step time value
        if {$value eq $now} {
            continue
        }
        lappend points [seconds $time] $now [seconds [expr {$time + $edge}]] $value
        set now $value
    }
    set lines [list "$name $node 0 pwl("]
    foreach {t0 v0 t1 v1 t2 v2 t3 v3} $points {
        set line "+"
        foreach {t v} [list $t0 $v0 $t1 $v1 $t2 $v2 $t3 $v3] {
            if {$t ne ""} {
                append line " $t $v"
            }
        }
        lappend lines $line
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

proc pattern {} {
    global period edge reset_end first key frames force_delay
    set clock {}
    set data {}
    set enable {}
    set force {}
    set start $first
    set comments {}
    foreach {name select wait} $frames {
        lappend enable [list $start 1]
        set bits [frame_bits $key $select]
        for {set i 0} {$i < 24} {incr i} {
            lappend data [list [expr {$start + $i * $period}] [lindex $bits $i]]
        }
        lappend enable [list [expr {$start + 24 * $period}] 0]
        lappend data [list [expr {$start + 24 * $period}] 0]
        for {set i 0} {$i < 25} {incr i} {
            lappend clock [list [expr {$start + ($i + 0.5) * $period}] 1]
            lappend clock [list [expr {$start + ($i + 1) * $period}] 0]
        }
        set apply [expr {$start + 24.5 * $period}]
        if {$name eq "bias"} {
            lappend force [list [expr {$apply + $force_delay}] 1]
        }
        lappend comments [format "* %-5s select %d, applied at %8.3f us, read at %8.3f us" \
                              $name $select [expr {$apply * 1e6}] [expr {($apply + $wait) * 1e6}]]
        set start [expr {$apply + $wait}]
    }

    set high "{vcore}"
    set clock_steps {}
    foreach step $clock {
        lappend clock_steps [list [lindex $step 0] [level [lindex $step 1]]]
    }
    set data_steps {}
    foreach step $data {
        lappend data_steps [list [lindex $step 0] [level [lindex $step 1]]]
    }
    set enable_steps {}
    foreach step $enable {
        lappend enable_steps [list [lindex $step 0] [level [lindex $step 1]]]
    }

    set text {}
    lappend text "* Typed out by benches/test_pattern.tcl: do not edit."
    lappend text {*}$comments
    lappend text ".csparam stop=[seconds $start]"
    lappend text [pwl vtck tck_drive 0 $clock_steps]
    lappend text [pwl vtdi tdi_drive 0 $data_steps]
    lappend text [pwl vten ten_drive 0 $enable_steps]
    lappend text [pwl vtrst trst_n_drive 0 [list [list $reset_end $high]]]
    lappend text [pwl vforce_on force_on 0 $force]
    return "[join $text \n]\n"
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh test_pattern.tcl OUT"
    exit 2
}
set channel [open [lindex $argv 0] w]
puts -nonewline $channel [pattern]
close $channel
