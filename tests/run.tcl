#!/usr/bin/env tclsh
# Own tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
set ::scratch [file join $root build tests]
file delete -force $::scratch
file mkdir $::scratch

# Read the listed misses: cases that fail and stay in
set misses {}
set listed [file join $root tests known_misses]
if {[file exists $listed]} {
    foreach line [split [read [set handle [open $listed]]][close $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
}

# Run every test file
set broken {}
foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "tests: [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "tests: [file tail $file] stopped: $message"
        lappend broken [file tail $file]
    }
}

# Count, keeping listed misses out of the verdict
set passed 0
set failed 0
set unexpected $broken
foreach {name ok} $::results {
    if {$ok} {
        incr passed
    } else {
        incr failed
        if {$name in $misses} {
            puts "tests: listed miss: $name"
        } else {
            lappend unexpected $name
        }
    }
}
incr failed [llength $broken]
if {[llength $unexpected]} {
    puts "tests: failures not listed: $unexpected"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
