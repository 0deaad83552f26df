# ------------------------------------------------------------------------------
# bg_core.tcl    Magic layout of the bandgap core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Keep these equal to netlist/bg_core.spice and netlist/bg_array.tcl. Rows and
# columns count the array without its dummy ring, and q1_columns holds the Q1
# columns of the even and of the odd entries of q1_rows. A resistor group reads:
# name, units, first net, last net, taps {after_unit net ...} and the length of
# one extra trim segment at the end of the string (0 for none). A mirror leg
# reads: drain net, units and source net.

set array_rows     24
set array_columns  30
set q1_rows        {1 3 5 8 10 13 15 18 20 22}
set q1_columns     {{1 5 9 13 17 21 25 29} {0 4 8 12 16 20 24 28}}

set resistor_w       1
set resistor_l       32
set resistor_dummies 2
set resistor_groups {
    r1   5  NB    NQ2    {}      0
    r2a  44 NA    E      {}      0
    r2b  44 NB    E      {}      0
    r3   25 VREF  VSS    {}      11.2
    re   5  E     VSS    {1 NT}  0
    rs   4  VIN   amp_s  {}      0
}

set mirror_w       8
set mirror_l       20
set mirror_dummies 1
set mirror_legs {
    NA    4  VIN
    NB    4  VIN
    VREF  4  VIN
    IAMP  3  amp_s
    IEA   2  VIN
    IBT   2  VIN
    IPARK 1  VIN
}

# ------------------------------------------------------------------------------
# Pitches and tracks
# ------------------------------------------------------------------------------
set npn_pitch_x    6.7
set npn_pitch_y    7.11
set resistor_space 0.7
set mirror_gap     1.2
set dummy_gap      1.6
set track_pitch    0.8
set track_width    0.3
set trunk_pitch    1.6
set trunk_width    0.5
set block_gap      4.0
set resistor_pitch [expr {$resistor_w + $resistor_space}]

set ports  {VIN VSS PG NA NB VREF IAMP IEA IBT IPARK NT}
set trunks {VSS E NQ2 NA NB VREF NT VIN amp_s PG IAMP IEA IBT IPARK}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Metal pads of 0.4 um meet the minimum area of Metal2 to Metal5 on a stack.
proc stack {low high x y} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Spread each group's units evenly along a row: {group unit} in row order.
proc interleave {counts} {
    set keys {}
    set index 0
    foreach {group count} $counts {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend keys [list [expr {($unit + 0.5) / $count}] $index $group $unit]
        }
        incr index
    }
    set order {}
    foreach key [lsort -real -index 0 [lsort -integer -index 1 $keys]] {
        lappend order [lrange $key 2 3]
    }
    return $order
}

# Greedy track choice for {node low high} spans: {node track ...} and the count.
proc assign_tracks {spans} {
    set ends {}
    set chosen {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span node low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 1.0 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        lappend chosen $node $track
    }
    return [list $chosen [llength $ends]]
}

# ------------------------------------------------------------------------------
# Row wiring
# ------------------------------------------------------------------------------
# Every unit end {x y side node} gets a Metal1 stub to its node's Metal2 track,
# above the row for side top and below it for side bottom. A trunk net runs
# on to the right, where its trunk picks it up.
proc spans {ends side} {
    global trunk_x
    set low  [dict create]
    set high [dict create]
    foreach end $ends {
        lassign $end x y where node
        if {$where ne $side} {
            continue
        }
        if {![dict exists $low $node] || $x < [dict get $low $node]} {
            dict set low $node $x
        }
        if {![dict exists $high $node] || $x > [dict get $high $node]} {
            dict set high $node $x
        }
    }
    set found {}
    dict for {node x} $low {
        set last [dict get $high $node]
        if {[dict exists $trunk_x $node]} {
            set last [dict get $trunk_x $node]
        }
        lappend found [list $node $x $last]
    }
    return $found
}

