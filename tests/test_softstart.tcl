# Soft-start figures

source [file join $root scripts softstart.tcl]

# Build a record on a 0.5 us grid from a proc that gives each vector at time t
proc softstart_record {name vectors} {
    set path [file join $::scratch softstart_$name.dat]
    set handle [open $path w]
    for {set index 0} {$index <= 1600} {incr index} {
        set t [expr {$index * 0.5e-6}]
        set fields {}
        foreach value [$vectors $t] {
            lappend fields $t $value
        }
        puts $handle [join $fields " "]
    }
    close $handle
    return $path
}

# Known waveforms of every vector that the deck writes
# RUN rises at 20 us and SS then climbs at 4 mV/us, so it meets REF at
# 222 us. The grid puts RUN's crossing at 19.75 us, which gives 202.25 us. VIN goes 2.0 to 3.2 V and back at 4 mV/us, and VGOOD steps to VIN at
# 2.75 V going up and back to 0 at 2.65 V going down. The follower sits 3, -5
# and 1 mV off FB in its three windows. The dip leaves SS 4 mV above FB.
proc known_vectors {t} {
    set us [expr {$t * 1e6}]
    set run [expr {$us < 20 ? 0.0 : 1.8}]
    set ss_ramp [expr {$us < 20 ? 0.0 : min(0.004 * ($us - 20), 3.0)}]
    if {$us < 100} {
        set fb 0.05
        set offset 0.003
    } elseif {$us < 200} {
        set fb 0.4
        set offset -0.005
    } else {
        set fb 0.8
        set offset 0.001
    }
    if {$us < 20} {
        set vin 2.0
    } elseif {$us < 320} {
        set vin [expr {2.0 + 0.004 * ($us - 20)}]
    } elseif {$us < 340} {
        set vin 3.2
    } elseif {$us < 640} {
        set vin [expr {3.2 - 0.004 * ($us - 340)}]
    } else {
        set vin 2.0
    }
    set good [expr {($us < 330 && $vin >= 2.75) || ($us >= 330 && $vin > 2.65) ? $vin : 0.0}]
    list 0.808 $run $ss_ramp 8e-6 [expr {$fb + $offset}] $fb 9e-6 $vin $good 0.5 0.604 0.6
}

case softstart_known_ramp {
    lassign [softstart::ramp {0 10e-6 19.999e-6 20.001e-6 222e-6 800e-6} {0 0 0 1.8 1.8 1.8} \
                 {0 0 0 0.000004 0.808 3.12} {0.808 0.808 0.808 0.808 0.808 0.808}] time slope top
    puts [format "  %.3f us, %.5f V/us, top %.3f V" $time $slope $top]
    expr {[near $time 202 1e-6] && [near $slope 0.004 1e-6] && [near $top 3.12 1e-9]}
}

# A ramp twice as steep reads half the time and twice the slope
case softstart_double_slope {
    lassign [softstart::ramp {0 19.999e-6 20.001e-6 121e-6 800e-6} {0 0 1.8 1.8 1.8} {0 0 0.000008 0.808 5.0} \
                 {0.808 0.808 0.808 0.808 0.808}] time slope
    expr {[near $time 101 1e-6] && [near $slope 0.008 1e-6]}
}

# SS kicked below zero when RUN rises still counts from RUN's rise
case softstart_kick_counted {
    lassign [softstart::ramp {0 19.999e-6 20.001e-6 21e-6 30e-6 232e-6} {0 0 1.8 1.8 1.8 1.8} \
                 {0 0 0 -0.03 0.0 0.808} {0.808 0.808 0.808 0.808 0.808 0.808}] time
    near $time 212 1e-6
}

