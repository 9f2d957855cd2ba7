# Sense amplifier measurement cases

source [file join $root benches sense_dc.tcl]
source [file join $root benches sense_step.tcl]

# Run a post script in a run folder and return its exit status and output
proc run_post {script folder} {
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::root benches $script] 2>@1} output]} {
        set status 1
    }
    return [list $status $output]
}

# Pick a figure from printed lines
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Build a transfer y = gain (x - offset), held at zero where the loop would turn off
proc transfer_lists {gain offset {from 0.0} {to 0.05}} {
    set xs {}
    set ys {}
    for {set index 0} {$from + $index * 0.0005 <= $to + 1e-12} {incr index} {
        set x [expr {$from + $index * 0.0005}]
        lappend xs $x
        lappend ys [expr {max(0.0, $gain * ($x - $offset))}]
    }
    return [list $xs $ys]
}

# Check gain and offset of both signs against known lines
case transfer_positive_offset {
    lassign [transfer_lists 25.0 0.002] xs ys
    set result [sense::transfer $xs $ys]
    expr {[near [dict get $result gain] 25.0] && [near [dict get $result offset_mv] 2.0 1e-6]}
}
case transfer_negative_offset {
    lassign [transfer_lists 23.5 -0.0035] xs ys
    set result [sense::transfer $xs $ys]
    expr {[near [dict get $result gain] 23.5] && [near [dict get $result offset_mv] -3.5 1e-6]}
}
case transfer_intercept_is_output_at_zero {
    lassign [transfer_lists 25.0 -0.001] xs ys
    near [dict get [sense::transfer $xs $ys] intercept_v] 0.025 1e-6
}
case transfer_ignores_points_outside_window {
    # A line that bends above 40 mV must not move the fitted gain
    lassign [transfer_lists 25.0 0.0] xs ys
    set bent {}
    foreach x $xs y $ys {
        lappend bent [expr {$x > 0.0405 ? 1.0 : $y}]
    }
    near [dict get [sense::transfer $xs $bent] gain] 25.0
}
case_fails transfer_window_not_covered {
    lassign [transfer_lists 25.0 0.0 0.0 0.02] xs ys
    sense::transfer $xs $ys
} {covers}
case_fails transfer_flat_output {
    lassign [transfer_lists 0.0 0.0] xs ys
    sense::transfer $xs $ys
} {no usable gain}
case_fails transfer_unequal_lists {sense::transfer {0.01 0.02} {1}} {differ}

# Run the DC post script on sweeps written in the deck's format
foreach {name gain offset} {neg 24.0 -3.0 pos 25.5 2.5} {
    set folder [file join $::scratch sense_dc_$name]
    file mkdir $folder
    file copy -force [file join $root tests cases sense_sweep_$name.txt] [file join $folder sense_sweep.txt]
    case sense_dc_script_$name [string map [list @folder $folder @gain $gain @offset $offset] {
        lassign [run_post sense_dc.tcl @folder] status output
        expr {$status == 0 && [near [figure $output gain] @gain 1e-5] && [near [figure $output offset_mv] @offset 1e-4]}
    }]
}
set folder [file join $::scratch sense_dc_garbled]
file mkdir $folder
set handle [open [file join $folder sense_sweep.txt] w]
puts $handle " 0.0 0.0 0.0 0.0\n 0.001 0.001 0.001 nan"
close $handle
case sense_dc_script_garbled_fails {
    lassign [run_post sense_dc.tcl $folder] status output
    expr {$status == 1 && ![regexp {gain =} $output]}
}
case sense_dc_script_missing_fails {
    lassign [run_post sense_dc.tcl [file join $::scratch sense_dc_none]] status output
    expr {$status == 1 && ![regexp {gain =} $output]}
}

# Build a step record: input rises 40 mV at 100 ns with 10 ns edges, output first order from the 50% point
proc step_record {tau {end 700e-9} {ring 0.0}} {
    set times {}
    set steps {}
    set outputs {}
    for {set index 0} {$index <= int($end / 0.2e-9)} {incr index} {
        set t [expr {$index * 0.2e-9}]
        set step [expr {$t < 100e-9 ? 0.0 : ($t < 110e-9 ? 0.04 * ($t - 100e-9) / 10e-9 : 0.04)}]
        set age [expr {$t - 105e-9}]
        set output [expr {$age < 0 ? 0.0 : 1.0 - exp(-$age / $tau) * cos($ring * $age)}]
        lappend times $t
        lappend steps $step
        lappend outputs $output
    }
    return [list $times $steps $outputs]
}

