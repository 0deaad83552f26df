# ------------------------------------------------------------------------------
# string_hints.tcl    types out the operating-point hints of the rppd strings
# ------------------------------------------------------------------------------
# Usage: tclsh benches/string_hints.tcl OUT
# The park replica of tm_mux (105 units from IPARK to VSS), the tap isolation
# string (no current, every node at TAP) and the output divider of ldo_pass
# (eight units, FB at the middle) start at their working voltages, so that
# no string node starts at 0 V between two hinted ends. The values follow
# from the unit counts alone: a string carries one current, so its nodes
# fall in equal steps, with the shorter trim units of the park string taken
# as whole ones.
set vref 0.600
set vout 1.200
set park_units 105
set tap_units 10
set pairs {}
for {set k 1} {$k < $park_units} {incr k} {
    lappend pairs "v(xdut.xcore.xmux.npark$k)=[format %.4f [expr {$vref * (1.0 - double($k) / $park_units)}]]"
}
for {set k 1} {$k < $tap_units} {incr k} {
    lappend pairs "v(xdut.xcore.xmux.ntap_$k)=[format %.3f $vref]"
}
foreach {node k} {ndiv1 1 ndiv2 2 ndiv3 3 ndiv5 5 ndiv6 6 ndiv7 7} {
    lappend pairs "v(xdut.xcore.xpass.$node)=[format %.3f [expr {$vout * (1.0 - $k / 8.0)}]]"
}
set out [open [lindex $argv 0] w]
puts $out "* Typed out by benches/string_hints.tcl; do not edit."
set first 1
for {set i 0} {$i < [llength $pairs]} {incr i 4} {
    puts $out "[expr {$first ? {.nodeset} : {+}}] [join [lrange $pairs $i [expr {$i + 3}]] { }]"
    set first 0
}
close $out
