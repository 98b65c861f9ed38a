set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# PARASITICS
if {[file exists $::env(RESULTS)/6_final.spef]} {
    read_spef $::env(RESULTS)/6_final.spef
} else {
    error "no 6_final.spef"
}

# REPORT
set report [open $::env(REPORT) w]
puts $report "liberty = $::env(CORNER_LIBERTY)"
puts $report "setup_slack = [format %.4f [sta::worst_slack_cmd max]]"
puts $report "hold_slack = [format %.4f [sta::worst_slack_cmd min]]"
close $report
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
