# ------------------------------------------------------------------------------
# flow.test    tests of the report readers of flow/run.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow run.tcl]

set scratch [file join /tmp flow_test_[pid]]
file mkdir $scratch

proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One path of report_checks, ending in the given slack line
proc path_report {group check slack state} {
    return [string map [list @GROUP@ $group @CHECK@ $check @SLACK@ $slack @STATE@ $state] {Startpoint: TEN (input port clocked by TCK)
Endpoint: frame[19]$_DFFE_PN0P_ (@CHECK@)
Path Group: @GROUP@
Path Type: max

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                           20.000   20.000   clock TCK (fall edge)
                            0.000   20.000   clock network delay (propagated)
                            5.000   25.000 ^ input external delay
     1    0.006    0.037    0.008   25.008 ^ TEN (in)
     1    0.006    0.066    0.366   26.480 v _123_/X (sg13g2_mux2_1)
                   0.066    0.000   26.480 v frame[19]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)
                                    26.480   data arrival time

                           40.000   40.000   clock TCK (rise edge)
                            0.374   40.374   clock network delay (propagated)
                           -0.200   40.174   clock uncertainty
                           -0.187   39.987   library setup time
                                    39.987   data required time
---------------------------------------------------------------------------------
                                    39.987   data required time
                                   -26.480   data arrival time
---------------------------------------------------------------------------------
                                    @SLACK@   slack (@STATE@)


}]
}

set recovery {asynchronous {recovery check against rising-edge clock TCK}}
set setup    {TCK {rising edge-triggered flip-flop clocked by TCK}}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

test slack-known "the worst of two paths, either order" -body {
    set first  [write_file a.rpt "[path_report {*}$recovery 13.686 MET][path_report {*}$setup 13.507 MET]"]
    set second [write_file b.rpt "[path_report {*}$setup 13.507 MET][path_report {*}$recovery 13.686 MET]"]
    list [flow::slack $first] [flow::slack $second]
} -result {13.507 13.507}

test slack-violated "a negative slack is the worst" -body {
    set path [write_file c.rpt "[path_report {*}$setup 1.250 MET][path_report {*}$recovery -0.250 VIOLATED]"]
    flow::slack $path
} -result -0.250

test slack-one "one path gives its slack" -body {
    flow::slack [write_file d.rpt [path_report {*}$setup 0.130 MET]]
} -result 0.130

test slack-missing "a missing report fails" -body {
    flow::slack [file join $scratch none.rpt]
} -returnCodes error -match glob -result "missing report:*none.rpt"

test slack-no-path "a report with no path fails" -body {
    flow::slack [write_file e.rpt "No paths found.\n"]
} -returnCodes error -match glob -result "no path in *"

test slack-empty "an empty report fails" -body {
    flow::slack [write_file f.rpt ""]
} -returnCodes error -match glob -result "no path in *"

test slack-garbled "a garbled slack fails" -body {
    flow::slack [write_file g.rpt [path_report {*}$setup 13.5x7 MET]]
} -returnCodes error -match glob -result "unread slack line in *"

test slack-sign "a negative slack marked MET fails" -body {
    flow::slack [write_file h.rpt [path_report {*}$setup -1.000 MET]]
} -returnCodes error -match glob -result "slack -1.000 marked MET in *"

test slack-cut "a report cut after a path's start fails" -body {
    set text [path_report {*}$setup 13.507 MET]
    append text [string range [path_report {*}$recovery 13.686 MET] 0 200]
    flow::slack [write_file i.rpt $text]
} -returnCodes error -match glob -result "2 paths but 1 slack lines in *"

# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

test worst-orders "the least value, either order" -body {
    list [flow::worst {13.507 14.270}] [flow::worst {14.270 13.507}] \
        [flow::worst {0.381 -0.130}] [flow::worst {-0.130 0.381}]
} -result {13.507 13.507 -0.130 -0.130}

test worst-empty "no value fails" -body {
    flow::worst {}
} -returnCodes error -result "no value to take the worst of"

# ------------------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------------------

set drc_entry "violation type: Metal Spacing\n\tsrcs: net:_033_\n\tbbox = (93.9950, 82.0000) - (94.1850, 82.1750) on Layer Metal2\n"

