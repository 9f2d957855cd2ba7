# COMP slew figures

source [file join $root scripts slew.tcl]

proc slew_case {name} {
    set handle [open [file join $::root tests cases slew_$name.txt]]
    set text [read $handle]
    close $handle
    return $text
}

# 1.2 V in 1.2 us rising and in 2.4 us falling
case slew_known_rates {
    lassign [slew::rates [slew_case known]] rise fall
    puts [format "  rising %.4f, falling %.4f V/us" $rise $fall]
    expr {[near $rise 1.0 1e-3] && [near $fall 0.5 1e-3]}
}

# Slower edge in either order
case slew_slowest_either_order {
    expr {[slew::slowest {1.0 0.5}] == 0.5 && [slew::slowest {0.5 1.0}] == 0.5}
}

case_fails slew_edge_swapped {slew::rates [slew_case swapped]} {ends before it starts}
case_fails slew_fall_before_rise {slew::rates [slew_case fall_first]} {fell before it had risen}
case_fails slew_measure_failed {slew::rates [slew_case missing]} {no value fall_end}
case_fails slew_garbled_number {slew::rates [slew_case garbled]} {not a number}
case_fails slew_one_rate {slew::slowest {0.5}} {expected a rising and a falling rate}
