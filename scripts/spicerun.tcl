# ngspice runs for command benches

package require Tcl 8.6
namespace eval spicerun {
    # Poll a running ngspice every 2 s, report about once a minute, pace transients from 20 us
    # The count bounds the polling loop (a day); a longer run is still waited for.
    variable poll_ms 2000
    variable polls 43200
    variable report_ms 60000
    variable ticks 100
    variable paced_from 20e-6
    catch {set ticks [exec getconf CLK_TCK]}
}

# The header and netlist that signoff hands a command bench
proc spicerun::inputs {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || ![file exists $env($name)]} {
            error "spicerun: $name is not set or names no file; run this bench through signoff"
        }
    }
    return [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)]
}

# Write a deck around body and start ngspice on it in folder; returns a handle for finish
proc spicerun::start {folder name body} {
    lassign [inputs] header netlist
    set deck [file join $folder $name.spice]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle ".include \"$header\""
    puts $handle ".include \"$netlist\""
    puts $handle [paced $body]
    puts $handle ".end"
    close $handle
    set stop [stop_time $body]
    if {$stop > 0} {
        puts [format "spicerun: %s, %.4g us" $name [expr {$stop * 1e6}]]
    } else {
        puts "spicerun: $name"
    }

    # Start ngspice in the run folder, so that a deck can name its own files without
    # a path: ngspice lowercases some paths (wrnodev, a model's strings in a subcircuit).
    # Open the pipeline for writing, because Tcl refuses to read one whose output is redirected.
    # stdbuf unbuffers ngspice's output, so that its progress reaches the log while it runs.
    set deck [file normalize $deck]
    set log [file normalize $log]
    set here [pwd]
    cd $folder
    set failed [catch {open [list | stdbuf -o0 ngspice -b $deck >& $log] w} channel]
    cd $here
    if {$failed} {
        error "spicerun: ngspice did not start for $name: $channel"
    }
    return [list $name $log $channel $stop [clock milliseconds]]
}

# The longest transient that a deck's body runs, in seconds, or 0
proc spicerun::stop_time {body} {
    set stop 0.0
    foreach {line step end} [regexp -all -inline -line -nocase {^\s*tran\s+(\S+)\s+(\S+)} $body] {
        set stop [expr {max($stop, [seconds $end])}]
    }
    return $stop
}

# A SPICE number with its scale suffix, such as 75u or 2.2e-6
proc spicerun::seconds {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "spicerun: no number in '$text'"
    }
    set suffix [string tolower $suffix]
    foreach {key scale} $scales {
        if {[string match $key* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    if {$suffix ne "" && ![string match s* $suffix]} {
        error "spicerun: unknown scale in '$text'"
    }
    return [expr {double($number)}]
}

# Return body with a progress line echoed every tenth of each long transient
# ngspice's own progress output is switched off (norefvalue), so breakpoints
# pause the run, echo the time reached and resume it. A transient that the body
# stops itself (a 'stop when' line just before it) is left to the body, which
# resumes it with onward.
proc spicerun::paced {body} {
    variable paced_from
    set lines {}
    set previous ""
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*tran\s+\S+\s+(\S+)} $line -> end] || [seconds $end] < $paced_from
                || [regexp -nocase {^\s*stop\s+when\y} $previous]} {
            lappend lines $line
            set previous $line
            continue
        }
        lappend lines {*}[onward [seconds $end] 0 $line]
        set previous $line
    }
    return [join $lines \n]
}

# The lines that run a transient on to stop seconds, echoing every tenth after from
# With first, the transient's own line, they start it; without, they resume a
# transient that the body had paused.
proc spicerun::onward {stop from {first ""}} {
    set marks {}
    for {set index 1} {$index < 10} {incr index} {
        set mark [expr {$stop * $index / 10.0}]
        if {$mark > $from} {
            lappend marks [format %.6g [expr {$mark * 1e6}]]
        }
    }
    set total [format %.6g [expr {$stop * 1e6}]]
    if {[llength $marks] == 0} {
        return [expr {$first eq "" ? [list resume] : [list $first]}]
    }
    set lines [list "stop when time > [lindex $marks 0]u" [expr {$first eq "" ? "resume" : $first}]]
    foreach mark $marks next [lrange $marks 1 end] {
        lappend lines "delete all" "echo \"spicerun: $mark of $total us\""
        if {$next ne ""} {
            lappend lines "stop when time > ${next}u"
        }
        lappend lines "resume"
    }
    return $lines
}

