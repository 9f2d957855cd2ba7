#!/usr/bin/env tclsh
# Progress of a signoff sim run

# Print the new lines of every bench log under a run folder while a process lives
# Usage: tclsh scripts/follow.tcl FOLDER PID. Logs older than this script's
# start belong to an earlier run and are skipped.
proc follow {folder process {poll_ms 5000} {polls 17280}} {
    set started [clock seconds]
    set offsets [dict create]
    for {set count 0} {$count < $polls} {incr count} {
        set alive [file exists /proc/$process]
        foreach log [lsort [glob -nocomplain -directory $folder spec/*/*/command.log]] {
            if {[catch {file mtime $log} changed] || $changed < $started} {
                continue
            }
            set offset [expr {[dict exists $offsets $log] ? [dict get $offsets $log] : 0}]
            if {[file size $log] < $offset} {
                set offset 0
            }
            set handle [open $log]
            seek $handle $offset
            set text [read $handle]
            close $handle
            set complete [string range $text 0 [string last \n $text]]
            dict set offsets $log [expr {$offset + [string length $complete]}]
            set where [join [lrange [file split $log] end-2 end-1] " "]
            foreach line [split [string trimright $complete \n] \n] {
                if {$line ne ""} {
                    puts "$where: $line"
                }
            }
        }
        flush stdout
        if {!$alive} {
            return
        }
        after $poll_ms
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]} {
        puts stderr "follow: give the run folder and the process id of signoff"
        exit 2
    }
    puts "follow: bench logs under [lindex $argv 0]"
    follow {*}$argv
}
