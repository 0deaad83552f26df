# ------------------------------------------------------------------------------
# split.tcl    netlists for the mismatch split of VOUT by device group
# ------------------------------------------------------------------------------
# Usage: tclsh benches/split.tcl GROUP FROM TO
# Copies every .spice file of the folder FROM into the folder TO and adds
# mm_ok=0 to every kit device (hv MOS, rppd, npn13G2, cap_cmim) outside
# GROUP, so that only GROUP draws mismatch in a run with samples. The kit's
# wire-load cparasitic has no mismatch and is left as it is. make split runs
# the vout bench on each group's copy.

namespace eval split {
    variable groups {bg_npn bg_res bg_mirror amp_pair amp_load ea_pair ea_load divider other}
    variable models {sg13_hv_nmos sg13_hv_pmos rppd npn13G2 cap_cmim}
}

# The group of one device line of the netlist file named file, or "" for a
# line that is no kit device with mismatch
proc split::group {file line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return ""
    }
    set model ""
    foreach word [lrange $words 1 end] {
        if {[lsearch -exact $models $word] >= 0} {
            set model $word
            break
        }
    }
    if {$model eq ""} {
        return ""
    }
    set name [lindex $words 0]
    switch -- $file {
        bg_core.spice {
            switch -- $model {
                npn13G2      { return bg_npn }
                rppd         { return bg_res }
                sg13_hv_pmos { return bg_mirror }
            }
        }
        bg_amp.spice {
            if {[string match xmn_p* $name]} { return amp_pair }
            if {[string match xmp_ld* $name]} { return amp_load }
        }
        ldo_ea.spice {
            if {$name in {xmp_inr xmp_inf}} { return ea_pair }
            if {$name in {xmn_lda xmn_ldb}} { return ea_load }
        }
        ldo_pass.spice {
            if {$model eq "rppd"} { return divider }
        }
    }
    return other
}

# The text of one netlist file with mm_ok=0 on every device outside group
proc split::mark {file text group} {
    variable groups
    if {[lsearch -exact $groups $group] < 0} {
        error "no group $group: the groups are $groups"
    }
    set lines {}
    foreach line [split $text \n] {
        set own [group $file $line]
        if {$own ne "" && $own ne $group} {
            if {[regexp {\mmm_ok\s*=} $line]} {
                error "$file already sets mm_ok: $line"
            }
            append line " mm_ok=0"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc split::copy {group from to} {
    set files [glob -nocomplain -directory $from *.spice]
    if {[llength $files] == 0} {
        error "no netlist in $from"
    }
    file mkdir $to
    foreach path $files {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set channel [open [file join $to [file tail $path]] w]
        puts -nonewline $channel [mark [file tail $path] $text $group]
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/split.tcl GROUP FROM TO"
        exit 2
    }
    if {[catch {split::copy {*}$argv} message]} {
        puts stderr "split.tcl: $message"
        exit 1
    }
}
