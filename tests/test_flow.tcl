# Flow report checks

source [file join $root scripts flowreport.tcl]

proc flow_case {name} {
    global root
    return [flowreport::read_file [file join $root tests cases $name]]
}

# Take the route count of the last iteration, in both orders
case route_converged_reads_last {
    expr {[flowreport::route_violations [flow_case route_converged.log]] == 0}
}
case route_left_reads_last {
    expr {[flowreport::route_violations [flow_case route_left.log]] == 3}
}
case_fails route_without_count_fails {
    flowreport::route_violations [flow_case route_no_count.log]
} {no DRT-0199}
case_fails route_garbled_count_fails {
    flowreport::route_violations [flow_case route_garbled.log]
} {not a number}
case_fails missing_report_fails {
    flowreport::read_file [file join $root tests cases no_such_route.log]
} {missing no_such_route.log}

# Count the router's DRC report
case drc_report_lists_two {expr {[flowreport::drc_entries [flow_case drc_two.rpt]] == 2}}
case empty_drc_report_lists_none {expr {[flowreport::drc_entries ""] == 0}}
case_fails garbled_drc_report_fails {
    flowreport::drc_entries [flow_case drc_garbled.rpt]
} {unexpected line}

# Read the worst slack of each kind, sign kept
case setup_slack_read {near [flowreport::worst_slack [flow_case sta_slow.log] max] 0.3215}
case hold_slack_read {near [flowreport::worst_slack [flow_case sta_fast.log] min] 0.1931}
case negative_slack_keeps_sign {near [flowreport::worst_slack [flow_case sta_negative.log] max] -0.1234}
case_fails other_kind_is_not_taken {
    flowreport::worst_slack [flow_case sta_slow.log] min
} {found 0}
case_fails infinite_slack_fails {
    flowreport::worst_slack [flow_case sta_infinite.log] max
} {not a number}
case_fails missing_slack_fails {
    flowreport::worst_slack [flow_case sta_no_slack.log] max
} {found 0}
case_fails repeated_slack_fails {
    flowreport::worst_slack "worst slack max 0.5\nworst slack max -0.2\n" max
} {found 2}

# Parasitics on every driver but tie cells
case tie_output_needs_no_parasitics {expr {[flowreport::unannotated [flow_case sta_slow.log]] eq {}}}
case unannotated_gate_listed {
    expr {[flowreport::unannotated [flow_case sta_unannotated.log]] eq {_12_/Y}}
}
case_fails unannotated_count_mismatch_fails {
    flowreport::unannotated [flow_case sta_count_mismatch.log]
} {does not match}
case_fails unannotated_count_missing_fails {
    flowreport::unannotated "worst slack max 0.3215\n"
} {no unannotated driver count}
case_fails sta_warning_fails {
    flowreport::sta_clean [flow_case sta_warning.log]
} {object osc_max not found}
case sta_log_clean {
    flowreport::sta_clean [flow_case sta_slow.log]
    expr 1
}
