# ------------------------------------------------------------------------------
# devices.tcl    device voltages of a flattened deck
# ------------------------------------------------------------------------------
# Usage: tclsh benches/devices.tcl saves NETLIST INSTANCE [NETLIST...]
#        tclsh benches/devices.tcl peaks [FOLDER]

namespace eval devices {
    variable mos {sg13_hv_nmos sg13_hv_pmos}
    variable npn {npn13g2}
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Logical lines of a SPICE file, lower case, with continuations joined and
# comments and the control section dropped
proc devices::lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel

    set result {}
    set control 0
    foreach line [split $text "\n"] {
        set line [string trim [regsub {\s[;$].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$line eq ".control"} {
            set control 1
            continue
        }
        if {$line eq ".endc"} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "$path begins with a continuation line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Subcircuits and top-level lines of a file and the files it includes. The
# first line of a deck is its title.
proc devices::read_netlist {path {deck 0}} {
    set subckts [dict create]
    set top {}
    set body {}
    set name {}
    set lines [lines $path]
    if {$deck} {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .include - .inc {
                set file [string trim [lindex $words 1] {"'}]
                if {[file pathtype $file] ne "absolute"} {
                    set file [file join [file dirname $path] $file]
                }
                lassign [read_netlist $file] more more_top
                set subckts [dict merge $subckts $more]
                lappend top {*}$more_top
            }
            .subckt {
                if {$name ne ""} {
                    error "$path: subcircuit [lindex $words 1] opens inside $name"
                }
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                set body {}
            }
            .ends {
                if {$name eq ""} {
                    error "$path: .ends without .subckt"
                }
                dict set subckts $name [list $ports $body]
                set name {}
            }
            default {
                if {$name ne ""} {
                    lappend body $line
                } else {
                    lappend top $line
                }
            }
        }
    }
    if {$name ne ""} {
        error "$path: subcircuit $name has no .ends"
    }
    return [list $subckts $top]
}

# Every MOS and npn under the lines given, as {kind name terminals}. Nodes are
# named as ngspice names them, by the instance path and the local name.
proc devices::flatten {subckts lines {prefix ""} {map {}}} {
    variable mos
    variable npn
    set found {}
    foreach line $lines {
        if {[string index $line 0] ne "x"} {
            continue
        }
        set words {}
        foreach word [regexp -all -inline {\S+} $line] {
            if {[string first = $word] < 0} {
                lappend words $word
            }
        }
        set instance $prefix[lindex $words 0]
        set cell [lindex $words end]
        set nodes {}
        foreach node [lrange $words 1 end-1] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend nodes 0
            } else {
                lappend nodes $prefix$node
            }
        }

        if {[dict exists $subckts $cell]} {
            lassign [dict get $subckts $cell] ports body
            if {[llength $ports] != [llength $nodes]} {
                error "$instance has [llength $nodes] nodes, $cell has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            lappend found {*}[flatten $subckts $body $instance. $inner]
        } elseif {$cell in $mos} {
            if {[llength $nodes] != 4} {
                error "$instance has [llength $nodes] terminals, not 4"
            }
            lappend found [list mos $instance $nodes]
        } elseif {$cell in $npn} {
            if {[llength $nodes] < 3} {
                error "$instance has [llength $nodes] terminals, not 4"
            }
            lappend found [list npn $instance $nodes]
        }
    }
    return $found
}

# Every terminal node of the devices, ground left out
proc devices::nodes {found} {
    set nodes [dict create]
    foreach device $found {
        foreach node [lindex $device 2] {
            if {$node ne "0"} {
                dict set nodes $node 1
            }
        }
    }
    return [lsort [dict keys $nodes]]
}

# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

# An ngspice binary raw file of real vectors, as the names in order, the
# number of points and the flat list of values, point by point
proc devices::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        error "$path is not a binary raw file"
    }
    set header [split [string range $data 0 [expr {$marker - 1}]] "\n"]
    set count -1
    set points -1
    set names {}
    set listing 0
    foreach line $header {
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "$path holds $flags data, not real"
        }
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match Variables:* $line]} {
            set listing 1
            continue
        }
        if {$listing && [regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            regexp {^v\((.*)\)$} $name -> name
            lappend names [string tolower $name]
        }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        error "$path has an unreadable header"
    }
    set body [string range $data [expr {$marker + 8}] end]
    if {[string length $body] < 8 * $count * $points} {
        error "$path holds [string length $body] bytes of data, not [expr {8 * $count * $points}]"
    }
    binary scan $body q[expr {$count * $points}] values
    return [list $names $points $values]
}

# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------

