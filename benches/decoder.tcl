# ------------------------------------------------------------------------------
# decoder.tcl    runs the decoder bench in Icarus
# ------------------------------------------------------------------------------
namespace eval decoder {
    variable sources {benches/decoder_tb.sv rtl/tm_decoder.sv model/klareg_model.sv}
    variable top     decoder_tb
    variable closing "decoder bench finished"
}

# Counts of a bench log. The log must hold each count once and the closing
# line, so a bench that stopped early never reads as a pass.
proc decoder::counts {log} {
    variable closing
    set counts   {}
    set finished 0
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> name value]} {
            if {$name ni {failures checks}} {
                error "unknown count: $line"
            }
            if {![string is digit -strict $value]} {
                error "unreadable count: $line"
            }
            if {[dict exists $counts $name]} {
                error "$name printed twice"
            }
            dict set counts $name [scan $value %d]
        } elseif {$line eq $closing} {
            set finished 1
        }
    }
    foreach name {failures checks} {
        if {![dict exists $counts $name]} {
            error "no $name count in the log"
        }
    }
    if {!$finished} {
        error "the bench stopped before its closing line"
    }
    if {[dict get $counts checks] == 0} {
        error "the bench made no check"
    }
    return $counts
}

# Compile and run in folder; returns the log
proc decoder::simulate {root folder} {
    variable sources
    variable top
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    set files {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "missing source: $path"
        }
        lappend files $path
    }

    file mkdir $folder
    set image [file join $folder $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$files 2>@1} message]} {
        error "compile failed: $message"
    }
    if {![file exists $image]} {
        error "compile wrote no $image"
    }

    set status [catch {exec vvp -n $image 2>@1} log]
    set channel [open [file join $folder decoder.log] w]
    puts $channel $log
    close $channel
    if {$status} {
        puts $log
        error "vvp failed"
    }
    return $log
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build decoder]
    }
    if {[catch {
        set log    [decoder::simulate $root $folder]
        set counts [decoder::counts $log]
    } message]} {
        puts stderr "decoder.tcl: $message"
        exit 1
    }

    # The log less its counts, which follow once read
    foreach line [split [string trimright $log] \n] {
        if {![regexp {^\w+\s*=} $line] && $line ne $decoder::closing} {
            puts $line
        }
    }
    dict for {name value} $counts {
        puts "$name = $value"
    }
}
