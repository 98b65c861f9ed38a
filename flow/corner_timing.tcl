set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS)/6_final.odb

# The written 6_final.sdc drops the derate, so the design's own constraints are read again.
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# WORST SLACK
proc worst {path_delay} {
    sta::redirect_string_begin
    report_worst_slack -$path_delay -digits 4
    set text [sta::redirect_string_end]
    if {![regexp "worst slack $path_delay (-?\[0-9.\]+)" $text -> value]} {
        error "unreadable worst slack: $text"
    }
    return $value
}

set report [open $::env(REPORT) w]
puts $report "liberty = $::env(CORNER_LIBERTY)"
puts $report "setup_slack_ns = [worst max]"
puts $report "hold_slack_ns = [worst min]"
close $report

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
