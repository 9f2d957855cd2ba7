# Compensation ramp rate

source [file join $root scripts ramp.tcl]

proc ramp_case {name} {
    file join $::root tests cases ramp_$name.dat
}

# Known sawtooths, with a slow start-up cycle before 1 us
case ramp_known_slope {
    set result [ramp::measure [ramp_case sawtooth] 0.9 1e-6 5]
    puts [format "  rate %.5f, ramp %.5f V/us over %d ramps" \
              [dict get $result rate] [dict get $result ramp_rate] [dict get $result count]]
    expr {[near [dict get $result rate] 0.75 0.01] && [near [dict get $result ramp_rate] 1.0 0.01]
          && [dict get $result count] == 6}
}

case ramp_half_slope {
    set result [ramp::measure [ramp_case half] 0.9 1e-6 5]
    expr {[near [dict get $result rate] 0.375 0.01] && [near [dict get $result ramp_rate] 0.5 0.01]}
}

case ramp_falling_reads_negative {
    set rate [dict get [ramp::measure [ramp_case falling] 0.9 1e-6 5] rate]
    puts [format "  falling sum reads %.5f V/us" $rate]
    near $rate -0.75 0.01
}

# Lowest ramp wherever it lies
foreach order {first last} {
    case ramp_slow_$order {
        set result [ramp::measure [ramp_case slow_$order] 0.9 1e-6 5]
        expr {[near [dict get $result rate] 0.6 0.01] && [near [dict get $result ramp_rate] 0.8 0.01]
              && [near [dict get $result rate_mean] 0.85 0.01]}
    }
}

case ramp_lowest_either_order {
    expr {[ramp::lowest {0.9 0.7 0.8} 3] == 0.7 && [ramp::lowest {0.7 0.9 0.8} 3] == 0.7
          && [ramp::lowest {0.9 0.8 0.7} 3] == 0.7}
}

# Inputs that must be refused
case_fails ramp_too_few {ramp::measure [ramp_case short] 0.9 1e-6 5} {2 whole ramps where 5}
case_fails ramp_missing {ramp::measure [ramp_case absent] 0.9 1e-6 5} {no file}
case_fails ramp_nan {ramp::measure [ramp_case nan] 0.9 0 1} {no number}
case_fails ramp_text {ramp::measure [ramp_case text] 0.9 0 1} {no number}
case_fails ramp_columns {ramp::measure [ramp_case columns] 0.9 0 1} {fields}
case_fails ramp_no_edges {ramp::measure [ramp_case sawtooth] 2.5 0 1} {0 whole ramps}
