# Slack of the routed sequencer at both corners, run through ORFS's `make run` by run.sh

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# The project's SDC, not the flow's rewritten copy, so the derate is the one we wrote.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set paths $::env(REPORTS_DIR)/timing_paths.rpt
check_setup -verbose > $paths
foreach corner $::env(CORNERS) {
    report_checks -scenes $corner -path_delay max -format full_clock_expanded >> $paths
    report_checks -scenes $corner -path_delay min -format full_clock_expanded >> $paths
}

set out [open $::env(REPORTS_DIR)/timing.txt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts $out [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
}
puts $out end
close $out
