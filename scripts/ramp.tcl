# Compensation ramp rate

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
namespace eval ramp {
    variable low 0.2
    variable high 0.8
}

# Return {start end} of each whole ON-high interval that starts at or after from
proc ramp::intervals {xs on level from} {
    set rises [wave::crossings $xs $on $level rise]
    set falls [wave::crossings $xs $on $level fall]
    set found {}
    foreach start $rises {
        if {$start < $from} {
            continue
        }
        set end ""
        foreach fall $falls {
            if {$fall > $start} {
                set end $fall
                break
            }
        }
        if {$end eq ""} {
            break
        }
        lappend found [list $start $end]
    }
    return $found
}

# Return {first last xlist ylist}: the middle of interval, from low to high of
# its length, and the samples of xlist and ylist that lie inside it
proc ramp::middle {xs interval xlist ylist} {
    variable low
    variable high
    lassign $interval start end
    set first [expr {$start + $low * ($end - $start)}]
    set last [expr {$start + $high * ($end - $start)}]
    set inside_x {}
    set inside_y {}
    foreach x $xs u $xlist v $ylist {
        if {$x >= $first && $x <= $last} {
            lappend inside_x $u
            lappend inside_y $v
        }
    }
    if {[llength $inside_x] < 5} {
        error "ramp: [llength $inside_x] samples in the ramp from $first to $last"
    }
    return [list $first $last $inside_x $inside_y]
}

# Return the rising slope of ys in each whole ON-high interval that starts at or after from
# ON rises at the UL crossing and falls at the UH crossing, so each interval
# holds one charging ramp. Only its middle part, from low to high of its
# length, is fitted, which keeps the summer's recovery from the discharge and
# the comparator delay at UH out of the line.
proc ramp::slopes {xs on ys level from} {
    set found {}
    foreach interval [intervals $xs $on $level $from] {
        lassign [middle $xs $interval $xs $ys] first last times values
        lappend found [lindex [wave::linefit $times $values] 0]
    }
    return $found
}

# Return the summed signal's excess over its own ramp at blank after each ON rise
# In each whole ON-high interval after from, sum is fitted as a line in ramp
# over the middle of the interval, and the excess is sum less that line, at
# blank seconds after the rise. One value per interval, in order.
proc ramp::excess {xs on sums ramps level from blank} {
    set found {}
    foreach interval [intervals $xs $on $level $from] {
        lassign [middle $xs $interval $ramps $sums] first last rampValues sumValues
        set at [expr {[lindex $interval 0] + $blank}]
        if {$at >= $first} {
            error "ramp: blanking ends inside the fitted part of the ramp"
        }
        lassign [wave::linefit $rampValues $sumValues] gain offset
        set expected [expr {$gain * [wave::value_at $xs $ramps $at] + $offset}]
        lappend found [expr {[wave::value_at $xs $sums $at] - $expected}]
    }
    return $found
}

# Return the value of largest magnitude in values, refusing fewer than least
proc ramp::largest {values least} {
    if {[llength $values] < $least} {
        error "ramp: [llength $values] whole ramps where $least were needed"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Return the lowest of slopes, refusing fewer than least
proc ramp::lowest {slopes least} {
    if {[llength $slopes] < $least} {
        error "ramp: [llength $slopes] whole ramps where $least were needed"
    }
    return [tcl::mathfunc::min {*}$slopes]
}

# Return a dict of the summed and bare ramp rates in V/us from a wrdata file of on, sum and ramp
# rate and ramp_rate are the lowest over the whole ramps after from,
# rate_mean is the mean rate of the summed signal, and excess and rise_excess
# (V) are the summed signal's excess with the largest magnitude at blank after
# the ON rise and at the rise itself.
proc ramp::measure {path level from {least 3} {blank 70e-9}} {
    set record [wave::read $path {on sum ramp}]
    set xs [dict get $record x]
    set on [dict get $record on]
    set sums [slopes $xs $on [dict get $record sum] $level $from]
    set ramps [slopes $xs $on [dict get $record ramp] $level $from]
    set total 0.0
    foreach slope $sums {
        set total [expr {$total + $slope}]
    }
    return [dict create \
        rate [expr {[lowest $sums $least] * 1e-6}] \
        ramp_rate [expr {[lowest $ramps $least] * 1e-6}] \
        rate_mean [expr {$total / [llength $sums] * 1e-6}] \
        excess [largest [excess $xs $on [dict get $record sum] [dict get $record ramp] $level $from $blank] $least] \
        rise_excess [largest [excess $xs $on [dict get $record sum] [dict get $record ramp] $level $from 0.0] $least] \
        count [llength $sums]]
}