test route-clean "the last count of the log with an empty report" -body {
    set log [write_file route_a.log "    Completing 50% with 2 violations.\n\[INFO DRT-0199\]   Number of violations = 2.\n\[INFO DRT-0199\]   Number of violations = 0.\n"]
    flow::route_violations $log [write_file drc_a.rpt ""]
} -result 0

test route-known "three violations in log and report" -body {
    set log [write_file route_b.log "\[INFO DRT-0199\]   Number of violations = 11.\n\[INFO DRT-0199\]   Number of violations = 3.\n"]
    flow::route_violations $log [write_file drc_b.rpt [string repeat $drc_entry 3]]
} -result 3

test route-disagree "a report that disagrees with the log fails" -body {
    set log [write_file route_c.log "\[INFO DRT-0199\]   Number of violations = 0.\n"]
    flow::route_violations $log [write_file drc_c.rpt $drc_entry]
} -returnCodes error -match glob -result "*counts 0 violations, *lists 1"

test route-no-count "a log without a count fails" -body {
    flow::route_violations [write_file route_d.log "\[INFO DRT-0180\] Post processing.\n"] [write_file drc_d.rpt ""]
} -returnCodes error -match glob -result "no violation count in *"

test route-garbled "an unread report line fails" -body {
    set log [write_file route_e.log "\[INFO DRT-0199\]   Number of violations = 1.\n"]
    flow::route_violations $log [write_file drc_e.rpt "${drc_entry}something else\n"]
} -returnCodes error -match glob -result "unread line in *"

test route-missing "a missing report fails" -body {
    set log [write_file route_f.log "\[INFO DRT-0199\]   Number of violations = 0.\n"]
    flow::route_violations $log [file join $scratch none_drc.rpt]
} -returnCodes error -match glob -result "missing report:*"

test antenna-last "the last check counts, either order" -body {
    set first  [write_file ant_a.log "\[INFO ANT-0001\] Found 2 pin violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"]
    set second [write_file ant_b.log "\[INFO ANT-0001\] Found 0 pin violations.\n\[INFO ANT-0001\] Found 2 pin violations.\n"]
    list [flow::antenna_violations $first] [flow::antenna_violations $second]
} -result {0 2}

test antenna-none "a log without an antenna check fails" -body {
    flow::antenna_violations [write_file ant_c.log "\[INFO DRT-0199\]   Number of violations = 0.\n"]
} -returnCodes error -match glob -result "no antenna check in *"

# ------------------------------------------------------------------------------
# Constraints and flow variables
# ------------------------------------------------------------------------------

test constrained-clean "an empty check_setup report passes" -body {
    flow::constrained [write_file setup_a.rpt "\n"]
} -result 1

test constrained-warning "any check_setup line fails" -body {
    flow::constrained [write_file setup_b.rpt "Warning: There are 4 unconstrained endpoints.\n"]
} -returnCodes error -match glob -result "check_setup in *: Warning: There are 4 unconstrained endpoints."

test constrained-missing "a missing check_setup report fails" -body {
    flow::constrained [file join $scratch none_setup.rpt]
} -returnCodes error -match glob -result "missing report:*"

test variables-known "print targets give their values" -body {
    set values [flow::variables "RCX_RULES: /p/rules\nLOG_DIR: ./logs/x\n" {RCX_RULES LOG_DIR}]
    list [dict get $values RCX_RULES] [dict get $values LOG_DIR]
} -result {/p/rules ./logs/x}

test variables-missing "a variable that the flow does not print fails" -body {
    flow::variables "RCX_RULES: /p/rules\n" {RCX_RULES SLOW_LIB_FILES}
} -returnCodes error -result "the flow gives no SLOW_LIB_FILES"

test variables-empty "an empty variable fails" -body {
    flow::variables "RCX_RULES: /p/rules\nFAST_LIB_FILES: \n" {FAST_LIB_FILES}
} -returnCodes error -result "the flow gives no FAST_LIB_FILES"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test command-no-flow "a flow folder without a Makefile fails" -body {
    set status [catch {exec env FLOW_HOME=[file join $scratch noflow] \
                            [info nameofexecutable] [file join $root flow run.tcl]} message]
    list $status [string match "*no OpenROAD flow at*noflow*" $message]
} -result {1 1}

test command-no-tool "a missing tool fails" -body {
    set status [catch {exec env PATH=[file join $scratch no_tools] \
                            [info nameofexecutable] [file join $root flow run.tcl]} message]
    list $status [string match "*missing tool: make*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
