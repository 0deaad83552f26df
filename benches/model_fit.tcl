# ------------------------------------------------------------------------------
# model_fit.tcl    parameter fits of the klareg VOUT model
# ------------------------------------------------------------------------------
namespace eval model {
    # the three temperatures of every term, and the supply at which the
    # VIN terms are zero
    variable temps      {-40 27 85}
    variable names      {COLD ROOM HOT}
    variable vin_centre 2.5
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

proc model::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Gaussian elimination with partial pivoting
proc model::solve {matrix rhs} {
    set size [llength $rhs]
    if {[llength $matrix] != $size} {
        error "solve: [llength $matrix] rows for $size unknowns"
    }
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "solve: the system is singular"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset rhs $row [expr {[lindex $rhs $row] - $factor * [lindex $rhs $col]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Coefficients that fit values to rows of basis functions, by the normal
# equations. Columns are scaled to unit size first, because sqrt(ILOAD)
# and VIN differ by three decades.
proc model::least_squares {rows values} {
    if {[llength $rows] != [llength $values]} {
        error "least squares: [llength $rows] rows for [llength $values] values"
    }
    set width [llength [lindex $rows 0]]
    if {$width == 0 || [llength $rows] < $width} {
        error "least squares: [llength $rows] points for $width coefficients"
    }
    set scales [lrepeat $width 0.0]
    foreach row $rows value $values {
        if {[llength $row] != $width} {
            error "least squares: a row of [llength $row] terms, not $width"
        }
        number $value "least squares"
        for {set k 0} {$k < $width} {incr k} {
            set term [number [lindex $row $k] "least squares"]
            lset scales $k [expr {max([lindex $scales $k], abs($term))}]
        }
    }
    set normal [lrepeat $width [lrepeat $width 0.0]]
    set rhs [lrepeat $width 0.0]
    foreach row $rows value $values {
        for {set i 0} {$i < $width} {incr i} {
            set a [expr {[lindex $row $i] / [lindex $scales $i]}]
            lset rhs $i [expr {[lindex $rhs $i] + $a * $value}]
            for {set j 0} {$j < $width} {incr j} {
                set b [expr {[lindex $row $j] / [lindex $scales $j]}]
                lset normal $i $j [expr {[lindex $normal $i $j] + $a * $b}]
            }
        }
    }
    set result {}
    foreach coefficient [solve $normal $rhs] scale $scales {
        lappend result [expr {$coefficient / $scale}]
    }
    return $result
}

# Value at t of the quadratic through the three temperatures
proc model::through_three {values t} {
    variable temps
    lassign $temps t0 t1 t2
    lassign $values v0 v1 v2
    return [expr {$v0 * ($t - $t1) * ($t - $t2) / (($t0 - $t1) * ($t0 - $t2))
                + $v1 * ($t - $t0) * ($t - $t2) / (($t1 - $t0) * ($t1 - $t2))
                + $v2 * ($t - $t0) * ($t - $t1) / (($t2 - $t0) * ($t2 - $t1))}]
}

# Records of one temperature, which must be there. Every field must be a
# number.
proc model::at_temp {records t what} {
    set found {}
    foreach record $records {
        dict for {name value} $record {
            number $value "$what, $name"
        }
        if {[dict get $record temp] == $t} {
            lappend found $record
        }
    }
    if {[llength $found] == 0} {
        error "$what: no point at $t C"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Bandgap
# ------------------------------------------------------------------------------
# Records hold temp, vin and vref. VREF at each temperature is a line in VIN.
# Its value at the centre supply is kept for each temperature, its slope as
# the mean of the three.

proc model::fit_bandgap {records} {
    variable temps
    variable names
    variable vin_centre
    set params [dict create]
    set slopes 0.0
    foreach t $temps name $names {
        set rows {}
        set values {}
        foreach record [at_temp $records $t "bandgap fit"] {
            lappend rows [list 1.0 [expr {[dict get $record vin] - $vin_centre}]]
            lappend values [dict get $record vref]
        }
        lassign [least_squares $rows $values] level slope
        dict set params VREF_$name $level
        set slopes [expr {$slopes + $slope}]
    }
    dict set params VREF_LINE [expr {$slopes / [llength $temps]}]
    return $params
}

# ------------------------------------------------------------------------------
# Regulator path
# ------------------------------------------------------------------------------
# Records hold temp, vin, iload, vref, fb and vout of the regulator path run
# with its own loop. The divider is VOUT/FB, and the error at the amplifier
# input, VOUT/divider - VREF, is fitted at each temperature as
# offset - load sqrt(ILOAD) + line (VIN - 2.5 V). The load term follows the
# square-law gate drive of the driver.

proc model::fit_path {records} {
    variable temps
    variable names
    variable vin_centre
    if {[llength $records] == 0} {
        error "path fit: no points"
    }
    set sum 0.0
    foreach record $records {
        foreach name {vout fb} {
            number [dict get $record $name] "path fit, $name"
        }
        set sum [expr {$sum + [dict get $record vout] / [dict get $record fb]}]
    }
    set divider [expr {$sum / [llength $records]}]
    set params [dict create DIVIDER $divider]

    foreach t $temps name $names {
        set rows {}
        set values {}
        foreach record [at_temp $records $t "path fit"] {
            dict with record {
                if {$iload < 0} {
                    error "path fit: negative load $iload"
                }
                lappend rows [list 1.0 [expr {-sqrt($iload)}] [expr {$vin - $vin_centre}]]
                lappend values [expr {$vout / $divider - $vref}]
            }
        }
        lassign [least_squares $rows $values] offset load line
        dict set params OFFSET_$name $offset
        dict set params LOAD_$name $load
        dict set params LINE_$name $line
    }
    return $params
}

# ------------------------------------------------------------------------------
# Pass device in dropout
# ------------------------------------------------------------------------------
# Records hold temp, vin, vout and iload with the loop saturated. The on
# resistance is a line in temperature, given at 27 C with its coefficient.

proc model::fit_ron {records} {
    set rows {}
    set values {}
    foreach record $records {
        dict for {name value} $record {
            number $value "on-resistance fit, $name"
        }
        dict with record {
            if {$iload <= 0} {
                error "on-resistance fit: load $iload is not positive"
            }
            lappend rows [list 1.0 [expr {$temp - 27.0}]]
            lappend values [expr {($vin - $vout) / $iload}]
        }
    }
    lassign [least_squares $rows $values] room slope
    if {$room <= 0} {
        error "on-resistance fit: $room Ohm at 27 C"
    }
    return [dict create RON_ROOM $room RON_TC [expr {$slope / $room}]]
}

# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
# A tag line "point KEY..." opens a point, and the "name = value" lines
# that ngspice's print gives after it fill it. The key is a list of numbers,
# written with %g so that every simulator's form of a point reads alike.
# Only the listed names are kept, and every point must hold the required
# ones (by default all of them). Any other line is ignored.

proc model::read_points {text tag names {required *}} {
    if {$required eq "*"} {
        set required $names
    }
    set points [dict create]
    set key ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp "^$tag\\s+(.+)$" $line -> rest]} {
            set key {}
            foreach field $rest {
                lappend key [format %g [number $field "$tag $rest"]]
            }
            if {[dict exists $points $key]} {
                error "$tag [join $key]: listed twice"
            }
            dict set points $key [dict create]
            continue
        }
        if {$key eq "" || ![regexp {^([A-Za-z_][\w()@.\[\]]*)\s*=\s*(\S+)$} $line -> name value]} {
            continue
        }
        if {$name in $names} {
            dict set points $key $name [number $value "$tag [join $key] $name"]
        }
    }
    dict for {key values} $points {
        foreach name $required {
            if {![dict exists $values $name]} {
                error "$tag [join $key]: no value of $name"
            }
        }
    }
    return $points
}

# Largest |model - reference| over the keys of the reference, with the key
# where it occurs. Every key must be in both.
proc model::worst_error {model reference} {
    if {[dict size $reference] == 0} {
        error "comparison: no reference points"
    }
    dict for {key value} $model {
        if {![dict exists $reference $key]} {
            error "comparison: [join $key] is not a reference point"
        }
    }
    set worst -1.0
    set where ""
    dict for {key value} $reference {
        if {![dict exists $model $key]} {
            error "comparison: no model value at [join $key]"
        }
        set error [expr {abs([number [dict get $model $key] "model [join $key]"]
                           - [number $value "reference [join $key]"])}]
        if {$error > $worst} {
            set worst $error
            set where $key
        }
    }
    return [list $worst $where]
}
