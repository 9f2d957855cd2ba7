# Soft-start measurements

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
namespace eval softstart {
    # Vectors of soft_start.dat, in the order that benches/soft_start.spice writes them
    variable names {ref run ss_ramp i_ramp ss_follow fb_follow i_follow vin_uv vgood ss_uv ss_dip fb_dip}

    # Times of the deck's stimulus, in seconds
    variable follow_windows {{80e-6 100e-6} {180e-6 200e-6} {280e-6 300e-6}}
    variable follow_levels {0.05 0.4 0.8}
    variable dip_time 43e-6
    variable low_run_window {20e-6 100e-6}
    variable high_run_window {600e-6 799e-6}
    variable slope_start 0.2
}

# Return {time_us slope_v_us top_v} of the ramp that starts at RUN's rise
proc softstart::ramp {xs run ss ref} {
    variable slope_start
    set high [tcl::mathfunc::max {*}$run]
    set low [tcl::mathfunc::min {*}$run]
    if {$high - $low < 0.5} {
        error "softstart: RUN never rises (it spans $low to $high V)"
    }
    set rises [wave::crossings $xs $run [expr {($high + $low) / 2.0}] rise]
    if {[llength $rises] != 1} {
        error "softstart: RUN rises [llength $rises] times where once was expected"
    }
    set start [lindex $rises 0]

    # Require SS to start from FB at 0 V
    set initial [wave::value_at $xs $ss $start]
    if {$initial > 0.5 * $slope_start} {
        error "softstart: SS stands at $initial V when RUN rises"
    }
    set level [wave::value_at $xs $ref $start]

    # Find the first crossings after RUN's rise
    set ss_after {}
    set xs_after {}
    foreach x $xs y $ss {
        if {$x >= $start} {
            lappend xs_after $x
            lappend ss_after $y
        }
    }
    set passed [wave::crossings $xs_after $ss_after $level rise]
    if {![llength $passed]} {
        error "softstart: SS never reaches REF ($level V) after RUN rises"
    }
    set reached [lindex $passed 0]
    set begun [lindex [wave::crossings $xs_after $ss_after $slope_start rise] 0]
    if {$begun eq "" || $begun >= $reached} {
        error "softstart: SS does not pass $slope_start V before REF"
    }

    set time_us [expr {($reached - $start) * 1e6}]
    set slope [expr {($level - $slope_start) / (($reached - $begun) * 1e6)}]
    return [list $time_us $slope [lindex $ss end]]
}

# Return {rise fall}: VIN where the decision rises and falls through half of VIN
# The record must hold one slow ramp up and one down, so more than one edge
# each way is chatter and is refused.
proc softstart::thresholds {xs vin decision} {
    set difference {}
    foreach v $vin d $decision {
        lappend difference [expr {$d - 0.5 * $v}]
    }
    set rises [wave::crossings $xs $difference 0.0 rise]
    set falls [wave::crossings $xs $difference 0.0 fall]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "softstart: the decision rises [llength $rises] and falls [llength $falls] times where once each was expected"
    }
    if {[lindex $falls 0] <= [lindex $rises 0]} {
        error "softstart: the decision falls before it rises"
    }
    return [list [wave::value_at $xs $vin [lindex $rises 0]] [wave::value_at $xs $vin [lindex $falls 0]]]
}

# Return the mean of SS - FB in mV over each window, and the worst of them
proc softstart::offsets {xs ss fb windows levels} {
    set difference {}
    foreach s $ss f $fb {
        lappend difference [expr {$s - $f}]
    }
    set worst 0.0
    set means {}
    foreach window $windows level $levels {
        lassign $window from to
        set mean_fb [wave::mean $xs $fb $from $to]
        if {abs($mean_fb - $level) > 0.02} {
            error "softstart: FB is $mean_fb V where $level V was expected"
        }
        set mean [expr {1e3 * [wave::mean $xs $difference $from $to]}]
        lappend means $mean
        if {abs($mean) > abs($worst)} {
            set worst $mean
        }
    }
    return [list $worst $means]
}

# Return SS - FB in mV at time
proc softstart::gap {xs ss fb time} {
    expr {1e3 * ([wave::value_at $xs $ss $time] - [wave::value_at $xs $fb $time])}
}

# Return the mean current in uA over window, which must flow into the block
proc softstart::current {xs current window} {
    lassign $window from to
    set mean [expr {1e6 * [wave::mean $xs $current $from $to]}]
    if {$mean <= 0} {
        error "softstart: the block's VIN current reads $mean uA"
    }
    return $mean
}

# Read the deck's record and return its figures as a dict
proc softstart::measure {path} {
    variable names
    variable follow_windows
    variable follow_levels
    variable dip_time
    variable low_run_window
    variable high_run_window
    set data [wave::read $path $names]
    set xs [dict get $data x]
    if {[lindex $xs end] < [lindex $high_run_window 1]} {
        error "softstart: the record ends at [lindex $xs end] s"
    }

    lassign [ramp $xs [dict get $data run] [dict get $data ss_ramp] [dict get $data ref]] time slope top
    lassign [thresholds $xs [dict get $data vin_uv] [dict get $data vgood]] rise fall
    lassign [offsets $xs [dict get $data ss_follow] [dict get $data fb_follow] \
                 $follow_windows $follow_levels] offset means
    set dip [gap $xs [dict get $data ss_dip] [dict get $data fb_dip] $dip_time]
    set low_run [current $xs [dict get $data i_follow] $low_run_window]
    set high_run [current $xs [dict get $data i_ramp] $high_run_window]

    dict create ss_time_us $time ss_slope_v_us $slope ss_top_v $top uv_rise_v $rise uv_fall_v $fall \
        follow_offset_mv $offset follow_offsets_mv $means dip_follow_mv $dip \
        vin_current_ua [expr {max($low_run, $high_run)}] vin_current_low_run_ua $low_run \
        vin_current_high_run_ua $high_run
}
