# Sense amplifier settling

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wave.tcl]

namespace eval sense {}

# Return {start initial final} of a step record
# start is the input's 50% point, and final the output's mean over the last
# tail of the record, which must have stopped moving by a quarter of the band.
proc sense::step_levels {times steps outputs fraction tail} {
    set low [lindex $steps 0]
    set high [tcl::mathfunc::max {*}$steps]
    if {$high - $low < 1e-3} {
        error "sense: the input record holds no step"
    }
    set edges [wave::crossings $times $steps [expr {0.5 * ($low + $high)}] rise]
    if {[llength $edges] != 1} {
        error "sense: the input crosses its 50% level [llength $edges] times"
    }
    set start [lindex $edges 0]

    set end [lindex $times end]
    if {$end - 2 * $tail <= $start} {
        error "sense: the record ends too soon after the step"
    }
    set final [wave::mean $times $outputs [expr {$end - $tail}] $end]
    set before [wave::mean $times $outputs [expr {$end - 2 * $tail}] [expr {$end - $tail}]]
    set initial [wave::value_at $times $outputs $start]
    set band [expr {$fraction * abs($final - $initial)}]
    if {abs($final - $before) > 0.25 * $band} {
        error "sense: the output still moves at the end of the record"
    }
    return [list $start $initial $final]
}

# Settling time in seconds from the input step's 50% point into a band of
# fraction of the output step around its final value
proc sense::settling {times steps outputs {fraction 0.02} {tail 50e-9}} {
    lassign [step_levels $times $steps $outputs $fraction $tail] start initial final
    return [wave::settle $times $outputs $start $final $fraction]
}

# Overshoot in percent of the output step: the largest excursion past the
# final value, in the step's direction, after the input's 50% point
proc sense::overshoot {times steps outputs {tail 50e-9}} {
    lassign [step_levels $times $steps $outputs 0.02 $tail] start initial final
    set size [expr {$final - $initial}]
    if {abs($size) < 1e-3} {
        error "sense: the output holds no step"
    }
    set direction [expr {$size > 0 ? 1.0 : -1.0}]
    set excess 0.0
    foreach t $times output $outputs {
        if {$t >= $start} {
            set excess [expr {max($excess, $direction * ($output - $final))}]
        }
    }
    return [expr {100.0 * $excess / abs($size)}]
}

# Read the three runs that the deck wrote and print the figures
proc sense::step_main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "sense: SIGNOFF_DIR is not set"
    }
    foreach {name file} {settle_ns sense_step.txt settle_neg_ns sense_step_neg.txt settle_pos_ns sense_step_pos.txt} {
        puts "sense_step: reading $file"
        set columns [wave::read [file join $::env(SIGNOFF_DIR) $file] {step output}]
        set times [dict get $columns x]
        set steps [dict get $columns step]
        set outputs [dict get $columns output]
        puts [format "%s = %.4g" $name [expr {1e9 * [sense::settling $times $steps $outputs]}]]
        puts [format "%s = %.3f" [string map {settle overshoot _ns _pct} $name] [sense::overshoot $times $steps $outputs]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sense::step_main} message]} {
        puts stderr "sense_step: $message"
        exit 1
    }
}
