# Icarus bench logs

package require Tcl 8.6
namespace eval simlog {}

# The count that a bench printed once as 'name = N'
# The count must agree with the FAIL lines above it, because a bench that failed a
# check and still printed zero has lost its count.
proc simlog::count {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=(.*)$" $text]
    if {[llength $found] == 0} {
        error "simlog: no line '$name = N' in the log"
    }
    if {[llength $found] > 2} {
        error "simlog: '$name' is printed more than once"
    }
    set value [string trim [lindex $found 1]]
    if {![string is digit -strict $value]} {
        error "simlog: $name is not a count: '$value'"
    }
    set value [scan $value %d]
    set fails [regexp -all -line {\mFAIL\M} $text]
    if {$fails > 0 && $value == 0} {
        error "simlog: $name is 0 with $fails FAIL lines in the log"
    }
    return $value
}

# Lines of a log with its figures left out, for echoing
proc simlog::narrative {text names} {
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        set figure 0
        foreach name $names {
            if {[regexp "^\\s*$name\\s*=" $line]} {
                set figure 1
            }
        }
        if {!$figure} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Run a program to its end; returns its output, stdout and stderr together
proc simlog::run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        error "simlog: [lindex $args 0] failed ($code): $output"
    }
    return $output
}
