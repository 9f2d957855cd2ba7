# COMP slew figures

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
namespace eval slew {
    variable span 1.2
}

# Return {rise fall} in V/us from the four crossing times that a slew run printed
# Each edge must start before it ends and the falling edge must follow the rising one.
proc slew::rates {log} {
    variable span
    foreach name {rise_start rise_end fall_start fall_end} {
        set $name [spicerun::value $log $name]
    }
    if {$rise_end <= $rise_start || $fall_end <= $fall_start} {
        error "slew: an edge ends before it starts"
    }
    if {$fall_start <= $rise_end} {
        error "slew: COMP fell before it had risen"
    }
    set rise [expr {$span / (($rise_end - $rise_start) * 1e6)}]
    set fall [expr {$span / (($fall_end - $fall_start) * 1e6)}]
    return [list $rise $fall]
}

# Return the slower of the two rates
proc slew::slowest {rates} {
    if {[llength $rates] != 2} {
        error "slew: expected a rising and a falling rate, got '$rates'"
    }
    return [tcl::mathfunc::min {*}$rates]
}
