# Voltage loop figures from closed-loop records

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] cycles.tcl]
namespace eval loopfit {}

# Return {re im}, the phasor of ys at frequency over whole periods from from
# ys is read as Re(P exp(j 2 pi f t)) with t the record's own time. The
# integral is trapezoidal over the samples, so uneven steps are weighted right.
proc loopfit::tone {xs ys frequency from periods} {
    if {$frequency <= 0 || $periods < 1 || $periods != int($periods)} {
        error "loopfit: a tone needs a positive frequency and a whole number of periods"
    }
    set to [expr {$from + $periods / double($frequency)}]
    if {$from < [lindex $xs 0] || $to > [lindex $xs end]} {
        error "loopfit: the record does not cover $from to $to"
    }
    set w [expr {2 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set x0 $from
    set y0 [wave::value_at $xs $ys $from]
    set points {}
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} {
            lappend points $x $y
        }
    }
    lappend points $to [wave::value_at $xs $ys $to]
    foreach {x1 y1} $points {
        set step [expr {$x1 - $x0}]
        set real [expr {$real + 0.5 * $step * ($y0 * cos($w * $x0) + $y1 * cos($w * $x1))}]
        set imaginary [expr {$imaginary - 0.5 * $step * ($y0 * sin($w * $x0) + $y1 * sin($w * $x1))}]
        set x0 $x1
        set y0 $y1
    }
    set scale [expr {2.0 / ($to - $from)}]
    return [list [expr {$real * $scale}] [expr {$imaginary * $scale}]]
}

# Return {magnitude phase_deg} of the loop gain -y/x at frequency
# x is the injected side (the divider's top), y the returned side (VOUT).
proc loopfit::gain {xs injected returned frequency from periods} {
    lassign [tone $xs $injected $frequency $from $periods] xr xi
    lassign [tone $xs $returned $frequency $from $periods] yr yi
    set size [expr {$xr * $xr + $xi * $xi}]
    if {$size == 0} {
        error "loopfit: no injected signal at $frequency Hz"
    }
    set real [expr {-($yr * $xr + $yi * $xi) / $size}]
    set imaginary [expr {-($yi * $xr - $yr * $xi) / $size}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180 / acos(-1)}]]
}

# Return {crossover phase_margin} from loop gains at a list of frequencies
# The phase is unwrapped from the lowest frequency, where a working loop lies
# between 0 and -180 degrees. The crossover is the first fall of the magnitude
# through 1, interpolated in log frequency against log magnitude.
proc loopfit::crossover {frequencies magnitudes phases} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $magnitudes] != $count || [llength $phases] != $count} {
        error "loopfit: the crossover needs equal lists of two or more points"
    }
    set order [lsort -real -indices $frequencies]
    set fs [lmap index $order {lindex $frequencies $index}]
    set ms [lmap index $order {lindex $magnitudes $index}]
    set ps [lmap index $order {lindex $phases $index}]
    foreach value [concat $fs $ms $ps] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "loopfit: a loop gain point is no number: $value"
        }
    }
    foreach magnitude $ms {
        if {$magnitude <= 0} {
            error "loopfit: a loop gain magnitude is not positive"
        }
    }
    if {[lindex $ps 0] >= 0 || [lindex $ps 0] <= -180} {
        error "loopfit: the loop's phase at the lowest frequency is [lindex $ps 0] degrees, so its sign is wrong"
    }

    # Unwrap the phase
    set unwrapped [list [lindex $ps 0]]
    foreach phase [lrange $ps 1 end] {
        set previous [lindex $unwrapped end]
        while {$phase - $previous > 180} {
            set phase [expr {$phase - 360}]
        }
        while {$phase - $previous < -180} {
            set phase [expr {$phase + 360}]
        }
        lappend unwrapped $phase
    }

    # Interpolate the first fall through unity
    if {[lindex $ms 0] < 1} {
        error "loopfit: the loop gain is under 1 at the lowest frequency [lindex $fs 0] Hz"
    }
    for {set index 1} {$index < $count} {incr index} {
        set m0 [lindex $ms [expr {$index - 1}]]
        set m1 [lindex $ms $index]
        if {$m0 >= 1 && $m1 < 1} {
            set f0 [lindex $fs [expr {$index - 1}]]
            set f1 [lindex $fs $index]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $unwrapped [expr {$index - 1}]]
            set p1 [lindex $unwrapped $index]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [list $frequency [expr {180.0 + $phase}]]
        }
    }
    error "loopfit: the loop gain stays above 1 up to [lindex $fs end] Hz"
}

# Return {duty period count}: the mean share of each of the last count cycles that sw is high
# Cycles run between rising edges of clock.
proc loopfit::duty {xs clock sw clock_level sw_level count} {
    set edges [wave::crossings $xs $clock $clock_level rise]
    if {$count < 1 || [llength $edges] < $count + 1} {
        error "loopfit: [llength $edges] clock edges where [expr {$count + 1}] were needed"
    }
    set edges [lrange $edges end-$count end]
    set rises [wave::crossings $xs $sw $sw_level rise]
    set falls [wave::crossings $xs $sw $sw_level fall]
    set high 0.0
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set high [expr {$high + [cycles::on_time $start $end $rises $falls \
                                      [wave::value_at $xs $sw $start] $sw_level]}]
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    return [list [expr {$high / $span}] [expr {$span / $count}] $count]
}
