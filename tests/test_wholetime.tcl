# Whole-circuit transistor time of a run folder

source [file join $root scripts wholetime.tcl]

# Count the two controller decks and leave the block deck out
set cases [file join $root tests cases wholetime]
case wholetime_sum {
    lassign [wholetime::total $cases] total count
    expr {[near $total 27.5e-6] && $count == 2}
}

# Refuse a missing folder, a folder with no controller, and a controller deck with no transient
case_fails wholetime_missing {wholetime::total [file join $::scratch none]} {no folder}
case_fails wholetime_no_controller {wholetime::total [file join $cases osc]} {no deck}
case_fails wholetime_no_transient {
    file mkdir [file join $::scratch wholetime]
    set handle [open [file join $::scratch wholetime op.spice] w]
    puts $handle "* op\nxdut vin 0 vdd18 snsp snsn ref fb trim0 trim1 trim2 trim3 clk rst_n hs_on comp diopcm\n.op\n"
    close $handle
    wholetime::total [file join $::scratch wholetime]
} {runs no transient}
