# ------------------------------------------------------------------------------
# plots.tcl    datasheet curves from the benches' data
# ------------------------------------------------------------------------------
# Usage: tclsh doc/plots.tcl SPEC_FOLDER OUT_FOLDER WORK_FOLDER
# SPEC_FOLDER is the spec folder of a sign-off run (build/signoff/klareg/spec),
# WORK_FOLDER takes the plotted columns.

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval plots {
    variable corners {typical slow_cold fast_hot}
    variable labels  {typical "tt, 27 C" slow_cold "ss, -40 C" fast_hot "ff, 85 C"}
    variable models  {typical "tt" slow_cold "ss, wcs" fast_hot "ff, bcs"}
    variable style {
        set terminal pngcairo size 640,400 font "sans,10"
        set grid
        set key top right
        set style line 1 lc rgb "#1f5fa8" lw 1.5
        set style line 2 lc rgb "#1f8a3a" lw 1.5
        set style line 3 lc rgb "#c0392b" lw 1.5
    }
}

# Loop gain in dB and unwrapped phase in degrees, one row a frequency
proc plots::loop_rows {table} {
    lassign [measure::gain_phase [measure::column $table loopgain] \
                 [measure::column $table loopgain:im]] gains phases
    set rows {}
    foreach f [measure::scale $table] gain $gains phase $phases {
        lappend rows [list $f $gain $phase]
    }
    return $rows
}

# Supply rejection in dB, the negative level of the VIN to VOUT gain
proc plots::rejection_rows {table} {
    set rows {}
    foreach f [measure::scale $table] re [measure::column $table gain] im [measure::column $table gain:im] {
        lappend rows [list $f [expr {-[measure::decibels $re $im]}]]
    }
    return $rows
}

# Columns of a transient, time in us
proc plots::transient_rows {table names} {
    set columns {}
    foreach name $names {
        lappend columns [measure::column $table $name]
    }
    set rows {}
    set count [llength [measure::scale $table]]
    for {set i 0} {$i < $count} {incr i} {
        set row [list [expr {[lindex [measure::scale $table] $i] * 1e6}]]
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        lappend rows $row
    }
    return $rows
}