proc draw_tracks {ends side base} {
    global track_pitch track_width trunk_x landings
    set spans [spans $ends $side]
    lassign [assign_tracks $spans] chosen count
    set step [expr {$side eq "top" ? $track_pitch : -$track_pitch}]
    foreach span $spans {
        lassign $span node low high
        set y [expr {$base + $step * [dict get $chosen $node]}]
        wire m2 [expr {$low - 0.2}] $y [expr {$high + 0.2}] $y $track_width
        if {[dict exists $trunk_x $node]} {
            lappend landings [list $node 2 $y]
        }
        foreach end $ends {
            lassign $end x from where name
            if {$where eq $side && $name eq $node} {
                wire m1 $x $from $x $y 0.3
                stack 1 2 $x $y
            }
        }
    }
}

proc track_count {ends side} {
    return [lindex [assign_tracks [spans $ends $side]] 1]
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bg_core
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
set q1 [dict create]
set index 0
foreach row $q1_rows {
    foreach column [lindex $q1_columns [expr {$index % 2}]] {
        dict set q1 $row,$column 1
    }
    incr index
}

set resistor_counts {}
set resistor_units 0
foreach {name count first last taps trim} $resistor_groups {
    set total [expr {$count + ($trim > 0)}]
    lappend resistor_counts $name $total
    incr resistor_units $total
}
set mirror_counts {}
set mirror_units 0
foreach {leg count source} $mirror_legs {
    lappend mirror_counts $leg $count
    incr mirror_units $count
}

set array_width    [expr {($array_columns + 2) * $npn_pitch_x}]
set resistor_width [expr {($resistor_units + 2 * $resistor_dummies) * $resistor_pitch}]
set mirror_width   [expr {$mirror_units * ($mirror_w + $mirror_gap) \
                          + 2 * $mirror_dummies * ($mirror_w + $dummy_gap) + 3.0}]
set right [expr {max($array_width, $resistor_width, $mirror_width) + 3.0}]

set trunk_x [dict create]
foreach net $trunks {
    dict set trunk_x $net [expr {$right + $trunk_pitch * [dict size $trunk_x]}]
}
set landings {}

# ------------------------------------------------------------------------------
# npn array
# ------------------------------------------------------------------------------
# The kit's cell is 6.7 by 7.11 um, so cells abut. Contacts on the top and
# bottom sides of every cell's substrate ring, joined by Metal1 strips between
# rows, tie the substrate to VSS. Each unit's collector and base are joined by
# a Metal1 strap on its left. Q1 meets the NA track above its centre, Q2 the
# NQ2 track below it, and every emitter the E track at the centre.
set rows    [expr {$array_rows + 2}]
set columns [expr {$array_columns + 2}]
for {set row 0} {$row < $rows} {incr row} {
    set cy [expr {3.33 + $row * $npn_pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {3.35 + $column * $npn_pitch_x}]
        box values 0 0 0 0
        getcell npn13G2 child 0 0 parent [um $cx] [um $cy]
        # Magic reports that parent and child disagree on PSD here. The parent's
        # pSD lies inside the cell's, and the kit's deck finds the result clean.
        rect psc [expr {$cx - 3.0}] [expr {$cy + 3.18}] [expr {$cx + 3.0}] [expr {$cy + 3.48}]
        rect psc [expr {$cx - 3.0}] [expr {$cy - 3.03}] [expr {$cx + 3.0}] [expr {$cy - 2.73}]
        set inner [expr {$row > 0 && $row <= $array_rows && $column > 0 && $column <= $array_columns}]
        if {!$inner} {
            # dummy, every terminal on VSS
            rect m1 [expr {$cx - 0.975}] [expr {$cy - 2.3}] [expr {$cx - 0.675}] [expr {$cy + 3.3}]
            rect m1 [expr {$cx - 0.975}] [expr {$cy - 0.15}] [expr {$cx - 0.2}] [expr {$cy + 0.15}]
            continue
        }
        rect m1 [expr {$cx - 0.975}] [expr {$cy - 2.3}] [expr {$cx - 0.675}] [expr {$cy + 2.3}]
        if {[dict exists $q1 [expr {$row - 1}],[expr {$column - 1}]]} {
            stack 1 3 [expr {$cx - 0.825}] [expr {$cy + 2.0}]
        } else {
            stack 1 3 [expr {$cx - 0.825}] [expr {$cy - 2.0}]
        }
        stack 2 3 $cx $cy
    }
}

# row tracks and substrate strips
for {set row 1} {$row <= $array_rows} {incr row} {
    set cy [expr {3.33 + $row * $npn_pitch_y}]
    foreach {net offset} {NA 2.0 E 0.0 NQ2 -2.0} {
        set y [expr {$cy + $offset}]
        wire m3 0.5 $y [expr {[dict get $trunk_x $net] + 0.2}] $y $track_width
        lappend landings [list $net 3 $y]
    }
}
for {set row 0} {$row <= $rows} {incr row} {
    set cy [expr {3.33 + $row * $npn_pitch_y}]
    set low  [expr {$row == 0 ? $cy - 3.08 : $cy - $npn_pitch_y + 3.13}]
    set high [expr {$row == $rows ? $cy - $npn_pitch_y + 3.53 : $cy - 2.68}]
    rect m1 0.2 $low [expr {[dict get $trunk_x VSS] + 0.2}] $high
    lappend landings [list VSS 1 [expr {($low + $high) / 2.0}]]
}
set array_top [expr {$rows * $npn_pitch_y}]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# Units of rppd stand side by side, their groups interleaved. A group's string
# runs from unit to unit, joined at the top and the bottom in turn. The end
# dummies have both ends on VSS.
set order [interleave $resistor_counts]
set lengths [dict create]
foreach {name count first last taps trim} $resistor_groups {
    for {set unit 0} {$unit < $count} {incr unit} {
        dict set lengths $name,$unit $resistor_l
    }
    if {$trim > 0} {
        dict set lengths $name,$count $trim
    }
}

# node at the start and the finish of each unit
set nodes [dict create]
foreach {name count first last taps trim} $resistor_groups {
    set total [expr {$count + ($trim > 0)}]
    set tap [dict create {*}$taps]
    for {set unit 0} {$unit < $total} {incr unit} {
        set start [expr {$unit == 0 ? $first : "${name}_$unit"}]
        if {[dict exists $tap $unit]} {
            set start [dict get $tap $unit]
        }
        set finish [expr {$unit == $total - 1 ? $last : "${name}_[expr {$unit + 1}]"}]
        if {[dict exists $tap [expr {$unit + 1}]]} {
            set finish [dict get $tap [expr {$unit + 1}]]
        }
        dict set nodes $name,$unit [list $start $finish]
    }
}

set units {}
for {set dummy 0} {$dummy < $resistor_dummies} {incr dummy} {
    lappend units {dummy 0}
}
lappend units {*}$order
for {set dummy 0} {$dummy < $resistor_dummies} {incr dummy} {
    lappend units {dummy 0}
}

proc resistor_ends {units y0} {
    global resistor_pitch resistor_w resistor_l lengths nodes
    set ends {}
    set position 0
    foreach unit $units {
        lassign $unit name index
        set x [expr {0.5 + $position * $resistor_pitch + $resistor_w / 2.0}]
        if {$name eq "dummy"} {
            set length $resistor_l
            set bottom VSS
            set top VSS
        } else {
            set length [dict get $lengths $name,$index]
            lassign [dict get $nodes $name,$index] start finish
            if {$index % 2 == 0} {
                set bottom $start
                set top $finish
            } else {
                set bottom $finish
                set top $start
            }
        }
        lappend ends [list $x [expr {$y0 - 0.28}] bottom $bottom]
        lappend ends [list $x [expr {$y0 + $length + 0.28}] top $top]
        incr position
    }
    return $ends
}

set below [track_count [resistor_ends $units 0] bottom]
set resistor_y [expr {$array_top + $block_gap + $below * $track_pitch + 1.0}]
set ends [resistor_ends $units $resistor_y]

set position 0
foreach unit $units {
    lassign $unit name index
    set length [expr {$name eq "dummy" ? $resistor_l : [dict get $lengths $name,$index]}]
    set x [expr {0.5 + $position * $resistor_pitch}]
    set top [expr {$resistor_y + $length}]
    rect pres $x $resistor_y [expr {$x + $resistor_w}] $top
    rect poly $x [expr {$resistor_y - 0.6}] [expr {$x + $resistor_w}] $resistor_y
    rect poly $x $top [expr {$x + $resistor_w}] [expr {$top + 0.6}]
    rect pc [expr {$x + 0.07}] [expr {$resistor_y - 0.46}] [expr {$x + $resistor_w - 0.07}] [expr {$resistor_y - 0.10}]
    rect pc [expr {$x + 0.07}] [expr {$top + 0.10}] [expr {$x + $resistor_w - 0.07}] [expr {$top + 0.46}]
    incr position
}

# Magic writes no EXTBlock (111/0) for rppd, so the whole row gets one by mask hint.
set longest $resistor_l
dict for {key length} $lengths {
    set longest [expr {max($longest, $length)}]
}
set resistor_top [expr {$resistor_y + $longest}]
set extblock [list 0.3 [expr {$resistor_y - 0.8}] [expr {0.7 + ($position - 1) * $resistor_pitch + $resistor_w}] [expr {$resistor_top + 0.8}]]

draw_tracks $ends bottom [expr {$resistor_y - 1.2}]
draw_tracks $ends top [expr {$resistor_top + 1.2}]
set resistor_end [expr {$resistor_top + 1.2 + [track_count $ends top] * $track_pitch}]

# ------------------------------------------------------------------------------
# Mirror row
# ------------------------------------------------------------------------------
# hv PMOS units with separate diffusions under one gate strip, drains below
# and sources above. The dummies at both ends have their own gate, and all of
# their terminals are on VIN. Well ties run above and below the tracks.
set legs [dict create]
foreach {leg count source} $mirror_legs {
    dict set legs $leg $source
}
set order [interleave $mirror_counts]

set mirror_units_x {}
set x 2.0
for {set dummy 0} {$dummy < $mirror_dummies} {incr dummy} {
    lappend mirror_units_x [list dummy $x]
    set x [expr {$x + $mirror_w + $dummy_gap}]
}
set first_x $x
foreach unit $order {
    lappend mirror_units_x [list [lindex $unit 0] $x]
    set last_x $x
    set x [expr {$x + $mirror_w + $mirror_gap}]
}
set x [expr {$x - $mirror_gap + $dummy_gap}]
for {set dummy 0} {$dummy < $mirror_dummies} {incr dummy} {
    lappend mirror_units_x [list dummy $x]
    set x [expr {$x + $mirror_w + $dummy_gap}]
}
set mirror_right [expr {$x - $dummy_gap + 1.3}]

proc mirror_ends {units y0} {
    global mirror_w mirror_l legs
    set ends {}
    foreach unit $units {
        lassign $unit leg x
        if {$leg ne "dummy"} {
            set centre [expr {$x + $mirror_w / 2.0}]
            lappend ends [list $centre [expr {$y0 - 0.55}] bottom $leg]
            lappend ends [list $centre [expr {$y0 + $mirror_l + 0.55}] top [dict get $legs $leg]]
        }
    }
    return $ends
}

set below [track_count [mirror_ends $mirror_units_x 0] bottom]
set tap_low [expr {$resistor_end + $block_gap + 1.0}]
set mirror_y [expr {$tap_low + 1.5 + $below * $track_pitch + 1.4}]
set ends [mirror_ends $mirror_units_x $mirror_y]
set gate_top [expr {$mirror_y + $mirror_l}]
set middle [expr {$mirror_y + $mirror_l / 2.0}]

foreach unit $mirror_units_x {
    lassign $unit leg x
    set x2 [expr {$x + $mirror_w}]
    rect hvpdiff $x [expr {$mirror_y - 0.9}] $x2 [expr {$gate_top + 0.9}]
    rect hvpdc [expr {$x + 0.1}] [expr {$mirror_y - 0.8}] [expr {$x2 - 0.1}] [expr {$mirror_y - 0.3}]
    rect hvpdc [expr {$x + 0.1}] [expr {$gate_top + 0.3}] [expr {$x2 - 0.1}] [expr {$gate_top + 0.8}]
}
rect poly [expr {$first_x - 0.3}] $mirror_y [expr {$last_x + $mirror_w + 0.3}] $gate_top

# gate contacts between units, on a Metal1 line that leaves on Metal2
set gaps {}
for {set x [expr {$first_x + $mirror_w + $mirror_gap / 2.0}]} {$x < $last_x} {set x [expr {$x + $mirror_w + $mirror_gap}]} {
    lappend gaps $x
}
foreach x $gaps {
    rect pc [expr {$x - 0.18}] [expr {$middle - 0.18}] [expr {$x + 0.18}] [expr {$middle + 0.18}]
}
set exit [expr {$last_x + $mirror_w + $dummy_gap / 2.0}]
wire m1 [lindex $gaps 0] $middle $exit $middle 0.4
stack 1 2 $exit $middle
wire m2 $exit $middle [expr {[dict get $trunk_x PG] + 0.2}] $middle $track_width
lappend landings [list PG 2 $middle]

draw_tracks $ends bottom [expr {$mirror_y - 1.4}]
draw_tracks $ends top [expr {$gate_top + 1.4}]
set tap_high [expr {$gate_top + 1.4 + [track_count $ends top] * $track_pitch + 0.6}]

# dummies: own gate with its contact on the outer side, all on one Metal1 plate
foreach unit $mirror_units_x {
    lassign $unit leg x
    if {$leg ne "dummy"} {
        continue
    }
    set x2 [expr {$x + $mirror_w}]
    if {$x < $first_x} {
        rect poly [expr {$x - 1.3}] $mirror_y [expr {$x2 + 0.3}] $gate_top
        rect pc [expr {$x - 1.2}] [expr {$middle - 0.18}] [expr {$x - 0.84}] [expr {$middle + 0.18}]
        rect m1 [expr {$x - 1.25}] [expr {$mirror_y - 0.85}] $x2 [expr {$tap_high + 0.4}]
    } else {
        rect poly [expr {$x - 0.3}] $mirror_y [expr {$x2 + 1.3}] $gate_top
        rect pc [expr {$x2 + 0.84}] [expr {$middle - 0.18}] [expr {$x2 + 1.2}] [expr {$middle + 0.18}]
        rect m1 $x [expr {$mirror_y - 0.85}] [expr {$x2 + 1.25}] [expr {$tap_high + 0.4}]
    }
}

# well and its ties
rect nwell 0.0 [expr {$tap_low - 1.0}] [expr {$mirror_right + 1.0}] [expr {$tap_high + 1.4}]
foreach y [list $tap_low $tap_high] {
    rect hvnsd 0.9 [expr {$y - 0.1}] [expr {$mirror_right + 0.1}] [expr {$y + 0.5}]
    rect hvnsc 1.0 $y $mirror_right [expr {$y + 0.4}]
    rect m1 $mirror_right $y [expr {[dict get $trunk_x VIN] + 0.2}] [expr {$y + 0.4}]
    lappend landings [list VIN 1 [expr {$y + 0.2}]]
}
set top_edge [expr {$tap_high + 2.4}]

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------
foreach net $trunks {
    set ys {}
    foreach landing $landings {
        lassign $landing name level y
        if {$name eq $net} {
            stack $level 4 [dict get $trunk_x $net] $y
            lappend ys $y
        }
    }
    set x [dict get $trunk_x $net]
    set low  [expr {min(0.5, [tcl::mathfunc::min {*}$ys])}]
    set high [expr {max($top_edge - 0.5, [tcl::mathfunc::max {*}$ys])}]
    wire m4 $x $low $x $high $trunk_width
    if {$net in $ports} {
        box values [um $x] [um [expr {$high - 0.5}]] [um $x] [um [expr {$high - 0.5}]]
        label $net c m4
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
property MASKHINTS_EXTBLOCK [join $extblock]
file mkdir build/layout
gds write build/layout/bg_core.gds
lassign [box values] x1 y1 x2 y2
puts [format "bg_core: %.2f by %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
quit -noprompt
