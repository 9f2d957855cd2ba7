# ngspice runs for command benches

package require Tcl 8.6
namespace eval spicerun {}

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
    puts $handle $body
    puts $handle ".end"
    close $handle
    puts "spicerun: $name"

    # Start ngspice in the run folder, so that a deck can name its own files without
    # a path: ngspice lowercases some paths (wrnodev, a model's strings in a subcircuit).
    # Open the pipeline for writing, because Tcl refuses to read one whose output is redirected
    set deck [file normalize $deck]
    set log [file normalize $log]
    set here [pwd]
    cd $folder
    set failed [catch {open [list | ngspice -b $deck >& $log] w} channel]
    cd $here
    if {$failed} {
        error "spicerun: ngspice did not start for $name: $channel"
    }
    return [list $name $log $channel]
}

# Wait for a run that start began; returns the log text
# Any error line, a failed measure or a non-zero exit raises an error.
proc spicerun::finish {run} {
    lassign $run name log channel
    if {[catch {close $channel} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "spicerun: ngspice did not run for $name: $message"
        }
    }
    set text [read [set handle [open $log]]][close $handle]
    check $name $log $text
    return $text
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