proc plots::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc plots::run_folder {spec bench name} {
    set folder [file join $spec $bench $name]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

proc plots::gnuplot {script} {
    variable style
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $style
    puts $channel $script
    close $channel
}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

proc plots::loop {spec out work} {
    foreach load {0.1m 10m} {
        set table [measure::table [file join [run_folder $spec loop typical_iload_$load] loop.data]]
        write_rows $work/loop_$load.dat [loop_rows $table]
    }
    gnuplot "
        set output '$out/loop.png'
        set multiplot layout 2,1
        set logscale x
        set format x '10^{%T}'
        set xrange \[1:1e9\]
        set ylabel 'loop gain (dB)'
        unset xlabel
        plot '$work/loop_0.1m.dat' using 1:2 with lines ls 1 title '0.1 mA', \
             '$work/loop_10m.dat' using 1:2 with lines ls 3 title '10 mA'
        set xlabel 'frequency (Hz)'
        set ylabel 'phase (deg)'
        set yrange \[-360:0\]
        plot '$work/loop_0.1m.dat' using 1:3 with lines ls 1 notitle, \
             '$work/loop_10m.dat' using 1:3 with lines ls 3 notitle
        unset multiplot
    "
}

proc plots::psr {spec out work} {
    foreach vin {1.8 3.6} {
        set table [measure::table [file join [run_folder $spec psr typical_iload_10m_vdd_$vin] psr.data]]
        write_rows $work/psr_$vin.dat [rejection_rows $table]
    }
    gnuplot "
        set output '$out/psr.png'
        set logscale x
        set format x '10^{%T}'
        set xlabel 'frequency (Hz)'
        set ylabel 'supply rejection (dB)'
        set key bottom right
        plot '$work/psr_1.8.dat' using 1:2 with lines ls 1 title 'VIN 1.8 V', \
             '$work/psr_3.6.dat' using 1:2 with lines ls 3 title 'VIN 3.6 V'
    "
}

# One transient of each corner at VIN 1.6 V, written for gnuplot, and its
# plot clauses with the given column as y
proc plots::corner_curves {spec out work bench suffix columns y} {
    variable corners
    variable labels
    set lines {}
    set index 0
    foreach corner $corners {
        incr index
        set table [measure::table [file join [run_folder $spec $bench ${corner}_$suffix] $bench.data]]
        write_rows $work/${bench}_$corner.dat [transient_rows $table $columns]
        lappend lines "'$work/${bench}_$corner.dat' using 1:$y with lines ls $index title '[dict get $labels $corner]'"
    }
    return [join $lines {, }]
}

proc plots::startup {spec out work} {
    set curves [corner_curves $spec $out $work startup iload_1m_vdd_1.6 {vin vout} 3]
    gnuplot "
        set output '$out/startup.png'
        set xlabel 'time (us)'
        set ylabel 'VOUT (V)'
        set key bottom right
        plot '$work/startup_typical.dat' using 1:2 with lines lc rgb '#999999' dt 2 title 'VIN', $curves
    "
}

proc plots::step {spec out work} {
    set curves [corner_curves $spec $out $work step vdd_1.6 {vout iload} 2]
    gnuplot "
        set output '$out/step.png'
        set key outside bottom center horizontal
        set xlabel 'time (us)'
        set ylabel 'VOUT (V)'
        set y2label 'load (mA)'
        set y2tics
        set ytics nomirror
        plot $curves, \
             '$work/step_typical.dat' using 1:(\$3 * 1e3) axes x1y2 with lines lc rgb '#999999' dt 2 title 'load'
    "
}

# VOUT on transistors and in the model over temperature and load, one corner,
# VIN 1.6 V
proc plots::vout {spec out work} {
    variable corners
    variable models
    set lines {}
    set index 0
    foreach corner $corners {
        incr index
        set path [file join [run_folder $spec model $corner] model.data]
        set table [measure::table $path 27]
        set rows {}
        foreach temp [measure::scale $table] vin [measure::column $table vin] \
                iload [measure::column $table iload] \
                transistors [measure::column $table vout_transistors] \
                model [measure::column $table vout_model] {
            if {abs($vin - 1.6) < 1e-6} {
                lappend rows [list $temp [expr {$iload * 1e3}] $transistors $model]
            }
        }
        if {[llength $rows] != 9} {
            error "$path holds [llength $rows] points at VIN 1.6 V, not 9"
        }
        foreach load {0.1 10} {
            set selected {}
            foreach row $rows {
                if {abs([lindex $row 1] - $load) < 1e-6} {
                    lappend selected $row
                }
            }
            write_rows $work/vout_${corner}_$load.dat [lsort -real -index 0 $selected]
        }
        foreach load {0.1 10} point {7 5} {
            set data "'$work/vout_${corner}_$load.dat'"
            lappend lines "$data using 1:4 with lines ls $index notitle"
            lappend lines "$data using 1:3 with points ls $index pt $point title '[dict get $models $corner], $load mA'"
        }
    }
    gnuplot "
        set output '$out/vout.png'
        set xlabel 'temperature (C)'
        set ylabel 'VOUT (V)'
        set xrange \[-50:95\]
        set key outside right
        plot [join $lines {, }]
    "
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh plots.tcl SPEC_FOLDER OUT_FOLDER WORK_FOLDER"
        exit 2
    }
    lassign $argv spec out work
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "plots.tcl: gnuplot is missing"
        exit 1
    }
    file mkdir $out $work
    foreach curve {vout loop psr startup step} {
        if {[catch {plots::$curve $spec $out $work} message]} {
            puts stderr "plots.tcl: $curve: $message"
            exit 1
        }
        if {![file exists $out/$curve.png] || [file size $out/$curve.png] == 0} {
            puts stderr "plots.tcl: $curve.png was not written"
            exit 1
        }
        puts "$out/$curve.png"
    }
}
