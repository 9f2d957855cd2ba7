# Waveform measurement cases

source [file join $root scripts wave.tcl]

# Build a sampled waveform from an expression of x
proc sampled {from to step expression} {
    set xs {}
    set ys {}
    for {set index 0} {$from + $index * $step <= $to + 1e-15} {incr index} {
        set x [expr {$from + $index * $step}]
        lappend xs $x
        lappend ys [expr $expression]
    }
    return [list $xs $ys]
}

# Check crossings on a ramp with a known answer
lassign [sampled 0 10 0.1 {sin($x)}] xs ys
case crossings_rise {
    set rises [wave::crossings $xs $ys 0.5 rise]
    expr {[llength $rises] == 2 && abs([lindex $rises 0] - asin(0.5)) < 2e-3}
}
case crossings_fall_is_other_edge {
    set falls [wave::crossings $xs $ys 0.5 fall]
    expr {abs([lindex $falls 0] - (acos(-1) - asin(0.5))) < 2e-3}
}
case_fails crossings_unknown_edge {wave::crossings $xs $ys 0.5 up} {unknown edge}
case_fails crossings_empty {wave::crossings {} {} 0.5} {two or more}

# Check settling on a first-order step of known time constant
# A step from 0 to 1 at t = 1 with tau = 0.1 enters a 2% band after tau ln 50.
lassign [sampled 0 3 0.001 {$x < 1 ? 0.0 : 1.0 - exp(-($x - 1) / 0.1)}] xs ys
case settle_first_order {
    near [wave::settle $xs $ys 1.0 1.0 0.02] [expr {0.1 * log(50)}] 2e-3
}
case settle_falling_step {
    set down {}
    foreach y $ys {lappend down [expr {2.0 - $y}]}
    near [wave::settle $xs $down 1.0 1.0 0.02] [expr {0.1 * log(50)}] 2e-3
}
case settle_tracks_time_constant {
    lassign [sampled 0 3 0.001 {$x < 1 ? 0.0 : 1.0 - exp(-($x - 1) / 0.2)}] xs2 ys2
    near [wave::settle $xs2 $ys2 1.0 1.0 0.02] [expr {0.2 * log(50)}] 2e-3
}
case settle_counts_overshoot {
    # Rings through the band: 1 - exp(-t/0.1) cos(20 t) leaves it later than tau ln 50
    lassign [sampled 0 3 0.0005 {$x < 1 ? 0.0 : 1.0 - exp(-($x - 1) / 0.1) * cos(40 * ($x - 1))}] xs3 ys3
    expr {[wave::settle $xs3 $ys3 1.0 1.0 0.02] > 0.1 * log(50) * 0.9}
}
case_fails settle_unsettled {wave::settle $xs $ys 1.0 2.0 0.02} {still outside}
case_fails settle_no_step {wave::settle $xs $ys 0.5 0.0 0.02} {nonzero}

# Check the line fit against a known slope and intercept, both signs
case linefit_known {
    lassign [wave::linefit {0.005 0.01 0.02 0.04} {0.1 0.225 0.475 0.975}] slope intercept
    expr {[near $slope 25.0] && [near $intercept -0.025]}
}
case linefit_negative_intercept_sign {
    lassign [wave::linefit {1 2 3} {-1 1 3}] slope intercept
    expr {[near $slope 2.0] && [near $intercept -3.0]}
}
case_fails linefit_one_point {wave::linefit {1} {2}} {two or more}
case_fails linefit_flat_x {wave::linefit {1 1} {2 3}} {two different}

# Check the mean and cycles of a square wave of known duty
lassign [sampled 0 10 0.001 {fmod($x, 1.0) < 0.3 ? 1.0 : 0.0}] xs ys
case mean_of_square {
    near [wave::mean $xs $ys 1.0 9.0] 0.3 5e-3
}
case cycles_duty {
    set cycles [wave::cycles $xs $ys 0.5]
    lassign [lindex $cycles 2] start high end
    expr {[llength $cycles] == 9 && abs(($high - $start) / ($end - $start) - 0.3) < 2e-3 && abs($end - $start - 1.0) < 1e-6}
}

# Check that a missing or garbled file fails
case_fails read_missing {wave::read [file join $::scratch none.txt] {a}} {no file}
case_fails read_garbled {wave::read [scratch garbled.txt "0 1\n1 x\n"] {a}} {no number}
case_fails read_nan {wave::read [scratch nan.txt "0 1\n1 nan\n"] {a}} {no number}
case_fails read_short_line {wave::read [scratch short.txt "0 1 0 2\n1 1\n"] {a b}} {fields}
case read_two_vectors {
    set columns [wave::read [scratch two.txt "0 1 0 5\n1 2 1 6\n"] {a b}]
    expr {[dict get $columns b] eq {5 6} && [dict get $columns x] eq {0 1}}
}
