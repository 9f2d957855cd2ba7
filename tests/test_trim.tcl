# Trim search cases

source [file join $root scripts trim.tcl]

# Build a measure command from a table of frequencies, counting its calls
proc table_measure {table code} {
    incr ::table_calls
    return [lindex $table $code]
}
proc rising {start step} {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table [expr {$start + $step * $code}]
    }
    return $table
}

# Check the bits and the fuse ties
case bits_lsb_first {expr {[trim::bits 5] eq {1 0 1 0} && [trim::bits 8] eq {0 0 0 1}}}
case_fails bits_out_of_range {trim::bits 16} {no code}
case_fails bits_not_a_number {trim::bits x} {no code}
case ties_follow_bits {
    set text [trim::ties 9]
    expr {[regexp {rtie_trim0 trim0 vdd18 10k} $text] && [regexp {rtie_trim1 trim1 0 10k} $text]
          && [regexp {rtie_trim2 trim2 0 10k} $text] && [regexp {rtie_trim3 trim3 vdd18 10k} $text]}
}

# Pick the nearest code from tables with a known answer
case choose_nearest_above {
    # 0.70 + 0.043 code: code 7 gives 1.001, code 6 gives 0.958
    set ::table_calls 0
    set code [trim::choose [list table_measure [rising 0.70 0.043]]]
    expr {$code == 7 && $::table_calls <= 7}
}
case choose_nearest_below {
    # 0.725 + 0.043 code: code 6 gives 0.983, code 7 gives 1.026
    expr {[trim::choose [list table_measure [rising 0.725 0.043]]] == 6}
}
case choose_unequal_one_order {
    set table [rising 0.70 0.04]
    lset table 7 0.99
    lset table 8 1.02
    expr {[trim::choose [list table_measure $table]] == 7}
}
case choose_unequal_other_order {
    set table [rising 0.70 0.04]
    lset table 7 0.97
    lset table 8 1.01
    expr {[trim::choose [list table_measure $table]] == 8}
}
case choose_tie_takes_lower_code {
    set table [rising 0.70 0.04]
    lset table 7 0.98
    lset table 8 1.02
    expr {[trim::choose [list table_measure $table]] == 7}
}
case choose_exact_hit {
    set table [rising 0.64 0.04]
    expr {[trim::choose [list table_measure $table]] == 9}
}
case choose_clamps_low {expr {[trim::choose [list table_measure [rising 1.10 0.04]]] == 0}}
case choose_clamps_high {expr {[trim::choose [list table_measure [rising 0.30 0.04]]] == 15}}
case choose_other_target {expr {[trim::choose [list table_measure [rising 0.70 0.043]] 0.8] == 2}}
case_fails choose_falling_table {trim::choose [list table_measure [rising 1.35 -0.043]]} {does not rise}
case_fails choose_falling_middle {
    # Code 6 lies above code 7, next to the answer
    set table [rising 0.70 0.043]
    lset table 6 1.01
    trim::choose [list table_measure $table]
} {does not rise}
case_fails choose_missing_run {
    set table [rising 0.70 0.043]
    lset table 7 ""
    trim::choose [list table_measure $table]
} {gave no frequency}
case_fails choose_garbled_run {
    set table [rising 0.70 0.043]
    lset table 7 "1.0x"
    trim::choose [list table_measure $table]
} {gave no frequency}
case_fails choose_failed_run {trim::choose {error "spicerun: trim_7 failed"}} {trim_7 failed}

# Measure period and duty from ON records with a known answer
set cases [file join $root tests cases]
case read_frequency_1mhz {near [trim::read_frequency [file join $cases osc_on_1mhz.dat] 0.9] 1.0 1e-3}
case read_frequency_0p8mhz {near [trim::read_frequency [file join $cases osc_on_0p8mhz.dat] 0.9] 0.8 1e-3}
case cycle_duty_high {
    set record [wave::read [file join $cases osc_on_1mhz.dat] {on}]
    lassign [trim::cycle_figures [dict get $record x] [dict get $record on] 0.9 2.5e-6] period duty count
    expr {[near $period 1e-6 1e-3] && abs($duty - 0.88) < 0.005 && $count >= 3}
}
case cycle_duty_low {
    set record [wave::read [file join $cases osc_on_0p8mhz.dat] {on}]
    lassign [trim::cycle_figures [dict get $record x] [dict get $record on] 0.9 2.5e-6] period duty
    expr {[near $period 1.25e-6 1e-3] && abs($duty - 0.16) < 0.005}
}
case_fails read_frequency_missing {trim::read_frequency [file join $cases osc_on_none.dat] 0.9} {no file}
case_fails read_frequency_text {trim::read_frequency [file join $cases osc_on_text.dat] 0.9} {no number}
case_fails read_frequency_nan {trim::read_frequency [file join $cases osc_on_nan.dat] 0.9} {no number}
case_fails read_frequency_stopped {trim::read_frequency [file join $cases osc_on_stopped.dat] 0.9} {whole cycles}

# Refuse ON records with an extra or a missing pulse
case_fails cycle_figures_extra_pulse {
    set record [wave::read [file join $cases osc_on_glitch.dat] {on}]
    trim::cycle_figures [dict get $record x] [dict get $record on] 0.9 2.5e-6
} {cycle at 4\.898. us lasts 100\.0 ns .* ON glitched}
case_fails cycle_figures_missing_pulse {
    set record [wave::read [file join $cases osc_on_missing.dat] {on}]
    trim::cycle_figures [dict get $record x] [dict get $record on] 0.9 2.5e-6
} {lasts 2000\.0 ns .* ON glitched}
case_fails read_frequency_extra_pulse {trim::read_frequency [file join $cases osc_on_glitch.dat] 0.9} {ON glitched}

# Check the delay that max duty = (1 - UL/UH)(1 - t_d/T) gives
case delay_budget_point {
    # 60 ns at T = 0.91 us and UL = 0.085 UH gives 85.5%
    set duty [expr {0.915 * (1 - 60e-9 / 0.91e-6)}]
    near [trim::delay 0.91e-6 $duty 0.085] 60e-9 1e-6
}
case delay_zero {near [trim::delay 1e-6 0.915 0.085] 0.0 1e-6}
case delay_grows_as_duty_falls {
    expr {[trim::delay 1e-6 0.87 0.085] > [trim::delay 1e-6 0.88 0.085]}
}
case_fails delay_swapped_ratio {trim::delay 1e-6 0.88 11.8} {no lower threshold}
case_fails delay_swapped_duty {trim::delay 1e-6 88.0 0.085} {no delay}
case_fails delay_duty_above_ratio {trim::delay 1e-6 0.95 0.085} {misread}
case_fails delay_garbled {trim::delay 1e-6 x 0.085} {no number}
case_fails delay_missing {trim::delay 1e-6 "" 0.085} {no number}
