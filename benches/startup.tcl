# Start-up figures
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wave.tcl]

# Return the end of the last window whose mean lies outside final +- fraction of final
# Means over short windows keep the switching kicks of the oscillator out of the verdict.
proc ready_time {xs ys fraction window step} {
    set end [lindex $xs end]
    set final [wave::mean $xs $ys [expr {$end - 2e-6}] $end]
    if {abs($final) < 1e-9} {
        error "startup: a signal ends near zero ($final), so the circuit never started"
    }
    set band [expr {abs($final) * $fraction}]
    set last 0.0
    set count [expr {int(($end - $window) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set from [expr {$index * $step}]
        set to [expr {$from + $window}]
        if {abs([wave::mean $xs $ys $from $to] - $final) > $band} {
            set last $to
        }
    }
    if {$last >= $end - $step} {
        error "startup: a signal is still outside its band at the end of the record"
    }
    return $last
}

# Return the ON rising edges, failing when the oscillator stops
proc on_edges {xs ys level least} {
    set rises [wave::crossings $xs $ys $level rise]
    if {[llength $rises] < $least} {
        error "startup: ON rose [llength $rises] times where $least were expected"
    }
    return $rises
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD18)]} {
    error "startup: SIGNOFF_VDD18 is not set"
}
set level [expr {$env(SIGNOFF_VDD18) / 2.0}]

# Read the VIN ramp run
puts "startup: reading the VIN ramp run"
set names {sa osc sum cmp ea fb on ramp rr itail ss}
set ramp [wave::read [file join $folder startup_ramp.dat] $names]
set xs [dict get $ramp x]

# Time until every bias output, IREF and ITAIL is within 5%
set ready 0.0
foreach name {sa osc sum cmp ea fb rr itail ss} {
    set time [ready_time $xs [dict get $ramp $name] 0.05 0.5e-6 0.1e-6]
    puts [format "startup: %s ready at %.2f us" $name [expr {$time * 1e6}]]
    set ready [expr {max($ready, $time)}]
}

# First ON pulse after the ramp and after a charged C1
set rises [on_edges $xs [dict get $ramp on] $level 20]
puts "startup: reading the charged-C1 run"
set charged [wave::read [file join $folder startup_charged.dat] {on ramp}]
set restart [on_edges [dict get $charged x] [dict get $charged on] $level 8]

puts [format "ready_us = %.3f" [expr {$ready * 1e6}]]
puts [format "osc_start_us = %.3f" [expr {[lindex $rises 0] * 1e6}]]
puts [format "osc_start_charged_us = %.3f" [expr {[lindex $restart 0] * 1e6}]]
