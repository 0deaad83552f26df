# ------------------------------------------------------------------------------
# split.test    known-answer tests of benches/split.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches split.tcl]

set scratch [file join /tmp split_test_[pid]]
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc count {text pattern} {
    return [llength [regexp -all -inline -line -- $pattern $text]]
}

# --- one line at a time ---------------------------------------------------------

test group-core {the core's npn, rppd and PMOS lines fall in their groups} -body {
    list [split::group bg_core.spice "xq1_r00c00 NQ1 NQ1 E VSS npn13G2 selft=0"] \
         [split::group bg_core.spice "xr1_01 E n1 VSS rppd w=1u l=32u b=0"] \
         [split::group bg_core.spice "xm_na1 NA PG VIN VIN sg13_hv_pmos w=8u l=20u"]
} -result {bg_npn bg_res bg_mirror}

test group-by-name {the pair and load names of bg_amp and ldo_ea, the divider} -body {
    list [split::group bg_amp.spice "xmn_pa1 PG NA tail VSS sg13_hv_nmos w=55u l=14u"] \
         [split::group bg_amp.spice "xmp_ldb2 PG nmir ldb VIN sg13_hv_pmos w=24u l=20u"] \
         [split::group bg_amp.spice "xmn_tail tail IAMP VSS VSS sg13_hv_nmos w=20u l=10u"] \
         [split::group ldo_ea.spice "xmp_inf VG FB tail tail sg13_hv_pmos w=160u l=1u"] \
         [split::group ldo_ea.spice "xmn_ldb VG nmir VSS VSS sg13_hv_nmos w=40u l=4u"] \
         [split::group ldo_pass.spice "xr_div3 ndiv3 FB VSS rppd w=1u l=117u"] \
         [split::group ldo_pass.spice "xmp_p1 VOUT PG VIN VIN sg13_hv_pmos w=100u l=0.5u"]
} -result {amp_pair amp_load other ea_pair ea_load divider other}

test group-none {comments, wire loads and subcircuit lines are no devices} -body {
    list [split::group bg_core.spice "* xq1 npn13G2 in a comment"] \
         [split::group bg_amp.spice "xw_tail tail VSS cparasitic c=40f"] \
         [split::group bandgap.spice "xcore VIN VSS PGI NA NB VREF IAMP IEA IBT IPARK NT bg_core"] \
         [split::group tm_mux.spice ".subckt tm_mux rppd"]
} -result {{} {} {} {}}

test mark-both-ways {a device is marked outside its group and left inside it} -body {
    set text "xmn_pa1 PG NA tail VSS sg13_hv_nmos w=55u l=14u\nxmp_lda1 lda nmir VIN VIN sg13_hv_pmos w=24u l=20u"
    list [split::mark bg_amp.spice $text amp_pair] [split::mark bg_amp.spice $text amp_load]
} -result [list "xmn_pa1 PG NA tail VSS sg13_hv_nmos w=55u l=14u\nxmp_lda1 lda nmir VIN VIN sg13_hv_pmos w=24u l=20u mm_ok=0" \
                "xmn_pa1 PG NA tail VSS sg13_hv_nmos w=55u l=14u mm_ok=0\nxmp_lda1 lda nmir VIN VIN sg13_hv_pmos w=24u l=20u"]

test mark-unknown-group {an unknown group fails} -body {
    split::mark bg_amp.spice "xmn_pa1 PG NA tail VSS sg13_hv_nmos" pair
} -returnCodes error -match glob -result {no group pair*}

test mark-twice {a line that already sets mm_ok fails rather than being marked twice} -body {
    split::mark bg_amp.spice "xmn_pa1 PG NA tail VSS sg13_hv_nmos mm_ok=0" other
} -returnCodes error -match glob -result {*already sets mm_ok*}

# --- the project's netlists -----------------------------------------------------

test copy-npn {with the npn group only the 720 npn units of bg_core draw} -body {
    split::copy bg_npn [file join $root netlist] $scratch/bg_npn
    set core [read_file $scratch/bg_npn/bg_core.spice]
    list [count $core {npn13G2 selft=0$}] [count $core {npn13G2.*mm_ok=0$}] \
         [count $core {rppd.*mm_ok=0$}] [count [read_file $scratch/bg_npn/ldo_ea.spice] {^xmp_inr.*mm_ok=0$}]
} -result {720 0 128 1}

test copy-other {with the rest only, every npn unit and the ldo_ea pair are marked} -body {
    split::copy other [file join $root netlist] $scratch/other
    set core [read_file $scratch/other/bg_core.spice]
    list [count $core {npn13G2.*mm_ok=0$}] [count [read_file $scratch/other/ldo_ea.spice] {^xmp_in[rf].*mm_ok=0$}] \
         [count [read_file $scratch/other/bg_startup.spice] {^xmn_inject.*mm_ok=0$}]
} -result {720 2 0}

test copy-missing {a folder without netlists fails} -body {
    split::copy bg_npn $scratch/none $scratch/x
} -returnCodes error -match glob -result {no netlist in *}

file delete -force $scratch
cleanupTests
