# ------------------------------------------------------------------------------
# run.tcl    decoder through the OpenROAD flow, timed at two corners
# ------------------------------------------------------------------------------
namespace eval flow {
    # corner, Liberty list of the flow, RC scale
    variable corners {
        slow SLOW_LIB_FILES 1.11
        fast FAST_LIB_FILES 0.89
    }
    variable cores 2
}

# ==============================================================================
# Report readers
# ==============================================================================

proc flow::read_text {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "missing report: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Values of the flow's print-NAME targets ("NAME: value")
proc flow::variables {text names} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+): ?(.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow gives no $name"
        }
    }
    return $values
}

# Worst slack of a report_checks report. Every path must end in one slack
# line whose sign agrees with MET or VIOLATED.
proc flow::slack {file} {
    set paths  0
    set slacks {}
    foreach line [split [read_text $file] \n] {
        if {[string match Startpoint:* $line]} {
            incr paths
        } elseif {[string match *slack* $line]} {
            if {![regexp {^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
                error "unread slack line in $file: [string trim $line]"
            }
            if {($state eq "MET") != ($value >= 0)} {
                error "slack $value marked $state in $file"
            }
            lappend slacks $value
        }
    }
    if {$paths == 0} {
        error "no path in $file"
    }
    if {[llength $slacks] != $paths} {
        error "$paths paths but [llength $slacks] slack lines in $file"
    }
    return [worst $slacks]
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    return [tcl::mathfunc::min {*}$values]
}

# check_setup's report, which must be empty
proc flow::constrained {file} {
    set text [string trim [read_text $file]]
    if {$text ne ""} {
        error "check_setup in $file: [lindex [split $text \n] 0]"
    }
    return 1
}

# The detailed router's last count in its log, which must agree with the
# entries of its DRC report
proc flow::route_violations {log report} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} [read_text $log]]
    if {[llength $counts] == 0} {
        error "no violation count in $log"
    }
    set count [lindex $counts end]

    set entries 0
    foreach line [split [read_text $report] \n] {
        if {[string match "violation type:*" $line]} {
            incr entries
        } elseif {[string trim $line] ne "" && ![regexp {^\t(srcs:|bbox =|comment:)} $line]} {
            error "unread line in $report: $line"
        }
    }
    if {$entries != $count} {
        error "$log counts $count violations, $report lists $entries"
    }
    return $count
}

# Antenna pins of the last check_antennas in a log
proc flow::antenna_violations {log} {
    set counts [regexp -all -inline {Found (\d+) pin violations} [read_text $log]]
    if {[llength $counts] == 0} {
        error "no antenna check in $log"
    }
    return [lindex $counts end]
}

# ==============================================================================
# Run
# ==============================================================================

proc flow::run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        set text [read_text $log]
        set lines [split [string trimright $text] \n]
        puts stderr [join [lrange $lines end-20 end] \n]
        error "failed: [lindex $args 0], see $log"
    }
}

proc flow::main {root} {
    variable corners
    variable cores
    global env

    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    set makefile  [file join $flow_home Makefile]
    if {![file isfile $makefile]} {
        error "no OpenROAD flow at $flow_home"
    }

    # A fresh folder, so that make never reuses an earlier result
    set folder [file join $root build flow]
    file delete -force $folder
    file mkdir $folder
    cd $folder

    # Yosys's abc can hang with a long TMPDIR
    set env(TMPDIR) /tmp
    set make [list make -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] NUM_CORES=$cores]

    # The flow's make lvs fails as installed, so the run ends at finish
    run_logged flow.log {*}$make finish

    set names {RESULTS_DIR LOG_DIR REPORTS_DIR RCX_RULES}
    foreach {corner libraries scale} $corners {
        lappend names $libraries
    }
    set text [exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1]
    set values [variables $text $names]
    set results [file normalize [dict get $values RESULTS_DIR]]
    set logs    [file normalize [dict get $values LOG_DIR]]
    set reports [file normalize [dict get $values REPORTS_DIR]]

    # each corner in its own session
    set setup {}
    set hold  {}
    foreach {corner libraries scale} $corners {
        set out [file join $folder timing $corner]
        file mkdir $out
        set env(TIMING_LIB)   [dict get $values $libraries]
        set env(TIMING_ODB)   [file join $results 6_final.odb]
        set env(TIMING_SDC)   [file join $root flow tm_decoder.sdc]
        set env(TIMING_RULES) [dict get $values RCX_RULES]
        set env(TIMING_RC)    $scale
        set env(TIMING_OUT)   $out
        run_logged [file join $out timing.log] \
            openroad -exit -no_init -no_splash -threads 1 [file join $root flow timing.tcl]
        constrained [file join $out constraints.rpt]
        lappend setup [slack [file join $out setup.rpt]]
        lappend hold  [slack [file join $out hold.rpt]]
        puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" \
                  $corner [lindex $setup end] [lindex $hold end]]
    }

    set route [route_violations [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    set antenna [antenna_violations [file join $logs 5_2_route.log]]
    puts "routing violations: $route, antenna pins: $antenna"

    puts [format "setup_slack = %.3f" [worst $setup]]
    puts [format "hold_slack = %.3f" [worst $hold]]
    puts "violations = [expr {$route + $antenna}]"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {flow::main $root} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
}
