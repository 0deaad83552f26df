# ------------------------------------------------------------------------------
# timing.tcl    times the routed decoder at one Liberty corner
# ------------------------------------------------------------------------------
foreach name {TIMING_LIB TIMING_ODB TIMING_SDC TIMING_RULES TIMING_RC TIMING_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set out $::env(TIMING_OUT)
file mkdir $out

# design, one corner, constraints
foreach lib $::env(TIMING_LIB) {
    read_liberty $lib
}
read_db  $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The flow's rules are nominal. RC is scaled by TIMING_RC (above 1 at the
# slow corner, below at the fast one) to stand in for the RC corners that
# the rules lack.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
set factor $::env(TIMING_RC)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $out/tm_decoder.spef
read_spef  $out/tm_decoder.spef

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
proc report_to {file script} {
    sta::redirect_file_begin $file
    set status [catch {uplevel 1 $script} message]
    sta::redirect_file_end
    if {$status} {
        error $message
    }
}

# Setup and recovery are max checks, hold and removal min checks. Each
# report holds the worst path of every path group.
report_to $out/setup.rpt {
    report_checks -path_delay max -group_path_count 1 -digits 3 -fields {slew cap fanout}
}
report_to $out/hold.rpt {
    report_checks -path_delay min -group_path_count 1 -digits 3 -fields {slew cap fanout}
}

# A clean check_setup leaves this report empty
report_to $out/constraints.rpt {
    check_setup -verbose
}
report_to $out/electrical.rpt {
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}
