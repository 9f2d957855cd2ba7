# Sense amplifier DC transfer

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wave.tcl]

namespace eval sense {}

# Fit VSNS - VSNR against SNSP - SNSN over the linear window
# The amplifier only sinks, so a part with a positive offset reads zero near
# zero input. The offset is therefore the input-axis intercept of the line
# fitted where the loop conducts, never the output at zero input.
proc sense::transfer {inputs outputs {low 0.005} {high 0.040}} {
    if {[llength $inputs] != [llength $outputs]} {
        error "sense: input and output lists differ in length"
    }
    set xs {}
    set ys {}
    foreach x $inputs y $outputs {
        if {$x >= $low - 1e-6 && $x <= $high + 1e-6} {
            lappend xs $x
            lappend ys $y
        }
    }
    if {[llength $xs] < 5} {
        error "sense: only [llength $xs] points lie between $low and $high V"
    }
    set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    if {$span < 0.8 * ($high - $low)} {
        error "sense: the sweep covers $span V of the $low to $high V window"
    }
    lassign [wave::linefit $xs $ys] gain intercept
    if {$gain <= 0.1} {
        error "sense: no usable gain ($gain V/V)"
    }
    return [dict create gain $gain intercept_v $intercept offset_mv [expr {-1000.0 * $intercept / $gain}]]
}

# Read the sweep that the deck wrote and print the figures
proc sense::dc_main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "sense: SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) sense_sweep.txt]
    puts "sense_dc: reading [file tail $path]"
    set columns [wave::read $path {input output}]
    set result [sense::transfer [dict get $columns input] [dict get $columns output]]
    foreach name {gain offset_mv intercept_v} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sense::dc_main} message]} {
        puts stderr "sense_dc: $message"
        exit 1
    }
}
