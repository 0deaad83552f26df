# ------------------------------------------------------------------------------
# model.tcl    model bench: block fits, Icarus grid, whole-circuit check
# ------------------------------------------------------------------------------
set root [pwd]
source [file join $root benches model_fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set, and the bench runs only under signoff"
    }
}
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir     $env(SIGNOFF_DIR)
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
set temps    $model::temps
set supplies {1.6 2.5 3.6}
set loads    {1e-4 1e-3 1e-2}

# Dropout point of the on-resistance fit, with the target 0.2 V above VIN
set dropout_vin    1.4
set dropout_margin 0.2
set dropout_load   1e-2

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The levels above the leaf cells, without their includes, because
# SIGNOFF_NETLIST already holds every leaf, the drawn bg_core among them.
set upper ""
foreach file {bandgap klareg} {
    foreach line [split [read_text [file join $root netlist $file.spice]] \n] {
        if {![regexp -nocase {^\s*\.include\s} $line]} {
            append upper $line \n
        }
    }
}
write_text [file join $dir upper.spice] $upper

proc deck_head {title} {
    global header netlist dir
    return "klareg model bench: $title
.include $header
.include $netlist
.include [file join $dir upper.spice]
"
}

# Runs one ngspice session. A failed point stops ngspice with a non-zero
# exit, and a point that gives no value fails in read_points.
proc run_deck {name text names {required *}} {
    global dir
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set notes [file join $dir $name.err]
    write_text $deck $text

    # Notes go to stderr and would break the printed lines, so they have a
    # file of their own.
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        fail "$name: ngspice failed ($message), see $log and $notes"
    }
    set output [read_text $log]
    foreach pattern {{(?in)^\s*error\M} {(?i)simulation interrupted}
                     {(?i)could not be simulated} {(?i)no convergence}} {
        foreach file [list $log $notes] {
            if {[regexp $pattern [read_text $file] line]} {
                fail "$name: '[string trim $line]' in $file"
            }
        }
    }
    if {[catch {model::read_points $output point $names $required} points]} {
        fail "$name: $points"
    }
    return $points
}

# Control lines of one point: the point's supply, temperature and
# parameters, a reset to apply them, and the operating point
proc point_lines {temp vin params} {
    set lines "alterparam vdd = $vin\n"
    dict for {name value} $params {
        append lines "alterparam $name = $value\n"
    }
    append lines "reset\noption temp = $temp\nop\n"
    return $lines
}

proc print_lines {key vectors} {
    set lines "echo \"point [join $key]\"\n"
    dict for {name expression} $vectors {
        append lines "let $name = $expression\nprint $name\n"
    }
    return "${lines}destroy all\n"
}

set control_head "
.control
set num_threads=1
set numdgt=10
* operating points without the transient fallback
optran 1 1 1 0 0 0
"

# ------------------------------------------------------------------------------
# Bandgap alone
# ------------------------------------------------------------------------------
# Named two levels down, as in the regulator, so that it shares the bandgap
# hints. IBT is held at 0.5 V, as the tester holds ATEST, in place of its
# normal-mode shunt.
set text [deck_head "bandgap alone"]
append text "
vsupply vin 0 dc {vdd}
.subckt model_bandgap_core VIN VSS VREF IEA IBT IPARK
xbandgap VIN VSS VREF IEA IBT IPARK NHOLD bandgap
.ends model_bandgap_core
.subckt model_bandgap_top VIN VSS VREF IEA IBT IPARK
xcore VIN VSS VREF IEA IBT IPARK model_bandgap_core
.ends model_bandgap_top
xdut vin 0 vref iea ibt ipark model_bandgap_top

.param hint_vin={vdd}
.nodeset v(vref)=0.600
.include [file join $root benches bandgap_hints.inc]
.include [file join $root benches bandgap_loads.inc]
xload vin 0 vref iea ibt_shunt ipark bandgap_loads
vbt ibt 0 dc 0.5
$control_head"
foreach temp $temps {
    foreach vin $supplies {
        append text [point_lines $temp $vin [dict create hint_temp $temp]]
        append text [print_lines [list $temp $vin] {
            vref  v(vref)
            iea   @n.xload.xea_in.nsg13_hv_nmos[ids]
            vpark v(ipark)
            ibias i(vbt)
        }]
    }
}
append text ".endc\n.end\n"
set bandgap [run_deck bandgap $text {vref iea vpark ibias}]

