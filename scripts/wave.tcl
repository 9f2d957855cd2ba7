# Waveform measurements

package require Tcl 8.6
namespace eval wave {
    namespace export read crossings settle linefit value_at mean cycles
}

# Read an ngspice wrdata file into a dict of name -> list
# wrdata writes a time (or sweep) column before every vector, so the
# names given here are those of the vectors, in the order written.
proc wave::read {path names} {
    if {![file readable $path]} {
        error "wave: no file $path"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    set width [expr {2 * [llength $names]}]
    set columns [dict create x {}]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave: $path has a line of [llength $fields] fields where $width were expected: $line"
        }
        foreach field $fields {
            # Tcl takes nan as a double, so refuse it by name
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "wave: $path has a field that is no number: $field"
            }
        }
        dict lappend columns x [lindex $fields 0]
        set index 1
        foreach name $names {
            dict lappend columns $name [lindex $fields $index]
            incr index 2
        }
        incr count
    }
    if {$count < 2} {
        error "wave: $path holds $count points"
    }
    return $columns
}

# Times where y crosses level, interpolated, for edges rise, fall or both
proc wave::crossings {xs ys level {edge both}} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "wave: crossings needs two equal lists of two or more points"
    }
    if {$edge ni {rise fall both}} {
        error "wave: unknown edge $edge"
    }
    set found {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        set rising [expr {$y0 < $level && $y1 >= $level}]
        set falling [expr {$y0 > $level && $y1 <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            lappend found [expr {$x0 + ($level - $y0) * ($x1 - $x0) / double($y1 - $y0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return $found
}

# Linear interpolation of y at x
proc wave::value_at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "wave: $x lies outside the record"
    }
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        if {$x1 >= $x} {
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return [lindex $ys end]
}

# Time-weighted mean of y between from and to
proc wave::mean {xs ys from to} {
    if {$to <= $from} {
        error "wave: mean needs a window of positive length"
    }
    set sum 0.0
    set xprev $from
    set yprev [value_at $xs $ys $from]
    foreach x $xs y $ys {
        if {$x <= $from} {
            continue
        }
        if {$x >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($y + $yprev) * ($x - $xprev)}]
        set xprev $x
        set yprev $y
    }
    set yend [value_at $xs $ys $to]
    set sum [expr {$sum + 0.5 * ($yend + $yprev) * ($to - $xprev)}]
    return [expr {$sum / ($to - $from)}]
}

# Settling time after start: the last moment y lies outside final +- band
# The band is a fraction of the step from the value at start to final.
# Returns 0 when y never leaves the band after start.
proc wave::settle {xs ys start final fraction} {
    set initial [value_at $xs $ys $start]
    set band [expr {abs($final - $initial) * $fraction}]
    if {$band <= 0} {
        error "wave: settle needs a step of nonzero size"
    }
    set last $start
    set x0 ""
    set y0 ""
    foreach x $xs y $ys {
        if {$x < $start} {
            set x0 $x
            set y0 $y
            continue
        }
        if {abs($y - $final) > $band} {
            set last $x
            set outside 1
        } elseif {[info exists outside] && $outside} {
            # Interpolate the entry into the band
            set edge [expr {$y0 > $final ? $final + $band : $final - $band}]
            if {$y != $y0} {
                set last [expr {$x0 + ($edge - $y0) * ($x - $x0) / double($y - $y0)}]
            }
            set outside 0
        }
        set x0 $x
        set y0 $y
    }
    if {[info exists outside] && $outside} {
        error "wave: y is still outside the band at the end of the record"
    }
    return [expr {$last - $start}]
}

# Least-squares line: returns {slope intercept}
proc wave::linefit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        error "wave: linefit needs two equal lists of two or more points"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "wave: linefit needs two different x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Cycles of a clock-like signal: list of {start high_end end} from rising edges
proc wave::cycles {xs ys level} {
    set rises [crossings $xs $ys $level rise]
    set falls [crossings $xs $ys $level fall]
    set found {}
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        set high_end ""
        foreach fall $falls {
            if {$fall > $start && $fall <= $end} {
                set high_end $fall
                break
            }
        }
        if {$high_end eq ""} {
            error "wave: the cycle from $start to $end has no falling edge"
        }
        lappend found [list $start $high_end $end]
    }
    return $found
}
