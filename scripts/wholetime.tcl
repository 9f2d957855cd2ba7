# Whole-circuit transistor time of a signoff run: the sum of the transient stop
# times of every deck under a folder that instantiates the whole controller
#   tclsh scripts/wholetime.tcl build/signoff/diopcm/spec [MAX_US]
# With MAX_US it exits non-zero when the total is larger.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
namespace eval wholetime {}

# Every .spice file under folder, at any depth
proc wholetime::decks {folder} {
    set found [glob -nocomplain -types f -directory $folder *.spice]
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[decks $child]
    }
    return [lsort $found]
}

# Returns a list of the total in seconds and the count of whole-circuit decks
# A deck counts when it instantiates the controller (an x line ending in diopcm);
# one that does but runs no transient cannot be counted, and fails.
proc wholetime::total {folder} {
    if {![file isdirectory $folder]} {
        error "wholetime: no folder $folder"
    }
    set total 0.0
    set count 0
    foreach deck [decks $folder] {
        set text [read [set handle [open $deck]]][close $handle]
        if {![regexp -line -nocase {^x\S*\s.*\sdiopcm\s*$} $text]} {
            continue
        }
        set stop [spicerun::stop_time $text]
        if {$stop <= 0} {
            error "wholetime: $deck instantiates the controller but runs no transient"
        }
        set total [expr {$total + $stop}]
        incr count
    }
    if {$count == 0} {
        error "wholetime: no deck under $folder instantiates the controller"
    }
    return [list $total $count]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2} || ([llength $argv] == 2 && ![string is double -strict [lindex $argv 1]])} {
        puts stderr "usage: tclsh scripts/wholetime.tcl FOLDER \[MAX_US\]"
        exit 2
    }
    lassign [wholetime::total [lindex $argv 0]] total count
    puts [format "whole-circuit transistor time: %.1f us in %d runs (each run's transient stop time)" \
              [expr {$total * 1e6}] $count]
    if {[llength $argv] == 2 && $total * 1e6 > [lindex $argv 1]} {
        puts stderr [format "wholetime: %.1f us is more than %s us" [expr {$total * 1e6}] [lindex $argv 1]]
        exit 1
    }
}
