# Error amplifier target against SS

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wave.tcl]

namespace eval blend {
    variable reference 0.808
    variable tracking_ss 0.5
    variable held_ss 1.6
    variable off_margin 0.6
}

# FB - SS while SS sets the target, and FB's shift between SS at REF + 0.6 V and SS held
# The sweep must rise in SS and cover every level read, so that no figure comes
# from an extrapolated or reordered record.
proc blend::figures {levels targets} {
    variable reference
    variable tracking_ss
    variable held_ss
    variable off_margin
    if {[llength $levels] != [llength $targets]} {
        error "blend: SS and FB lists differ in length"
    }
    foreach previous [lrange $levels 0 end-1] next [lrange $levels 1 end] {
        if {$next <= $previous} {
            error "blend: SS does not rise at $next V"
        }
    }
    set off_ss [expr {$reference + $off_margin}]
    foreach level [list $tracking_ss $off_ss $held_ss] {
        if {$level < [lindex $levels 0] - 1e-9 || $level > [lindex $levels end] + 1e-9} {
            error "blend: the sweep from [lindex $levels 0] to [lindex $levels end] V misses SS = $level V"
        }
    }

    set tracking [wave::value_at $levels $targets $tracking_ss]
    set off [wave::value_at $levels $targets $off_ss]
    set held [wave::value_at $levels $targets $held_ss]
    return [dict create \
        ss_track_mv [expr {1000.0 * ($tracking - $tracking_ss)}] \
        ss_off_shift_mv [expr {1000.0 * ($off - $held)}] \
        fb_held_v $held]
}

# Refuse a run whose operating points fell back to a transient
# ngspice reports such a point as converged, but the amplifier's loop can still
# be settling after its 10 us, and FB then reads millivolts off.
proc blend::check_log {path} {
    if {![file readable $path]} {
        error "blend: no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set count [regexp -all -line {Transient op started} $text]
    if {$count > 0} {
        error "blend: $count operating points fell back to a transient in [file tail $path]"
    }
    return 1
}

# Read the sweep that the deck wrote and print the figures
proc blend::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "blend: SIGNOFF_DIR is not set"
    }
    blend::check_log [file join $::env(SIGNOFF_DIR) run.log]
    set path [file join $::env(SIGNOFF_DIR) err_amp_blend.dat]
    puts "err_amp_blend: reading [file tail $path]"
    set columns [wave::read $path {fb}]
    set result [blend::figures [dict get $columns x] [dict get $columns fb]]
    puts [format "ss_track_mv = %.3f" [dict get $result ss_track_mv]]
    puts [format "ss_off_shift_mv = %.4f" [dict get $result ss_off_shift_mv]]
    puts [format "fb_held_v = %.5f" [dict get $result fb_held_v]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {blend::main} message]} {
        puts stderr "err_amp_blend: $message"
        exit 1
    }
}
