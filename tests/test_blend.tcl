# Error amplifier blend figures

source [file join $root benches err_amp_blend.tcl]

# Write a sweep of FB = SS - shift below the knee and REF + offset above it,
# in the deck's two-column wrdata form
proc blend_sweep {name shift offset {from 0.45} {to 1.6}} {
    set lines {}
    for {set index 0} {$from + $index * 0.005 <= $to + 1e-9} {incr index} {
        set ss [expr {$from + $index * 0.005}]
        set fb [expr {min($ss - $shift, 0.808 + $offset)}]
        lappend lines [format " %.10e  %.10e " $ss $fb]
    }
    return [scratch $name [join $lines \n]\n]
}

# Run the post script in a folder holding the given sweep and log
proc blend_post {folder sweep log} {
    file mkdir $folder
    if {$sweep ne ""} {
        file copy -force $sweep [file join $folder err_amp_blend.dat]
    }
    if {$log ne ""} {
        set handle [open [file join $folder run.log] w]
        puts -nonewline $handle $log
        close $handle
    }
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::root benches err_amp_blend.tcl] 2>@1} output]} {
        set status 1
    }
    return [list $status $output]
}

proc blend_figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# FB 25 mV under SS, and a 0.2 mV step in the held level between REF + 0.6 V and 1.6 V
case blend_known_tracking {
    set columns [wave::read [blend_sweep blend_known.dat 0.025 0.0] {fb}]
    set result [blend::figures [dict get $columns x] [dict get $columns fb]]
    puts [format "  track %.3f mV, shift %.4f mV" [dict get $result ss_track_mv] [dict get $result ss_off_shift_mv]]
    expr {[near [dict get $result ss_track_mv] -25.0 1e-6] && abs([dict get $result ss_off_shift_mv]) < 1e-6}
}

# FB above SS reads positive, so a swapped sign cannot pass as tracking
case blend_sign_of_tracking {
    set columns [wave::read [blend_sweep blend_above.dat -0.012 0.0] {fb}]
    set result [blend::figures [dict get $columns x] [dict get $columns fb]]
    near [dict get $result ss_track_mv] 12.0 1e-6
}

# FB that still moves above REF + 0.6 V: 1 mV per 0.1 V of SS gives -1.92 mV
case blend_known_shift {
    set levels {}
    set targets {}
    for {set index 0} {$index <= 230} {incr index} {
        set ss [expr {0.45 + $index * 0.005}]
        lappend levels $ss
        lappend targets [expr {$ss < 0.8 ? $ss - 0.02 : 0.78 + 0.01 * $ss}]
    }
    set result [blend::figures $levels $targets]
    near [dict get $result ss_off_shift_mv] -1.92 1e-6
}

# A whole run through the post script prints both figures
case blend_post_prints {
    lassign [blend_post [file join $::scratch blend_good] [blend_sweep blend_good.dat 0.02 0.0] "Note: done\n"] \
        status output
    expr {$status == 0 && [near [blend_figure $output ss_track_mv] -20.0 1e-4]
          && [near [blend_figure $output ss_off_shift_mv] 0.0 1e-9]}
}

case_fails blend_short_sweep {
    set columns [wave::read [blend_sweep blend_short.dat 0.02 0.0 0.45 1.2] {fb}]
    blend::figures [dict get $columns x] [dict get $columns fb]
} {misses SS = 1.408}

case_fails blend_falling_sweep {
    blend::figures {0.5 0.4 1.6} {0.48 0.38 0.81}
} {does not rise}

case_fails blend_lists_differ {
    blend::figures {0.45 0.5 1.6} {0.43 0.48}
} {differ in length}

case_fails blend_garbled_sweep {
    wave::read [scratch blend_garbled.dat " 4.5e-01  4.3e-01 \n 5.0e-01  nan \n"] {fb}
} {no number}

case_fails blend_transient_fallback {
    blend::check_log [scratch blend_fallback.log "Note: Starting dynamic gmin stepping\nNote: Transient op started\n"]
} {fell back to a transient}

case blend_post_missing_sweep {
    lassign [blend_post [file join $::scratch blend_nosweep] "" "Note: done\n"] status output
    expr {$status == 1 && [string match "*no file*" $output]}
}

case blend_post_missing_log {
    lassign [blend_post [file join $::scratch blend_nolog] [blend_sweep blend_nolog.dat 0.02 0.0] ""] status output
    expr {$status == 1 && [string match "*no log*" $output]}
}
