# Block figures for the real-number model

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] ramp.tcl]
namespace eval blockfit {}

# Return {slope intercept} of ys against xs over the xs from low to high
proc blockfit::window_fit {xs ys low high {least 5}} {
    set inside_x {}
    set inside_y {}
    foreach x $xs y $ys {
        if {$x >= $low && $x <= $high} {
            lappend inside_x $x
            lappend inside_y $y
        }
    }
    if {[llength $inside_x] < $least} {
        error "blockfit: [llength $inside_x] points between $low and $high where $least were needed"
    }
    return [wave::linefit $inside_x $inside_y]
}

# Return the first crossing of level after from, for edge rise or fall
proc blockfit::first_crossing {xs ys level edge from} {
    foreach time [wave::crossings $xs $ys $level $edge] {
        if {$time > $from} {
            return $time
        }
    }
    error "blockfit: no $edge crossing of $level after $from"
}

# Return the stage's four delays from the first pulse of hs_on
# ls_off and hs_on run from the command's rise to SW leaving the low side and
# reaching the high level; hs_off and ls_on from its fall to SW leaving the
# high level and returning from the diode level.
proc blockfit::stage_timing {xs command sw command_level high_level diode_level} {
    if {$diode_level >= 0 || $high_level <= 0} {
        error "blockfit: the diode level must be below 0 V and the high level above"
    }
    set rise [first_crossing $xs $command $command_level rise [lindex $xs 0]]
    set fall [first_crossing $xs $command $command_level fall $rise]
    set ls_off [first_crossing $xs $sw $diode_level fall $rise]
    set hs_on [first_crossing $xs $sw $high_level rise $rise]
    set hs_off [first_crossing $xs $sw $high_level fall $fall]
    set ls_on [first_crossing $xs $sw $diode_level rise $hs_off]
    if {$ls_off >= $hs_on || $hs_on >= $fall} {
        error "blockfit: SW did not leave the low side before it rose inside the pulse"
    }
    return [dict create ls_off [expr {$ls_off - $rise}] hs_on [expr {$hs_on - $rise}] \
                hs_off [expr {$hs_off - $fall}] ls_on [expr {$ls_on - $fall}]]
}

# Return {delay tau} of a delayed first-order step from baseline to final after start
# tau comes from the 10% and 90% crossings, and the delay is where a first-order
# response with that tau would have started.
proc blockfit::first_order {xs ys start baseline final} {
    set step [expr {$final - $baseline}]
    if {abs($step) < 1e-3} {
        error "blockfit: the step from $baseline to $final is too small to time"
    }
    set edge [expr {$step > 0 ? "rise" : "fall"}]
    set t10 [first_crossing $xs $ys [expr {$baseline + 0.1 * $step}] $edge $start]
    set t90 [first_crossing $xs $ys [expr {$baseline + 0.9 * $step}] $edge $t10]
    set tau [expr {($t90 - $t10) / log(9.0)}]
    return [list [expr {$t10 - $start - $tau * log(10.0 / 9.0)}] $tau]
}

# Return {ro rz cz cp} from the output admittance {re im} at a very low, a middle and a high frequency
# The admittance is 1/Ro, Cp and Rz in series with Cz, all in parallel. Ro
# comes from the lowest frequency, Cz from the middle and Rz, Cp from the high
# one, each corrected with the others' latest values.
proc blockfit::network {low middle high} {
    lassign $low f0 g0
    lassign $middle f1 y1
    lassign $high f2 y2
    if {!($f0 < $f1 && $f1 < $f2)} {
        error "blockfit: the admittance frequencies must rise"
    }
    set conductance [lindex $g0 0]
    if {$conductance <= 0} {
        error "blockfit: the output conductance is not positive: $conductance"
    }
    set w1 [expr {2 * acos(-1) * $f1}]
    set w2 [expr {2 * acos(-1) * $f2}]
    set cp 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        # Cz from the middle frequency
        lassign [inverse [expr {[lindex $y1 0] - $conductance}] [expr {[lindex $y1 1] - $w1 * $cp}]] real imaginary
        if {$imaginary >= 0} {
            error "blockfit: the series branch is not capacitive at $f1 Hz"
        }
        set cz [expr {-1.0 / ($w1 * $imaginary)}]

        # Rz and Cp from the high frequency, where Cp adds no real part
        set series_real [expr {[lindex $y2 0] - $conductance}]
        set reactance [expr {1.0 / ($w2 * $cz)}]
        set discriminant [expr {1.0 - 4.0 * $series_real ** 2 * $reactance ** 2}]
        if {$series_real <= 0 || $discriminant < 0} {
            error "blockfit: no series resistance fits at $f2 Hz"
        }
        set rz [expr {(1.0 + sqrt($discriminant)) / (2.0 * $series_real)}]
        set branch_imaginary [expr {$reactance / ($rz ** 2 + $reactance ** 2)}]
        set cp [expr {([lindex $y2 1] - $branch_imaginary) / $w2}]
    }
    if {$cp <= 0 || $rz <= 0 || $cz <= 0} {
        error "blockfit: no positive network fits (Rz $rz, Cz $cz, Cp $cp)"
    }
    return [list [expr {1.0 / $conductance}] $rz $cz $cp]
}