set records {}
dict for {key values} $bandgap {
    lassign $key temp vin
    lappend records [dict create temp $temp vin $vin vref [dict get $values vref]]
}
if {[catch {model::fit_bandgap $records} params]} {
    fail $params
}
dict set params VPARK [dict get $bandgap [list 27 2.5] vpark]
dict set params IBIAS [dict get $bandgap [list 27 2.5] ibias]

# ------------------------------------------------------------------------------
# Regulator path with its own loop
# ------------------------------------------------------------------------------
# VREF and IEA are those of the bandgap at the same temperature and supply,
# and the supply, bond wire and load are those of the vout bench. The
# driver's hold current, a few nA from the bandgap, is left off.
set path_circuit {
.param vref_in=0.6 iea_in=1.4u iload=0.1m
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1
vref vref 0 dc {vref_in}
iea vin iea dc {iea_in}

.subckt model_path VIN VSS VREF IEA VOUT FB
xea      VIN VSS VREF FB VG IEA ldo_ea
xdriver  VIN VSS VG PGATE VSS VOUT ldo_driver
xpass    VIN VSS PGATE VOUT FB TAP ldo_pass
.ends model_path
xdut vin 0 vref iea vout fb model_path

lbond vout bond 2n
rbond bond esr 0.1
resr  esr cap 10m
cout  cap 0 1u
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 40m))
.option rshunt=1e13
}

# One session of the path, a point for each {temp vin iload vref iea}
proc run_path {name title points vectors} {
    global path_circuit control_head
    set text [deck_head $title]
    append text $path_circuit $control_head
    foreach point $points {
        lassign $point temp vin iload vref iea
        append text [point_lines $temp $vin [dict create iload $iload vref_in $vref iea_in $iea]]
        append text [print_lines [list $temp $vin $iload] $vectors]
    }
    append text ".endc\n.end\n"
    return [run_deck $name $text [dict keys $vectors]]
}

set points {}
foreach temp $temps {
    foreach vin $supplies {
        set reference [dict get $bandgap [list $temp $vin]]
        foreach iload $loads {
            lappend points [list $temp $vin $iload [dict get $reference vref] [dict get $reference iea]]
        }
    }
}
set path [run_path path "regulator path" $points {vout v(vout) fb v(fb)}]

set records {}
dict for {key values} $path {
    lassign $key temp vin iload
    lappend records [dict create temp $temp vin $vin iload $iload \
        vout [dict get $values vout] fb [dict get $values fb] \
        vref [dict get $bandgap [list $temp $vin] vref]]
}
if {[llength $records] != 27} {
    fail "path: [llength $records] grid points, not 27"
}
if {[catch {model::fit_path $records} result]} {
    fail $result
}
set params [dict merge $params $result]

# ------------------------------------------------------------------------------
# Pass device in dropout
# ------------------------------------------------------------------------------
# The same path at a low supply, with VREF set from the fitted divider so
# that the target lies above VIN and the loop saturates. The amplifier
# inputs then sit where they sit in dropout, whatever the divider.
set dropout_vref [expr {($dropout_vin + $dropout_margin) / [dict get $params DIVIDER]}]
set points {}
foreach temp $temps {
    set reference [dict get $bandgap [list $temp 1.6]]
    lappend points [list $temp $dropout_vin $dropout_load [format %.6f $dropout_vref] [dict get $reference iea]]
}
set dropout [run_path dropout "pass device in dropout" $points {vin_pin v(vin) vout v(vout)}]

set records {}
dict for {key values} $dropout {
    lassign $key temp vin iload
    lappend records [dict create temp $temp iload $iload \
        vin [dict get $values vin_pin] vout [dict get $values vout]]
}
if {[llength $records] != 3} {
    fail "dropout: [llength $records] points, not 3"
}
if {[catch {model::fit_ron $records} result]} {
    fail $result
}
set params [dict merge $params $result]

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------
set overrides {}
dict for {name value} $params {
    lappend overrides "    .$name\([format %.10g $value]\)"
}
write_text [file join $dir klareg_model_params.svh] "[join $overrides ,\n]\n"

set grid ""
foreach temp $temps {
    foreach vin $supplies {
        foreach iload $loads {
            append grid "$temp $vin $iload\n"
        }
    }
}
write_text [file join $dir grid.txt] $grid

