# Worst setup and hold slack of the routed ts_cal_logic at each sign-off corner
set results $::env(RESULTS_DIR)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95}

define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $kit_lib/sky130_fd_sc_hd__$corner.lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(CAL_LOGIC_SDC)
set_propagated_clock [all_clocks]

set report [open $::env(CORNER_REPORT) w]
foreach corner $corners {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts $report [format "%s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report

check_setup -verbose

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
