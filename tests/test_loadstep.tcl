# Load-step figures

source [file join $root scripts loadstep.tcl]

# Build VOUT around a step at 30 us: 1 mV of 1 MHz ripple before it, then
# dips of the given depths (V below 1.8), each reached linearly in 1 us, and an
# exponential return to final with time constant tau after the last one
proc stepped {depths tau {final 1.798}} {
    set xs {}
    set ys {}
    set step 30e-6
    set count [llength $depths]
    for {set index 0} {$index <= 6000} {incr index} {
        set x [expr {$index * 1e-8}]
        if {$x < $step} {
            set y [expr {1.8 + 0.001 * sin(2 * acos(-1) * 1e6 * $x)}]
        } else {
            set since [expr {($x - $step) / 1e-6}]
            set dip [expr {int($since / 2)}]
            if {$dip < $count} {
                set level [expr {1.8 - [lindex $depths $dip]}]
                set phase [expr {$since - 2 * $dip}]
                set start [expr {$dip == 0 ? 1.8 : $final}]
                if {$phase < 1} {
                    set y [expr {$start + ($level - $start) * $phase}]
                } else {
                    set y [expr {$level + ($final - $level) * ($phase - 1)}]
                }
                if {$dip == $count - 1 && $phase >= 1} {
                    set y [expr {$final - ($final - $level) * exp(-($x - $step - (2 * $dip + 1) * 1e-6) / $tau)}]
                }
            } else {
                set level [expr {1.8 - [lindex $depths end]}]
                set y [expr {$final - ($final - $level) * exp(-($x - $step - (2 * $count - 1) * 1e-6) / $tau)}]
            }
        }
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}

# Recovery into 2% of final from a dip at depth, reached at 1 us, tau after it
proc expected_recovery {final depth tau {dips 1}} {
    set gap [expr {$final - (1.8 - $depth)}]
    return [expr {(2 * $dips - 1) * 1e-6 + $tau * log($gap / (0.02 * $final))}]
}

# Check a single dip with a known answer
lassign [stepped {0.1} 3e-6] xs ys
set single [loadstep::measure $xs $ys 30e-6 5e-6 5e-6 0.02]
case loadstep_undershoot {near [dict get $single undershoot] 0.1 0.005}
case loadstep_recovery {near [dict get $single recovery] [expected_recovery 1.798 0.1 3e-6] 0.01}
case loadstep_initial {near [dict get $single initial] 1.8 1e-4}
case loadstep_final {near [dict get $single final] 1.798 1e-4}

# Check that a slower return reads longer by its time constant
lassign [stepped {0.1} 4.5e-6] xs ys
set slow [loadstep::measure $xs $ys 30e-6 5e-6 5e-6 0.02]
case loadstep_recovery_slow {near [dict get $slow recovery] [expected_recovery 1.798 0.1 4.5e-6] 0.01}

# Check that the deeper of two unequal dips is taken, in both orders
lassign [stepped {0.05 0.1} 3e-6] xs ys
set deeper_last [loadstep::measure $xs $ys 30e-6 5e-6 5e-6 0.02]
lassign [stepped {0.1 0.05} 3e-6] xs ys
set deeper_first [loadstep::measure $xs $ys 30e-6 5e-6 5e-6 0.02]
case loadstep_deeper_last {near [dict get $deeper_last undershoot] 0.1 0.005}
case loadstep_deeper_first {near [dict get $deeper_first undershoot] 0.1 0.005}
case loadstep_last_exit_counts {
    near [dict get $deeper_first recovery] [expected_recovery 1.798 0.05 3e-6 2] 0.01
}

# Check that a rise after the step is no undershoot
set up {}
lassign [stepped {0.1} 3e-6] xs ys
foreach y $ys x $xs {
    lappend up [expr {$x < 30e-6 ? $y : 3.6 - $y}]
}
set rising [loadstep::measure $xs $up 30e-6 5e-6 5e-6 0.02]
case loadstep_rise_sign {expr {[dict get $rising undershoot] < 0.002}}

# Check that an unfinished return, a short record and bad settings fail
lassign [stepped {0.1} 30e-6] xs ys
case_fails loadstep_unrecovered {loadstep::measure $xs $ys 30e-6 5e-6 5e-6 0.02} {still (outside|moves)}
lassign [stepped {0.1} 3e-6] xs ys
case_fails loadstep_early_step {loadstep::measure $xs $ys 2e-6 5e-6 5e-6 0.02} {starts less}
case_fails loadstep_late_step {loadstep::measure $xs $ys 58e-6 5e-6 5e-6 0.02} {reaches back}
case_fails loadstep_bad_band {loadstep::measure $xs $ys 30e-6 5e-6 5e-6 nan} {no number}

# Check that the bench's record refuses a garbled or missing file
case_fails loadstep_record_text {
    wave::read [file join $root tests cases loadstep_text.dat] {vout current comp gate switched}
} {no number}
case_fails loadstep_record_missing {
    wave::read [file join $root tests cases loadstep_none.dat] {vout current comp gate switched}
} {no file}
