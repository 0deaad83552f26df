# ------------------------------------------------------------------------------
# devices.test    known-answer tests of benches/devices.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches devices.tcl]

set scratch [file join /tmp devices_test_[pid]]
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A binary raw file of real vectors, given as rows of values
proc write_raw {path names rows} {
    set header "Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: real\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    append header "Binary:\n"
    set channel [open $path wb]
    puts -nonewline $channel $header
    foreach row $rows {
        puts -nonewline $channel [binary format q* $row]
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

write_file $scratch/cells.spice {* cells
.subckt inner A B VSS
xmp  n1 A B B sg13_hv_pmos w=1u
+    l=1u
xq   n1 n1 VSS VSS npn13G2 selft=0
xr   n1 VSS VSS rppd w=1u l=1u
.ends inner
.subckt outer IN OUT VSS
xa   IN OUT VSS inner
xmn  OUT IN VSS VSS sg13_hv_nmos w=1u l=1u
.ends outer
}
write_file $scratch/run.sp {test deck
.include cells.spice
vin in 0 dc 1
xdut in out 0 outer
.control
xnot a b c d sg13_hv_nmos
.endc
.end
}

test flatten-known "devices and node names through two levels" -body {
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    devices::flatten $subckts $top
} -result {{mos xdut.xa.xmp {xdut.xa.n1 in out out}} {npn xdut.xa.xq {xdut.xa.n1 xdut.xa.n1 0 0}} {mos xdut.xmn {out in 0 0}}}

test flatten-nodes "terminal nodes without ground" -body {
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    devices::nodes [devices::flatten $subckts $top]
} -result {in out xdut.xa.n1}

test flatten-ports "an instance with a port missing fails" -body {
    devices::flatten [dict create pair {{a b} {}}] {{x1 n1 pair}}
} -returnCodes error -result "x1 has 1 nodes, pair has 2 ports"

test netlist-missing "a missing include fails" -body {
    write_file $scratch/broken.sp "test\n.include nothere.spice\n.end\n"
    devices::read_netlist $scratch/broken.sp 1
} -returnCodes error -match glob -result "no netlist *nothere.spice"

test netlist-unclosed "a subcircuit without .ends fails" -body {
    write_file $scratch/open.sp "test\n.subckt a b\nr1 b 0 1\n.end\n"
    devices::read_netlist $scratch/open.sp 1
} -returnCodes error -match glob -result "*subcircuit a has no .ends"

# ------------------------------------------------------------------------------
# Raw file and peaks
# ------------------------------------------------------------------------------

# Both MOS see 3.4 V from gate to output at the second point, where the PMOS
# also has 3.4 V to its bulk; the first device found is named. The npn has
# 1.7 V of VCE at the first point and 0.9 V of reverse VBE at the last.
set names {time v(in) v(out) v(xdut.xa.n1)}
set rows {{0 0.0 1.5 1.7} {1e-6 0.2 3.6 1.0} {2e-6 1.0 0.5 -0.9}}

test raw-known "names, points and values" -body {
    write_raw $scratch/a.raw $names $rows
    lassign [devices::read_raw $scratch/a.raw] read points values
    list $read $points [lrange $values 4 7]
} -result {{time in out xdut.xa.n1} 3 {1e-6 0.2 3.6 1.0}}

test peaks-known "gate, bulk, VCE and reverse VBE with their devices" -body {
    write_raw $scratch/a.raw $names $rows
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    lassign [devices::read_raw $scratch/a.raw] read points values
    set worst [devices::peaks [devices::flatten $subckts $top] $read $points $values]
    set result {}
    dict for {figure entry} $worst {
        lappend result $figure [format %.2f [lindex $entry 0]] [lindex $entry 1]
    }
    set result
} -result {gate_voltage 3.40 xdut.xa.xmp gate_bulk 3.40 xdut.xa.xmp vce 1.70 xdut.xa.xq reverse_vbe 0.90 xdut.xa.xq}

test peaks-reversed "the same peaks with the points in reverse order" -body {
    write_raw $scratch/b.raw $names [lreverse $rows]
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    lassign [devices::read_raw $scratch/b.raw] read points values
    set worst [devices::peaks [devices::flatten $subckts $top] $read $points $values]
    list [format %.2f [lindex [dict get $worst gate_voltage] 0]] [format %.2f [lindex [dict get $worst vce] 0]] \
        [format %.2f [lindex [dict get $worst reverse_vbe] 0]]
} -result {3.40 1.70 0.90}

test peaks-sign "a forward VBE is no reverse VBE" -body {
    write_raw $scratch/c.raw $names {{0 0.0 0.0 0.7}}
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    lassign [devices::read_raw $scratch/c.raw] read points values
    set worst [devices::peaks [devices::flatten $subckts $top] $read $points $values]
    format %.2f [lindex [dict get $worst reverse_vbe] 0]
} -result 0.00

test peaks-missing-node "a terminal without data fails" -body {
    write_raw $scratch/d.raw {time v(in) v(out)} {{0 0.0 1.0}}
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    lassign [devices::read_raw $scratch/d.raw] read points values
    devices::peaks [devices::flatten $subckts $top] $read $points $values
} -returnCodes error -result "the data hold no voltage of xdut.xa.n1, a terminal of xdut.xa.xmp"

test raw-missing "a missing raw file fails" -body {
    devices::read_raw $scratch/none.raw
} -returnCodes error -match glob -result "no raw file *"

test raw-garbled "a text file fails" -body {
    write_file $scratch/text.raw "Title: test\nValues:\n0 1 2\n"
    devices::read_raw $scratch/text.raw
} -returnCodes error -match glob -result "*is not a binary raw file"

test raw-short "a raw file cut short fails" -body {
    write_raw $scratch/e.raw $names $rows
    set channel [open $scratch/e.raw rb]
    set data [read $channel]
    close $channel
    set channel [open $scratch/e.raw wb]
    puts -nonewline $channel [string range $data 0 end-16]
    close $channel
    devices::read_raw $scratch/e.raw
} -returnCodes error -match glob -result "*bytes of data, not 96"

test command-peaks "figures from a run folder" -body {
    file mkdir $scratch/run
    file copy -force $scratch/run.sp $scratch/cells.spice $scratch/run
    write_raw $scratch/run/devices.raw $names $rows
    exec tclsh [file join $here .. benches devices.tcl] peaks $scratch/run 2>/dev/null
} -result "gate_voltage = 3.4\ngate_bulk = 3.4\nvce = 1.7\nreverse_vbe = 0.9"

# The NMOS sees 3.4 V from gate to drain at the second point; the PMOS
# alone sees at most 1.0 V from gate to its drain n1 and 3.4 V to its source.
test group-known "gate voltage of one named group" -body {
    write_raw $scratch/f.raw $names $rows
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    lassign [devices::read_raw $scratch/f.raw] read points values
    set found [devices::flatten $subckts $top]
    list [format %.2f [devices::group_peak $found $read $points $values *xmn]] \
        [format %.2f [devices::group_peak $found $read $points $values *xa.xmp]]
} -result {3.40 3.40}

test group-known-small "a group with a smaller peak than the worst device" -body {
    write_raw $scratch/g.raw $names {{0 0.0 0.5 1.7} {1e-6 1.2 0.2 0.4}}
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    lassign [devices::read_raw $scratch/g.raw] read points values
    set found [devices::flatten $subckts $top]
    list [format %.2f [devices::group_peak $found $read $points $values *xmn]] \
        [format %.2f [devices::group_peak $found $read $points $values *xa.xmp]]
} -result {1.20 1.70}

test group-none "a pattern that matches no device fails" -body {
    write_raw $scratch/f.raw $names $rows
    lassign [devices::read_netlist $scratch/run.sp 1] subckts top
    lassign [devices::read_raw $scratch/f.raw] read points values
    devices::group_peak [devices::flatten $subckts $top] $read $points $values *xpass*
} -returnCodes error -result "no device matches *xpass*"

test command-groups "group figures follow the device figures" -body {
    exec tclsh [file join $here .. benches devices.tcl] peaks $scratch/run small=*xmn 2>/dev/null
} -result "gate_voltage = 3.4\ngate_bulk = 3.4\nvce = 1.7\nreverse_vbe = 0.9\nsmall = 3.4"

test command-peaks-empty "a folder without data exits non-zero" -body {
    file mkdir $scratch/empty
    catch {exec tclsh [file join $here .. benches devices.tcl] peaks $scratch/empty} message
    string match "*no netlist*" $message
} -result 1

file delete -force $scratch
cleanupTests