# Return {re im} of 1 / (re + j im)
proc blockfit::inverse {real imaginary} {
    set size [expr {$real * $real + $imaginary * $imaginary}]
    if {$size == 0} {
        error "blockfit: no inverse of zero"
    }
    return [list [expr {$real / $size}] [expr {-$imaginary / $size}]]
}

# Return {difference current} pairs, rising in REF - FB, from a record of the current over FB
# The current at FB = REF is taken off, so the pairs hold only the drive.
proc blockfit::drive_table {record reference} {
    set fbs [dict get $record x]
    set currents [dict get $record current]
    if {$reference < [lindex $fbs 0] || $reference > [lindex $fbs end]} {
        error "blockfit: the FB sweep does not reach the reference $reference V"
    }
    set balance [wave::value_at $fbs $currents $reference]
    set pairs {}
    foreach fb $fbs current $currents {
        lappend pairs [list [expr {$reference - $fb}] [expr {$current - $balance}]]
    }
    return [lsort -real -index 0 $pairs]
}

# Return {rate intercept count}: the mean line of ys against the time since each ON rise
# Only the middle of each whole ON interval after from is fitted, as the slope
# measurement does.
proc blockfit::ramp_line {xs on ys level from {least 3}} {
    set rates {}
    set intercepts {}
    foreach interval [ramp::intervals $xs $on $level $from] {
        lassign [ramp::middle $xs $interval $xs $ys] first last times values
        set start [lindex $interval 0]
        lassign [wave::linefit [lmap time $times {expr {$time - $start}}] $values] rate intercept
        lappend rates $rate
        lappend intercepts $intercept
    }
    set count [llength $rates]
    if {$count < $least} {
        error "blockfit: $count whole ramps where $least were needed"
    }
    return [list [expr {[tcl::mathop::+ {*}$rates] / $count}] \
                [expr {[tcl::mathop::+ {*}$intercepts] / $count}] $count]
}

# Return {lead width count}: MAX's rise before each ON fall after from, and its length
proc blockfit::max_timing {xs on max level from {least 3}} {
    set max_rises [wave::crossings $xs $max $level rise]
    set max_falls [wave::crossings $xs $max $level fall]
    set leads {}
    set widths {}
    foreach on_fall [wave::crossings $xs $on $level fall] {
        if {$on_fall < $from} {
            continue
        }
        set nearest ""
        foreach rise $max_rises {
            if {$nearest eq "" || abs($rise - $on_fall) < abs($nearest - $on_fall)} {
                set nearest $rise
            }
        }
        if {$nearest eq ""} {
            error "blockfit: MAX never rises"
        }
        set end ""
        foreach fall $max_falls {
            if {$fall > $nearest} {
                set end $fall
                break
            }
        }
        if {$end eq ""} {
            continue
        }
        lappend leads [expr {$on_fall - $nearest}]
        lappend widths [expr {$end - $nearest}]
    }
    set count [llength $leads]
    if {$count < $least} {
        error "blockfit: $count MAX pulses where $least were needed"
    }
    return [list [expr {[tcl::mathop::+ {*}$leads] / $count}] [expr {[tcl::mathop::+ {*}$widths] / $count}] $count]
}

# Return the mean delay from each crossing of input through reference to the next output edge
# edge is rise or fall for both; output edges are read at level.
proc blockfit::crossing_delay {xs input reference output level edge from {least 3}} {
    set difference [lmap a $input b $reference {expr {$a - $b}}]
    set outputs [wave::crossings $xs $output $level $edge]
    set delays {}
    foreach cross [wave::crossings $xs $difference 0.0 $edge] {
        if {$cross < $from} {
            continue
        }
        foreach time $outputs {
            if {$time > $cross} {
                lappend delays [expr {$time - $cross}]
                break
            }
        }
    }
    set count [llength $delays]
    if {$count < $least} {
        error "blockfit: $count $edge delays where $least were needed"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / $count}]
}

# Write the parameter file of the model; every value must be a finite number
proc blockfit::write_params {path params} {
    set lines {}
    dict for {name value} $params {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "blockfit: no parameter name: $name"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "blockfit: $name is no number: $value"
        }
        lappend lines [format "%s %.9g" $name $value]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