case_fails softstart_falling_ramp {
    softstart::ramp {0 20e-6 222e-6} {0 1.8 1.8} {0 0 -0.808} {0.808 0.808 0.808}
} {never reaches REF}
case_fails softstart_run_stays_low {
    softstart::ramp {0 20e-6 222e-6} {0 0 0} {0 0 0.9} {0.808 0.808 0.808}
} {RUN never rises}
case_fails softstart_run_twice {
    softstart::ramp {0 20e-6 30e-6 40e-6 222e-6} {0 1.8 0 1.8 1.8} {0 0 0 0 0.9} {0.808 0.808 0.808 0.808 0.808}
} {rises 2 times}
case_fails softstart_starts_high {
    softstart::ramp {0 20e-6 222e-6} {0 1.8 1.8} {0.5 0.5 0.9} {0.808 0.808 0.808}
} {stands at 0.5 V}

# Thresholds up and down, and chatter refused
case softstart_known_thresholds {
    lassign [softstart::thresholds {0 1 2 3 4 5 6} {2.0 2.7 2.8 3.2 2.7 2.6 2.0} {0 0 2.8 3.2 2.7 0 0}] rise fall
    puts [format "  rising %.4f V, falling %.4f V" $rise $fall]
    expr {$rise > 2.7 && $rise < 2.8 && $fall > 2.6 && $fall < 2.7}
}
case_fails softstart_chatter {
    softstart::thresholds {0 1 2 3 4 5} {2.7 2.8 2.8 2.8 2.8 2.7} {0 2.8 0 2.8 2.8 0}
} {rises 2 and falls 2 times}
case_fails softstart_never_good {
    softstart::thresholds {0 1 2} {2.0 3.2 2.0} {0 0 0}
} {rises 0 and falls 0 times}

# Offsets keep their sign, and the worst is the largest in size
case softstart_known_offsets {
    lassign [softstart::offsets {0 1 2 3 4 5} {0.053 0.053 0.395 0.395 0.801 0.801} {0.05 0.05 0.4 0.4 0.8 0.8} \
                 {{0 1} {2 3} {4 5}} {0.05 0.4 0.8}] worst means
    expr {[near $worst -5 1e-6] && [near [lindex $means 0] 3 1e-6] && [near [lindex $means 2] 1 1e-6]}
}
case_fails softstart_fb_misplaced {
    softstart::offsets {0 1} {0.5 0.5} {0.5 0.5} {{0 1}} {0.05}
} {FB is 0.5 V}

case softstart_gap {
    near [softstart::gap {0 1 2} {1.5 0.62 0.61} {0.6 0.6 0.6} 1.5] 15 1e-6
}
case softstart_current {
    near [softstart::current {0 1 2} {8e-6 9e-6 10e-6} {0 2}] 9 1e-9
}
case_fails softstart_current_reversed {
    softstart::current {0 1 2} {-8e-6 -8e-6 -8e-6} {0 2}
} {reads -8}

# The whole record
case softstart_known_record {
    set figures [softstart::measure [softstart_record known known_vectors]]
    dict for {name value} $figures {
        puts "  $name = $value"
    }
    expr {[near [dict get $figures ss_time_us] 202.25 1e-4] && [near [dict get $figures ss_slope_v_us] 0.004 1e-4]
          && [near [dict get $figures ss_top_v] 3.0 1e-9]
          && abs([dict get $figures uv_rise_v] - 2.75) < 0.003 && abs([dict get $figures uv_fall_v] - 2.65) < 0.003
          && [near [dict get $figures follow_offset_mv] -5 1e-6] && [near [dict get $figures dip_follow_mv] 4 1e-6]
          && [near [dict get $figures vin_current_ua] 9 1e-6]}
}

# Inputs that must be refused
case_fails softstart_missing {softstart::measure [file join $root tests cases softstart_absent.dat]} {no file}
case_fails softstart_text {softstart::measure [file join $root tests cases softstart_text.dat]} {no number}
case_fails softstart_columns {softstart::measure [file join $root tests cases softstart_columns.dat]} {fields}

# A run that stopped at 400 us
proc short_vectors {t} {
    known_vectors [expr {$t / 2.0}]
}
case_fails softstart_short_record {
    set path [softstart_record short short_vectors]
    set handle [open $path]
    set lines [lrange [split [read $handle] \n] 0 800]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    softstart::measure $path
} {record ends}