# Check settling against tau ln 50 from the 50% point
case settling_first_order {
    lassign [step_record 20e-9] times steps outputs
    near [sense::settling $times $steps $outputs] [expr {20e-9 * log(50)}] 5e-3
}
case settling_tracks_tau {
    lassign [step_record 40e-9] times steps outputs
    near [sense::settling $times $steps $outputs] [expr {40e-9 * log(50)}] 5e-3
}
case settling_counts_overshoot {
    # A fast rise that overshoots by about 6% and sinks back with 50 ns: the
    # output stays above the band until 0.06 exp(-t / 50 ns) reaches 0.02.
    lassign [step_record 5e-9] times steps outputs
    set ringing {}
    foreach t $times output $outputs {
        set age [expr {$t - 105e-9}]
        lappend ringing [expr {$age < 0 ? 0.0 : $output + 0.06 * exp(-$age / 50e-9) * (1.0 - exp(-$age / 5e-9))}]
    }
    set seconds [sense::settling $times $steps $ringing]
    expr {$seconds > 45e-9 && $seconds < 56e-9}
}
case_fails settling_record_too_short {
    lassign [step_record 60e-9 300e-9] times steps outputs
    sense::settling $times $steps $outputs
} {still moves}
case_fails settling_no_step {
    lassign [step_record 20e-9] times steps outputs
    sense::settling $times [lrepeat [llength $times] 0.0] $outputs
} {no step}

# Build a step record whose output moves piecewise linearly through the given
# {time value} corners after the input's step at 100 ns
proc corner_record {corners {end 700e-9}} {
    set times {}
    set steps {}
    set outputs {}
    set xs [concat 0.0 [dict keys $corners] $end]
    set ys [concat [lindex $corners 1] [dict values $corners] [lindex $corners end]]
    for {set index 0} {$index <= int($end / 0.5e-9)} {incr index} {
        set t [expr {$index * 0.5e-9}]
        lappend times $t
        lappend steps [expr {$t < 100e-9 ? 0.0 : ($t < 110e-9 ? 0.04 * ($t - 100e-9) / 10e-9 : 0.04)}]
        lappend outputs [wave::value_at $xs $ys $t]
    }
    return [list $times $steps $outputs]
}

# Check overshoot against records with a known peak, in both directions
case overshoot_three_percent {
    lassign [corner_record {105e-9 0.0 150e-9 1.03 200e-9 1.0}] times steps outputs
    near [sense::overshoot $times $steps $outputs] 3.0 1e-6
}
case overshoot_falling_output {
    lassign [corner_record {105e-9 1.0 150e-9 -0.015 200e-9 0.0}] times steps outputs
    near [sense::overshoot $times $steps $outputs] 1.5 1e-6
}
case overshoot_ignores_approach_from_below {
    lassign [corner_record {105e-9 0.0 150e-9 0.97 200e-9 1.0}] times steps outputs
    expr {[sense::overshoot $times $steps $outputs] == 0.0}
}
case overshoot_first_order_is_zero {
    lassign [step_record 20e-9] times steps outputs
    expr {[sense::overshoot $times $steps $outputs] < 1e-6}
}
case_fails overshoot_no_output_step {
    lassign [corner_record {105e-9 0.5 150e-9 0.5}] times steps outputs
    sense::overshoot $times $steps $outputs
} {no step}

# Run the step post script: each figure must come from its own file
# The positive run leaves the 2% band on its way up at 149.1 ns and enters it
# again at 175 ns, 70 ns after the input's 50% point.
set folder [file join $::scratch sense_step_runs]
file mkdir $folder
foreach {file peak} {sense_step.txt 1.02 sense_step_neg.txt 1.01 sense_step_pos.txt 1.04} {
    lassign [corner_record [list 105e-9 0.0 150e-9 $peak 200e-9 1.0]] times steps outputs
    set handle [open [file join $folder $file] w]
    foreach t $times step $steps output $outputs {
        puts $handle "$t $step $t $output"
    }
    close $handle
}
case sense_step_script_three_runs {
    lassign [run_post sense_step.tcl $folder] status output
    expr {$status == 0
          && [near [figure $output overshoot_pct] 2.0 1e-3]
          && [near [figure $output overshoot_neg_pct] 1.0 1e-3]
          && [near [figure $output overshoot_pos_pct] 4.0 1e-3]
          && [near [figure $output settle_pos_ns] 70.0 1e-3]}
}
file delete [file join $folder sense_step_pos.txt]
case sense_step_script_missing_run_fails {
    lassign [run_post sense_step.tcl $folder] status output
    expr {$status == 1 && ![regexp {settle_pos_ns =} $output]}
}