# The last time that a paced run echoed, in seconds, or -1
proc spicerun::reached {text} {
    set marks [regexp -all -inline {spicerun: ([0-9.e+-]+) of [0-9.e+-]+ us} $text]
    if {[llength $marks] == 0} {
        return -1
    }
    return [expr {[lindex $marks end] * 1e-6}]
}

# CPU seconds of a process that is running or has exited but not been reaped, or -1
proc spicerun::cpu_seconds {process} {
    variable ticks
    if {[catch {read [set handle [open /proc/$process/stat]]} text]} {
        return -1
    }
    close $handle
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    lassign [lrange $fields 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        return -1
    }
    return [expr {($user + $system) / double($ticks)}]
}

# True once a process has exited, reaped or not
proc spicerun::exited {process} {
    if {[catch {read [set handle [open /proc/$process/stat]]} text]} {
        return 1
    }
    close $handle
    return [expr {[lindex [string range $text [expr {[string last ")" $text] + 2}] end] 0] in {Z X}}]
}

# Print how far a run has come, from the last progress value in its log
proc spicerun::progress {name log stop} {
    set handle [open $log]
    seek $handle [expr {max(0, [file size $log] - 2000)}]
    set tail [read $handle]
    close $handle
    set now [reached $tail]
    if {$now < 0} {
        puts "spicerun: $name is running"
    } elseif {$stop > 0} {
        puts [format "spicerun: %s at %.2f of %.4g us (%.0f%%)" $name [expr {$now * 1e6}] [expr {$stop * 1e6}] \
                  [expr {100.0 * $now / $stop}]]
    } else {
        puts [format "spicerun: %s at %.4g us" $name [expr {$now * 1e6}]]
    }
    flush stdout
}

# Wait for a run that start began; returns the log text
# Any error line, a failed measure or a non-zero exit raises an error. While it
# waits, the run's progress is printed about once a minute, and once it has
# ended, its simulated, CPU and wall time.
proc spicerun::finish {run} {
    variable poll_ms
    variable polls
    variable report_ms
    lassign $run name log channel stop started
    set process [lindex [pid $channel] end]
    set reported [clock milliseconds]
    for {set count 0} {$count < $polls && ![exited $process]} {incr count} {
        after $poll_ms
        if {[clock milliseconds] - $reported >= $report_ms} {
            progress $name $log $stop
            set reported [clock milliseconds]
        }
    }
    set cpu [cpu_seconds $process]
    if {[catch {close $channel} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "spicerun: ngspice did not run for $name: $message"
        }
    }
    set text [read [set handle [open $log]]][close $handle]
    check $name $log $text
    report $name $stop $cpu [expr {$started eq "" ? -1 : ([clock milliseconds] - $started) / 1000.0}]
    return $text
}

# Print a finished run's simulated time, CPU time and wall time
proc spicerun::report {name stop cpu wall} {
    set parts {}
    if {$stop > 0} {
        lappend parts [format "%.4g us simulated" [expr {$stop * 1e6}]]
    }
    lappend parts [expr {$cpu < 0 ? "CPU time unknown" : [format "%.1f s of CPU" $cpu]}]
    if {$wall >= 0} {
        lappend parts [format "%.1f s of wall time" $wall]
    }
    puts "spicerun: $name done, [join $parts {, }]"
    flush stdout
}

# Raise an error on any line of an ngspice log that shows a failed run
# A d_cosim model whose Icarus image cannot be opened only warns, and the run
# goes on with the logic disconnected, so those lines fail the run here.
proc spicerun::check {name log text} {
    set failure {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|failed!|no such vector}
    append failure {|unable to open input file|mismatched xspice/co-simulator|no such file or directory}
    foreach line [split $text \n] {
        if {[regexp -nocase $failure $line]} {
            error "spicerun: $name failed: [string trim $line] (see $log)"
        }
    }
}

# Write a deck around body and run ngspice on it in folder; returns the log text
proc spicerun::run {folder name body} {
    return [finish [start $folder $name $body]]
}

# The value that ngspice printed as 'name = value'
proc spicerun::value {text name} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "spicerun: no value $name"
    }
    if {![string is double -strict $value]} {
        error "spicerun: $name is not a number: $value"
    }
    return $value
}
