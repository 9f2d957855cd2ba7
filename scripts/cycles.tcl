# Cycle-by-cycle figures of the closed loop

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
namespace eval cycles {}

# Per-cycle peak, on-time and means over the last count cycles
# clock marks cycle starts on its rising edges, gate is the switch command.
# Returns a dict with vout, comp, peaks, on_times, peak_step_pct and the
# drift of VOUT and COMP from the first half of those cycles to the second.
proc cycles::analyse {xs clock gate current vout comp threshold count} {
    if {$count < 2 || $count % 2} {
        error "cycles: the count of cycles must be even and at least 2"
    }
    set edges [wave::crossings $xs $clock $threshold rise]
    if {[llength $edges] < $count + 1} {
        error "cycles: [llength $edges] clock edges, [expr {$count + 1}] needed"
    }
    set edges [lrange $edges end-$count end]
    set gate_rises [wave::crossings $xs $gate $threshold rise]
    set gate_falls [wave::crossings $xs $gate $threshold fall]

    # Collect each cycle's peak current and on-time
    set peaks {}
    set on_times {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set peak ""
        foreach x $xs y $current {
            if {$x < $start} {
                continue
            }
            if {$x > $end} {
                break
            }
            if {$peak eq "" || $y > $peak} {
                set peak $y
            }
        }
        if {$peak eq ""} {
            error "cycles: no sample between $start and $end"
        }
        lappend peaks $peak
        lappend on_times [on_time $start $end $gate_rises $gate_falls [wave::value_at $xs $gate $start] $threshold]
    }

    # Compare the two halves to judge drift
    set middle [lindex $edges [expr {$count / 2}]]
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set vout_early [wave::mean $xs $vout $first $middle]
    set vout_late [wave::mean $xs $vout $middle $last]
    set comp_early [wave::mean $xs $comp $first $middle]
    set comp_late [wave::mean $xs $comp $middle $last]

    set recent $peaks
    set mean_peak [expr {[tcl::mathop::+ {*}$recent] / double([llength $recent])}]
    if {$mean_peak <= 0} {
        error "cycles: the mean peak current is not positive"
    }
    set step 0.0
    foreach previous [lrange $recent 0 end-1] next [lrange $recent 1 end] {
        set step [expr {max($step, abs($next - $previous))}]
    }
    return [dict create \
        vout [wave::mean $xs $vout $first $last] comp [wave::mean $xs $comp $first $last] \
        vout_drift [expr {$vout_late - $vout_early}] comp_drift [expr {$comp_late - $comp_early}] \
        peaks $recent on_times $on_times \
        peak_step_pct [expr {100.0 * $step / $mean_peak}]]
}

# Time the gate is high inside one cycle
proc cycles::on_time {start end rises falls level_at_start threshold} {
    set high [expr {$level_at_start > $threshold}]
    set since $start
    set total 0.0
    set events {}
    foreach rise $rises {
        if {$rise > $start && $rise < $end} {
            lappend events [list $rise 1]
        }
    }
    foreach fall $falls {
        if {$fall > $start && $fall < $end} {
            lappend events [list $fall 0]
        }
    }
    foreach event [lsort -real -index 0 $events] {
        lassign $event time level
        if {$high} {
            set total [expr {$total + $time - $since}]
        }
        set high $level
        set since $time
    }
    if {$high} {
        set total [expr {$total + $end - $since}]
    }
    return $total
}

# Earliest time from which every window of count cycles meets the drift gates
# A window's drift is the change of the mean of vout and of comp from its first
# half to its second, as analyse judges the end of a record. Returns the end of
# the first window from which on every later window passes, or -1 if the last
# one fails. The means come from one running integral, so long records stay fast.
proc cycles::settled_from {xs clock vout comp threshold count vout_gate comp_gate} {
    if {$count < 2 || $count % 2} {
        error "cycles: the count of cycles must be even and at least 2"
    }
    set edges [wave::crossings $xs $clock $threshold rise]
    if {[llength $edges] < $count + 1} {
        error "cycles: [llength $edges] clock edges, [expr {$count + 1}] needed"
    }

    # Integrate both signals once
    set vout_sums [list 0.0]
    set comp_sums [list 0.0]
    set vout_sum 0.0
    set comp_sum 0.0
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] v0 [lrange $vout 0 end-1] v1 [lrange $vout 1 end] \
            c0 [lrange $comp 0 end-1] c1 [lrange $comp 1 end] {
        set vout_sum [expr {$vout_sum + 0.5 * ($v0 + $v1) * ($x1 - $x0)}]
        set comp_sum [expr {$comp_sum + 0.5 * ($c0 + $c1) * ($x1 - $x0)}]
        lappend vout_sums $vout_sum
        lappend comp_sums $comp_sum
    }
    set vout_at [lmap edge $edges {wave::value_at $xs $vout_sums $edge}]
    set comp_at [lmap edge $edges {wave::value_at $xs $comp_sums $edge}]

    # Walk back from the last window while windows pass
    set half [expr {$count / 2}]
    set settled -1
    for {set last [expr {[llength $edges] - 1}]} {$last >= $count} {incr last -1} {
        set first [expr {$last - $count}]
        set middle [expr {$last - $half}]
        set drifts {}
        foreach at [list $vout_at $comp_at] {
            set early [expr {([lindex $at $middle] - [lindex $at $first]) / ([lindex $edges $middle] - [lindex $edges $first])}]
            set late [expr {([lindex $at $last] - [lindex $at $middle]) / ([lindex $edges $last] - [lindex $edges $middle])}]
            lappend drifts [expr {abs($late - $early)}]
        }
        if {[lindex $drifts 0] > $vout_gate || [lindex $drifts 1] > $comp_gate} {
            break
        }
        set settled [lindex $edges $last]
    }
    return $settled
}

# Mean of values at the last count rising edges of clock
# The loop runs read VOUT and the inductor current at the switch's turn-on with
# the gate as clock, to start a run where a settled cycle starts.
proc cycles::at_edges {xs clock values threshold count} {
    if {$count < 1} {
        error "cycles: the count of edges must be at least 1"
    }
    if {[llength $values] != [llength $xs]} {
        error "cycles: [llength $values] values for [llength $xs] times"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "cycles: the value '$value' is no number"
        }
    }
    set edges [wave::crossings $xs $clock $threshold rise]
    if {[llength $edges] < $count} {
        error "cycles: [llength $edges] rising edges, $count needed"
    }
    set sum 0.0
    foreach edge [lrange $edges end-[expr {$count - 1}] end] {
        set sum [expr {$sum + [wave::value_at $xs $values $edge]}]
    }
    return [expr {$sum / $count}]
}
