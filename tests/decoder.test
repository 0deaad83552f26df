# ------------------------------------------------------------------------------
# decoder.test    tests of benches/decoder.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches decoder.tcl]

set scratch [file join /tmp decoder_test_[pid]]
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A small bench in place of decoder_tb, run through decoder::simulate
proc small_bench {name body} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write_file [file join $folder small_tb.sv] \
        "`timescale 1ns/1ps\nmodule small_tb;\ninitial begin\n$body\nend\nendmodule\n"
    set decoder::sources [list small_tb.sv]
    set decoder::top     small_tb
    return $folder
}

proc restore {} {
    set decoder::sources {benches/decoder_tb.sv rtl/tm_decoder.sv model/klareg_model.sv}
    set decoder::top     decoder_tb
}

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

test counts-known "a complete log gives its counts" -body {
    decoder::counts "FAIL at 10 ns: x\nfailures = 3\nchecks = 250\ndecoder bench finished\n"
} -result {failures 3 checks 250}

test counts-order "the counts may come in either order" -body {
    decoder::counts "checks = 7\nfailures = 0\ndecoder bench finished"
} -result {checks 7 failures 0}

test counts-no-closing "a log without the closing line fails" -body {
    decoder::counts "failures = 0\nchecks = 250\n"
} -returnCodes error -result "the bench stopped before its closing line"

test counts-no-failures "a log without the failure count fails" -body {
    decoder::counts "checks = 250\ndecoder bench finished\n"
} -returnCodes error -result "no failures count in the log"

test counts-no-checks "a log without the check count fails" -body {
    decoder::counts "failures = 0\ndecoder bench finished\n"
} -returnCodes error -result "no checks count in the log"

test counts-garbled "a garbled count fails" -body {
    decoder::counts "failures = 0x\nchecks = 250\ndecoder bench finished\n"
} -returnCodes error -result "unreadable count: failures = 0x"

test counts-negative "a negative count fails" -body {
    decoder::counts "failures = -1\nchecks = 250\ndecoder bench finished\n"
} -returnCodes error -result "unreadable count: failures = -1"

test counts-twice "a count printed twice fails" -body {
    decoder::counts "failures = 0\nfailures = 2\nchecks = 250\ndecoder bench finished\n"
} -returnCodes error -result "failures printed twice"

test counts-unknown "an unknown count fails" -body {
    decoder::counts "failures = 0\nchecks = 250\nerrors = 1\ndecoder bench finished\n"
} -returnCodes error -result "unknown count: errors = 1"

test counts-no-check "a bench that made no check fails" -body {
    decoder::counts "failures = 0\nchecks = 0\ndecoder bench finished\n"
} -returnCodes error -result "the bench made no check"

test counts-empty "an empty log fails" -body {
    decoder::counts ""
} -returnCodes error -result "no failures count in the log"

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

test simulate-small "a small bench's counts come through" -body {
    set folder [small_bench complete {
        $display("failures = %0d", 2);
        $display("checks = %0d", 5);
        $display("decoder bench finished");
        $finish;
    }]
    decoder::counts [decoder::simulate $folder $folder]
} -cleanup restore -result {failures 2 checks 5}

test simulate-fatal "a bench that stops with an error fails" -body {
    set folder [small_bench fatal {
        $display("failures = 0");
        $fatal(1, "stopped");
    }]
    decoder::simulate $folder $folder
} -cleanup restore -returnCodes error -result "vvp failed"

test simulate-early "a bench that finishes before its counts fails" -body {
    set folder [small_bench early {
        $display("failures = 0");
        $finish;
    }]
    decoder::counts [decoder::simulate $folder $folder]
} -cleanup restore -returnCodes error -result "no checks count in the log"

test simulate-compile "a bench that does not compile fails" -body {
    set folder [small_bench broken {
        this is not verilog;
    }]
    decoder::simulate $folder $folder
} -cleanup restore -returnCodes error -match glob -result "compile failed:*"

test simulate-missing-source "a missing source fails" -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    set decoder::sources [list nothing_tb.sv]
    decoder::simulate $folder $folder
} -cleanup restore -returnCodes error -match glob -result "missing source:*nothing_tb.sv"

test simulate-no-iverilog "a missing iverilog fails" -setup {
    set saved $env(PATH)
    set env(PATH) [file join $scratch no_tools]
    catch {unset ::auto_execs}
} -body {
    decoder::simulate $root [file join $scratch no_tools_out]
} -cleanup {
    set env(PATH) $saved
    catch {unset ::auto_execs}
} -returnCodes error -result "missing tool: iverilog"

# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

test bench-passes "the decoder bench passes on the committed decoder" -body {
    set env(SIGNOFF_DIR) [file join $scratch bench]
    set output [exec tclsh [file join $root benches decoder.tcl]]
    unset env(SIGNOFF_DIR)
    list [regexp -line {^failures = 0$} $output] \
        [expr {[regexp -line {^checks = (\d+)$} $output -> checks] && $checks >= 200}]
} -result {1 1}

file delete -force $scratch
cleanupTests
