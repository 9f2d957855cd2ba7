# Sense amplifier settling

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wave.tcl]

namespace eval sense {}

# Settling time in seconds from the input step's 50% point into a band of
# fraction of the output step around its final value
proc sense::settling {times steps outputs {fraction 0.02} {tail 50e-9}} {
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

    # Take the final value from the record's tail and check that it has stopped moving
    set end [lindex $times end]
    if {$end - 2 * $tail <= $start} {
        error "sense: the record ends too soon after the step"
    }
    set final [wave::mean $times $outputs [expr {$end - $tail}] $end]
    set before [wave::mean $times $outputs [expr {$end - 2 * $tail}] [expr {$end - $tail}]]
    set band [expr {$fraction * abs($final - [wave::value_at $times $outputs $start])}]
    if {abs($final - $before) > 0.25 * $band} {
        error "sense: the output still moves at the end of the record"
    }
    return [wave::settle $times $outputs $start $final $fraction]
}

# Read the three runs that the deck wrote and print the figures
proc sense::step_main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "sense: SIGNOFF_DIR is not set"
    }
    foreach {name file} {settle_ns sense_step.txt settle_neg_ns sense_step_neg.txt settle_pos_ns sense_step_pos.txt} {
        puts "sense_step: reading $file"
        set columns [wave::read [file join $::env(SIGNOFF_DIR) $file] {step output}]
        set seconds [sense::settling [dict get $columns x] [dict get $columns step] [dict get $columns output]]
        puts [format "%s = %.4g" $name [expr {1e9 * $seconds}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sense::step_main} message]} {
        puts stderr "sense_step: $message"
        exit 1
    }
}
