#!/usr/bin/env tclsh
# Netlist xschem leaves

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build xschem]
file mkdir $out

# Give xschem a user folder, because parallel runs without one can exit with no netlist
if {![info exists env(HOME)] || $env(HOME) eq "" || ![file writable $env(HOME)]} {
    set env(HOME) [file join $root build home]
}
file mkdir [file join $env(HOME) .xschem]

set failed 0
foreach cell $argv {
    set schematic [file join $root xschem $cell.sch]
    set netlist [file join $out $cell.spice]
    file delete -force $netlist
    puts "netlist: $cell"
    if {[catch {exec xschem --rcfile [file join $root xschem xschemrc] -n -s -q -x \
                    --tcl {set undo_type memory; set top_is_subckt 1} \
                    -o $out $schematic 2>@1} message]} {
        puts "netlist: xschem failed on $cell: $message"
    }
    if {![file exists $netlist]} {
        puts "netlist: no netlist for $cell"
        incr failed
        continue
    }

    # Reject a netlist that lost its subcircuit line
    set text [read [set handle [open $netlist]]][close $handle]
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts "netlist: $cell.spice has no .subckt $cell"
        file delete $netlist
        incr failed
    }
}
exit [expr {$failed > 0}]
