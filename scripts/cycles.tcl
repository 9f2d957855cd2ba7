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