set vvp_file [file join $dir model_grid.vvp]
set model_out [file join $dir model.txt]
if {[catch {
    exec iverilog -g2012 -s model_grid -I $dir -o $vvp_file \
        [file join $root model klareg_model.sv] [file join $root benches model_grid.sv] 2>@1
    exec vvp -n $vvp_file +grid=[file join $dir grid.txt] +out=$model_out 2>@1
} message]} {
    fail "Icarus: $message"
}
if {[catch {
    set output [read_text $model_out]
    set model [model::read_points $output point {vout vref tap}]
} message]} {
    fail "model run: $message"
}
if {![regexp -line {^points = (\d+)$} $output -> count] || $count != 27 || [dict size $model] != 27} {
    fail "model run: [dict size $model] grid points, not 27"
}

# ------------------------------------------------------------------------------
# Whole circuit on transistors
# ------------------------------------------------------------------------------
# As the vout bench: VDDC tied to VOUT, the hints following process,
# temperature, supply and load, the test port idle.
set text [deck_head "whole circuit"]
append text "
.param iload=0.1m
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1
xdut vin 0 vout vout atest tck tdi ten trst_n klareg

.param hint_vin={vdd}
.param hint_load={iload}
.include [file join $root benches klareg_hints.inc]

lbond vout bond 2n
rbond bond esr 0.1
resr  esr cap 10m
cout  cap 0 1u
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 40m))

rtester atest 0 100meg
ctester atest 0 20p
rtck  tck 0 1k
rtdi  tdi 0 1k
rten  ten 0 1k
rtrst trst_n 0 1k
.option rshunt=1e13
$control_head"
foreach temp $temps {
    foreach vin $supplies {
        foreach iload $loads {
            append text [point_lines $temp $vin [dict create iload $iload hint_temp $temp]]
            append text [print_lines [list $temp $vin $iload] {
                vout v(vout)
                vref v(xdut.xcore.vref)
            }]
        }
    }
}
append text ".endc\n.end\n"
set whole [run_deck whole $text {vout vref}]
if {[dict size $whole] != 27} {
    fail "whole circuit: [dict size $whole] grid points, not 27"
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
foreach name {vout vref} {
    set model_values {}
    set whole_values {}
    dict for {key values} $whole {
        dict set whole_values $key [dict get $values $name]
    }
    dict for {key values} $model {
        dict set model_values $key [dict get $values $name]
    }
    if {[catch {model::worst_error $model_values $whole_values} result]} {
        fail $result
    }
    set worst($name) $result
}
lassign $worst(vout) vout_error where
lassign $where worst_temp worst_vin worst_iload

# grid for the datasheet curves
set rows "temp vin iload vout_transistors vout_model\n"
dict for {key values} $whole {
    append rows "$key [dict get $values vout] [dict get $model $key vout]\n"
}
write_text [file join $env(SIGNOFF_DIR) model.data] $rows

set whole_vouts {}
dict for {key values} $whole {
    lappend whole_vouts [dict get $values vout]
}
set whole_vouts [lsort -real $whole_vouts]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Errors in mV. The fitted terms are given as their share of VOUT: the
# offset in mV, the load term at 10 mA in mV and the line term in mV/V.
proc figure {name value {digits 6}} {
    puts [format "%s = %.${digits}g" $name $value]
}
set divider [dict get $params DIVIDER]
figure vout_error   [expr {1e3 * $vout_error}] 4
figure vref_error   [expr {1e3 * [lindex $worst(vref) 0]}] 4
figure worst_temp   $worst_temp
figure worst_vin    $worst_vin
figure worst_iload  [expr {1e3 * $worst_iload}]
figure points       [dict size $whole]
figure vout_min     [lindex $whole_vouts 0]
figure vout_max     [lindex $whole_vouts end]
figure divider      $divider 7
foreach name $model::names {
    set suffix [string tolower $name]
    figure vref_$suffix   [dict get $params VREF_$name] 7
    figure offset_$suffix [expr {1e3 * $divider * [dict get $params OFFSET_$name]}] 4
    figure load_$suffix   [expr {1e3 * $divider * [dict get $params LOAD_$name] * sqrt(1e-2)}] 4
    figure line_$suffix   [expr {1e3 * $divider * [dict get $params LINE_$name]}] 4
}
figure vref_line    [expr {1e3 * [dict get $params VREF_LINE]}] 4
figure ron_room     [dict get $params RON_ROOM] 4
figure ron_tc       [expr {1e6 * [dict get $params RON_TC]}] 4
figure vpark        [dict get $params VPARK] 7
figure ibias        [expr {1e6 * [dict get $params IBIAS]}] 5
