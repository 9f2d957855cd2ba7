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

# Write a 1 MHz record whose sum carries a bump after the ON rise of the cycles
# in bumps: the bump falls linearly from its height to zero over 100 ns. ON's
# rise is read at 0.5 ns into the cycle, so 70 ns later the bump stands at
# 0.295 of its height.
proc bump_record {name bumps} {
    set path [file join $::scratch ramp_bump_$name.dat]
    set handle [open $path w]
    for {set index 0} {$index <= 8000} {incr index} {
        set t [expr {$index * 1e-9}]
        set cycle [expr {$index / 1000}]
        set age [expr {($index % 1000) * 1e-9}]
        set on [expr {$age > 0.0 && $age < 0.9e-6 ? 1.8 : 0.0}]
        set ramp [expr {1e6 * min($age, 0.9e-6)}]
        set sum [expr {0.3 + 0.75 * $ramp}]
        if {[dict exists $bumps $cycle] && $age < 100e-9} {
            set sum [expr {$sum + [dict get $bumps $cycle] * (1.0 - $age / 100e-9)}]
        }
        puts $handle "$t $on $t $sum $t $ramp"
    }
    close $handle
    return $path
}

# Known excess at the end of blanking, its sign, and the worst in either order
case excess_known_value {
    set result [ramp::measure [bump_record known {3 0.04}] 0.9 1e-6 5]
    near [dict get $result excess] 0.0118 1e-3
}
case excess_negative_bump {
    set result [ramp::measure [bump_record negative {3 -0.04}] 0.9 1e-6 5]
    near [dict get $result excess] -0.0118 1e-3
}
case excess_none {
    set result [ramp::measure [bump_record none {}] 0.9 1e-6 5]
    expr {abs([dict get $result excess]) < 1e-4}
}
case excess_worst_first {
    set result [ramp::measure [bump_record first {2 0.05 6 0.02}] 0.9 1e-6 5]
    near [dict get $result excess] 0.01475 1e-3
}
case excess_worst_last {
    set result [ramp::measure [bump_record last {2 0.02 6 0.05}] 0.9 1e-6 5]
    near [dict get $result excess] 0.01475 1e-3
}
case excess_later_blanking {
    # 90 ns after the rise the bump stands at 0.095 of its height
    set result [ramp::measure [bump_record later {3 0.04}] 0.9 1e-6 5 90e-9]
    near [dict get $result excess] 0.0038 1e-3
}
case_fails excess_blanking_inside_fit {
    ramp::measure [bump_record inside {3 0.04}] 0.9 1e-6 5 300e-9
} {inside the fitted part}
case_fails excess_too_few {
    ramp::largest [ramp::excess {0 1e-6} {0 0} {0 0} {0 0} 0.9 0 70e-9] 1
} {0 whole ramps where 1}
