# Loop-breaking copies of a leaf netlist

package require Tcl 8.6
namespace eval loopbreak {}

# Join SPICE continuation lines and return the logical lines
proc loopbreak::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Return the copy of subcircuit cell, named copy, in which every MOSFET gate on
# net is moved to probe, with the 0 V source Vloop from probe to net
# Devices are found by their nets and models only, because an extracted
# netlist keeps the schematic's net names but renumbers its devices.
proc loopbreak::copy {text cell copy net probe} {
    set body {}
    set inside 0
    set found 0
    set moved 0
    foreach line [lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $fields 1] eq $cell} {
                set inside 1
                set found 1
                if {$probe in [lrange $fields 2 end]} {
                    error "loopbreak: $probe is a port of $cell"
                }
                lappend body [join [lreplace $fields 1 1 $copy]]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            lappend body "Vloop $probe $net 0" .ends
            set inside 0
            continue
        }

        # Drain, gate, source and body stand before the model's name
        set model [lsearch -regexp $fields {^sky130_fd_pr__[np]fet}]
        if {[string match {[xXmM]*} $keyword] && $model == 5 && [lindex $fields 2] eq $net} {
            lset fields 2 $probe
            set line [join $fields]
            incr moved
        } elseif {$probe in $fields} {
            error "loopbreak: net $probe already exists in $cell"
        }
        lappend body $line
    }
    if {!$found} {
        error "loopbreak: no subcircuit $cell"
    }
    if {$inside} {
        error "loopbreak: subcircuit $cell has no .ends"
    }
    if {$moved == 0} {
        error "loopbreak: no MOSFET gate on net $net in $cell"
    }
    return [join $body \n]
}