# Largest gate-oxide voltage of every MOS (|VGS| and |VGD|), largest gate to
# bulk voltage, and the largest VCE and reverse VBE of every npn, each with
# the device that sets it
proc devices::peaks {found names points values} {
    set index [dict create 0 -1]
    set position 0
    foreach name $names {
        dict set index $name $position
        incr position
    }
    set count [llength $names]

    set checks {}
    foreach device $found {
        lassign $device kind name terminals
        set columns {}
        foreach node $terminals {
            if {![dict exists $index $node]} {
                error "the data hold no voltage of $node, a terminal of $name"
            }
            lappend columns [dict get $index $node]
        }
        if {$kind eq "mos"} {
            lassign $columns drain gate source bulk
            lappend checks [list gate_voltage $name $gate $source 1] [list gate_voltage $name $gate $drain 1] \
                [list gate_bulk $name $gate $bulk 1]
        } else {
            lassign $columns collector base emitter
            lappend checks [list vce $name $collector $emitter 0] [list reverse_vbe $name $emitter $base 0]
        }
    }
    if {![llength $checks]} {
        error "the netlist holds no MOS or npn"
    }

    set worst [dict create]
    foreach figure {gate_voltage gate_bulk vce reverse_vbe} {
        dict set worst $figure [list -1e99 {}]
    }

    # devices in parallel share their node pairs
    set pairs [dict create]
    foreach check $checks {
        lassign $check figure name a b
        if {![dict exists $pairs "$figure $a $b"]} {
            dict set pairs "$figure $a $b" $check
        }
    }
    foreach check [dict values $pairs] {
        lassign $check figure name a b absolute

        # a forward-biased junction counts as no reverse voltage
        set largest [expr {$figure eq "reverse_vbe" ? 0.0 : -1e99}]
        for {set point 0} {$point < $points} {incr point} {
            set base [expr {$point * $count}]
            set va [expr {$a < 0 ? 0.0 : [lindex $values [expr {$base + $a}]]}]
            set vb [expr {$b < 0 ? 0.0 : [lindex $values [expr {$base + $b}]]}]
            set difference [expr {$absolute ? abs($va - $vb) : $va - $vb}]
            if {$difference > $largest} {
                set largest $difference
            }
        }
        if {$largest > [lindex [dict get $worst $figure] 0]} {
            dict set worst $figure [list $largest $name]
        }
    }
    return $worst
}

# largest gate voltage of the devices whose names match a pattern
proc devices::group_peak {found names points values pattern} {
    set group {}
    foreach device $found {
        if {[string match $pattern [lindex $device 1]]} {
            lappend group $device
        }
    }
    if {![llength $group]} {
        error "no device matches $pattern"
    }
    return [lindex [dict get [peaks $group $names $points $values] gate_voltage] 0]
}

proc devices::report {folder {groups {}}} {
    set deck [file join $folder run.sp]
    lassign [read_netlist $deck 1] subckts top
    set found [flatten $subckts $top]
    lassign [read_raw [file join $folder devices.raw]] names points values
    set worst [peaks $found $names $points $values]
    dict for {figure entry} $worst {
        lassign $entry value name
        if {$name ne ""} {
            puts [format "%s = %.6g" $figure $value]
            puts stderr "$figure set by $name"
        }
    }
    foreach group $groups {
        lassign [split $group =] figure pattern
        puts [format "%s = %.6g" $figure [group_peak $found $names $points $values $pattern]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            saves {
                if {[llength $argv] < 3} {
                    error "usage: tclsh devices.tcl saves NETLIST INSTANCE \[NETLIST...\]"
                }

                # later netlists replace subcircuits of the first, as a drawn
                # block's extraction does
                lassign [devices::read_netlist [lindex $argv 1]] subckts
                foreach path [lrange $argv 3 end] {
                    set subckts [dict merge $subckts [lindex [devices::read_netlist $path] 0]]
                }
                set found [devices::flatten $subckts [list [string tolower [lindex $argv 2]]]]
                if {![llength $found]} {
                    error "[lindex $argv 2] holds no MOS or npn"
                }
                puts "* Generated by benches/devices.tcl from [lindex $argv 1]. Do not edit."
                foreach node [devices::nodes $found] {
                    puts ".save v($node)"
                }
            }
            peaks {
                # FIGURE=PATTERN arguments add the gate voltage of a group
                set folder ""
                set groups {}
                foreach argument [lrange $argv 1 end] {
                    if {[string match *=?* $argument]} {
                        lappend groups $argument
                    } else {
                        set folder $argument
                    }
                }
                if {$folder eq ""} {
                    if {![info exists env(SIGNOFF_DIR)]} {
                        error "no folder given and SIGNOFF_DIR is not set"
                    }
                    set folder $env(SIGNOFF_DIR)
                }
                devices::report $folder $groups
            }
            default {
                error "usage: tclsh devices.tcl saves NETLIST INSTANCE | peaks \[FOLDER\] \[FIGURE=PATTERN ...\]"
            }
        }
    } message]} {
        puts stderr "devices.tcl: $message"
        exit 1
    }
}
