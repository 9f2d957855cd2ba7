# Load-step figures of the output

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
namespace eval loadstep {}

# Undershoot and recovery of vout after a load step at step
# before is the length of the window just ahead of the step whose mean is the
# starting level, and after that of the window at the end of the record whose
# mean is the final level. Recovery is the time from the step until vout enters
# the band of fraction times the final level around it for the last time.
# Returns a dict with initial, final, minimum, undershoot, recovery and the
# drift of the starting window from its first half to its second.
proc loadstep::measure {xs vout step before after fraction} {
    foreach value [list $step $before $after $fraction] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "loadstep: a setting is no number: $value"
        }
    }
    if {$before <= 0 || $after <= 0 || $fraction <= 0 || $fraction >= 1} {
        error "loadstep: windows must be positive and the band a fraction"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$step - $before < $first} {
        error "loadstep: the record starts less than $before s before the step"
    }
    if {$last - $after <= $step} {
        error "loadstep: the final window reaches back past the step"
    }

    # Levels before and long after the step
    set middle [expr {$step - $before / 2.0}]
    set early [wave::mean $xs $vout [expr {$step - $before}] $middle]
    set late [wave::mean $xs $vout $middle $step]
    set initial [expr {($early + $late) / 2.0}]
    set tail [expr {$last - $after / 2.0}]
    set final_early [wave::mean $xs $vout [expr {$last - $after}] $tail]
    set final_late [wave::mean $xs $vout $tail $last]
    set final [expr {($final_early + $final_late) / 2.0}]

    # Refuse a final level that is still moving
    # A record cut short of settling would otherwise recover into its own tail.
    if {abs($final_late - $final_early) > abs($final) * $fraction / 20.0} {
        error [format "loadstep: the output still moves by %.2f mV in the final window" \
                   [expr {($final_late - $final_early) * 1e3}]]
    }

    # Deepest point after the step
    set minimum ""
    foreach x $xs y $vout {
        if {$x >= $step && ($minimum eq "" || $y < $minimum)} {
            set minimum $y
        }
    }
    if {$minimum eq ""} {
        error "loadstep: no sample after the step"
    }

    # Last entry into the band around the final level
    set band [expr {abs($final) * $fraction}]
    set recovered $step
    set x0 ""
    set y0 ""
    set outside 0
    foreach x $xs y $vout {
        if {$x < $step} {
            set x0 $x
            set y0 $y
            continue
        }
        if {abs($y - $final) > $band} {
            set outside 1
            set recovered $x
        } elseif {$outside} {
            set edge [expr {$y0 > $final ? $final + $band : $final - $band}]
            set recovered [expr {$x0 + ($edge - $y0) * ($x - $x0) / double($y - $y0)}]
            set outside 0
        }
        set x0 $x
        set y0 $y
    }
    if {$outside} {
        error "loadstep: the output is still outside the band at the end of the record"
    }
    return [dict create initial $initial final $final minimum $minimum \
                undershoot [expr {$initial - $minimum}] recovery [expr {$recovered - $step}] \
                drift [expr {$late - $early}]]
}
