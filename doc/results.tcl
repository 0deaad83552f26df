# ------------------------------------------------------------------------------
# results.tcl    results table by corner from a sign-off run
# ------------------------------------------------------------------------------
# Usage: tclsh doc/results.tcl VALUES.csv CONFIG.toml...

namespace eval results {
    variable corners {typical slow_cold fast_hot}
}

# Name, min, max and stretch of every [[spec]] row of the files
proc results::limits {paths} {
    set rows [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "no configuration $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach block [lrange [split [regsub -all {\n\[\[spec\]\]} "\n$text" "\x01"] "\x01"] 1 end] {
            set block [lindex [split [regsub -all {\n\[} $block "\x02"] "\x02"] 0]
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
                error "$path has a \[\[spec\]\] row without a name"
            }
            set entry [dict create min {} max {} stretch 0]
            foreach key {min max} {
                if {[regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} {
                    dict set entry $key $value
                }
            }
            if {[regexp -line {^stretch\s*=\s*true} $block]} {
                dict set entry stretch 1
            }
            dict set rows $name $entry
        }
    }
    return $rows
}

# Margin of a value to its limits, negative where it misses
proc results::margin {value low high} {
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Worst value of each row at each corner, and the least margin of the row
proc results::table {path limits} {
    variable corners
    set worst [dict create]
    foreach {row corner value unit} [read_values $path $limits] {
        set low [dict get $limits $row min]
        set high [dict get $limits $row max]
        set slack [margin $value $low $high]
        set key [list $row $corner]
        if {![dict exists $worst $key] || $slack < [lindex [dict get $worst $key] 1]} {
            dict set worst $key [list $value $slack $unit]
        }
    }

    set lines [list "| Row | Limit | [join $corners { | }] | Margin |" \
                   "|---|---|[string repeat ---| [llength $corners]]---|"]
    dict for {row entry} $limits {
        set low [dict get $entry min]
        set high [dict get $entry max]
        set limit [expr {$low ne "" && $high ne "" ? "$low to $high" : ($low ne "" ? "at least $low" : "at most $high")}]
        set cells {}
        set least {}
        set unit {}
        foreach corner $corners {
            if {[dict exists $worst [list $row $corner]]} {
                lassign [dict get $worst [list $row $corner]] value slack unit
                lappend cells [format %.4g $value]
                if {$least eq "" || $slack < $least} {
                    set least $slack
                }
            } else {
                lappend cells "-"
            }
        }
        if {$least eq ""} {
            continue
        }
        set note [expr {[dict get $entry stretch] ? " (stretch)" : ""}]
        lappend lines "| $row$note | $limit $unit | [join $cells { | }] | [format %.3g $least] |"
    }
    return [join $lines "\n"]
}

# Every figure of each row at each corner, as an RST list-table of the
# lowest, the median and the highest
proc results::characteristics {path limits} {
    variable corners
    set values [dict create]
    set units [dict create]
    foreach {row corner value unit} [read_values $path $limits] {
        dict lappend values [list $row $corner] $value
        dict set units $row $unit
    }

    set lines [list ".. list-table::" "   :header-rows: 1" "" \
                   "   * - Row" "     - Limit" "     - Corner" "     - Runs" \
                   "     - Min" "     - Typ" "     - Max" "     - Unit"]
    dict for {row entry} $limits {
        set low [dict get $entry min]
        set high [dict get $entry max]
        set limit [expr {$low ne "" && $high ne "" ? "$low to $high" : ($low ne "" ? "min $low" : "max $high")}]
        if {[dict get $entry stretch]} {
            append limit " (stretch)"
        }
        set first 1
        foreach corner $corners {
            if {![dict exists $values [list $row $corner]]} {
                continue
            }
            set sorted [lsort -real [dict get $values [list $row $corner]]]
            set count [llength $sorted]
            set middle [expr {$count % 2 ? [lindex $sorted [expr {$count / 2}]]
                              : 0.5 * ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]])}]
            lappend lines [string trimright "   * - [expr {$first ? $row : {}}]"] [string trimright "     - [expr {$first ? $limit : {}}]"] \
                "     - $corner" "     - $count" "     - [format %.4g [lindex $sorted 0]]" \
                "     - [format %.4g $middle]" "     - [format %.4g [lindex $sorted end]]" \
                "     - [dict get $units $row]"
            set first 0
        }
    }
    return [join $lines "\n"]
}

# Row, corner, value and unit of every numeric figure
proc results::read_values {path limits} {
    if {![file readable $path]} {
        error "no values $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header of a values file"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: '$line' has [llength $fields] fields"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $limits $row]} {
            error "$path: row $row has no limits"
        }
        if {[string is double -strict $value]} {
            lappend result $row [lindex $where 0] $value $unit
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command table
    if {[lindex $argv 0] eq "--characteristics"} {
        set command characteristics
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh results.tcl ?--characteristics? VALUES.csv CONFIG.toml..."
        exit 2
    }
    if {[catch {puts [results::$command [lindex $argv 0] [results::limits [lrange $argv 1 end]]]} message]} {
        puts stderr "results.tcl: $message"
        exit 1
    }
}
