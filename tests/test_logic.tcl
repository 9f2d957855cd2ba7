# Logic bench log checks

source [file join $root scripts simlog.tcl]

proc logic_case {name} {
    global root
    set handle [open [file join $root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Read the counts of finished benches
case passing_bench_reads_zero {
    expr {[simlog::count [logic_case logic_tb_pass.log] failures] == 0}
}
case failing_bench_reads_three {
    expr {[simlog::count [logic_case logic_tb_three.log] failures] == 3}
}
case reset_test_reads_unknowns {
    expr {[simlog::count [logic_case logic_reset_unknown.log] unknown_outputs] == 120}
}

# Refuse a count that is missing, garbled, repeated or lost
case_fails missing_count_fails {
    simlog::count [logic_case logic_tb_no_count.log] failures
} {no line 'failures = N'}
case_fails empty_log_fails {
    simlog::count "" failures
} {no line 'failures = N'}
case_fails garbled_count_fails {
    simlog::count [logic_case logic_tb_garbled.log] failures
} {not a count}
case_fails negative_count_fails {
    simlog::count "failures = -1" failures
} {not a count}
case_fails repeated_count_fails {
    simlog::count "failures = 0\nfailures = 2\n" failures
} {more than once}
case_fails zero_with_fail_lines_fails {
    simlog::count [logic_case logic_tb_lost_count.log] failures
} {is 0 with 3 FAIL lines}
case_fails other_figure_is_not_taken {
    simlog::count [logic_case logic_tb_pass.log] unknown_outputs
} {no line 'unknown_outputs = N'}

# Keep figures out of the echoed log
case narrative_drops_figures {
    set text [simlog::narrative [logic_case logic_tb_three.log] failures]
    expr {![regexp -line {^failures} $text] && [regexp {FAIL 6085.400} $text]}
}

# Fail a program that fails
case_fails failed_program_fails {simlog::run sh -c {echo broken; exit 3}} {failed.*broken}
case program_output_returned {expr {[simlog::run sh -c {echo failures = 0}] eq "failures = 0"}}
