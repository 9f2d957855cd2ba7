# OpenROAD flow and OpenSTA reports

package require Tcl 8.6
namespace eval flowreport {}

# Text of a report that the flow must have written
proc flowreport::read_file {path} {
    if {![file isfile $path]} {
        error "flowreport: missing [file tail $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Violations left by the last iteration of detailed routing (DRT-0199)
proc flowreport::route_violations {log} {
    set found [regexp -all -inline -line {DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$} $log]
    if {[llength $found] == 0} {
        error "flowreport: the route log has no DRT-0199 violation count"
    }
    set value [lindex $found end]
    if {![string is digit -strict $value]} {
        error "flowreport: the route log's violation count is not a number: '$value'"
    }
    return [scan $value %d]
}

# Violations listed in the detailed router's DRC report
proc flowreport::drc_entries {report} {
    set count 0
    foreach line [split $report \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s+\S} $line]} {
            error "flowreport: unexpected line in the DRC report: '$line'"
        }
    }
    return $count
}

# Worst slack that OpenSTA printed with 'report_worst_slack -max' or '-min'
proc flowreport::worst_slack {text kind} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "flowreport: expected one 'worst slack $kind' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value]} {
        error "flowreport: worst slack $kind is not a number: '$value'"
    }
    return $value
}

# Drivers that the SPEF left unannotated, tie cells' outputs aside
# report_parasitic_annotation lists them one a line below its count. Tie outputs (HI, LO)
# drive no routed wire that RCX would extract.
proc flowreport::unannotated {text} {
    if {![regexp -line {^Found (\d+) unannotated drivers\.$} $text -> count]} {
        error "flowreport: no unannotated driver count in the STA log"
    }
    set drivers {}
    set listing 0
    foreach line [split $text \n] {
        if {[regexp {^Found \d+ unannotated drivers\.$} $line]} {
            set listing 1
        } elseif {$listing && [regexp {^\s+(\S+)\s*$} $line -> pin]} {
            if {![regexp {/(HI|LO)$} $pin]} {
                lappend drivers $pin
            }
            incr count -1
        } else {
            set listing 0
        }
    }
    if {$count != 0} {
        error "flowreport: the unannotated driver count does not match its listing"
    }
    return $drivers
}

# Raise an error on any warning or error line of an OpenSTA log
proc flowreport::sta_clean {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(warning|error)\y} $line]} {
            error "flowreport: OpenSTA: [string trim $line]"
        }
    }
}
