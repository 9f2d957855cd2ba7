# Loop breaking in a copy of a netlist

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
namespace eval loopgain {}

# Return the lines of subcircuit name, continuation lines joined
proc loopgain::subckt {text name} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set found {}
    set inside 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {$first eq ".ends"} {
                return $found
            }
        }
    }
    if {$inside} {
        error "loopgain: subcircuit $name has no .ends"
    }
    error "loopgain: no subcircuit $name"
}

# Return the nodes and model of a device line, or nothing for a line that is no MOSFET
# Kit MOSFETs are subcircuit calls (X) in schematic netlists and may be M lines in extracted ones.
proc loopgain::mosfet {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^[xm]} [lindex $words 0]]} {
        return {}
    }
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    set model [lindex $plain end]
    if {[llength $plain] != 5 || ![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} {
        return {}
    }
    return [list [lrange $plain 0 3] $model]
}

# Return a copy of subcircuit name as copy, with every MOSFET gate on net moved to gate_net
# Both nets become ports at the end, so that a bench can put its probe between them. Devices
# are found by net, never by name, because an extracted netlist renumbers them.
proc loopgain::cut {text name copy net gate_net} {
    set lines [subckt $text $name]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach port [lrange $header 2 end] {
        if {[string equal -nocase $port $net] || [string equal -nocase $port $gate_net]} {
            error "loopgain: $port is already a port of $name"
        }
    }
    set out [list [join [concat [list [lindex $header 0] $copy] [lrange $header 2 end] [list $net $gate_net]]]]

    set moved 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact -nocase $words $gate_net] >= 0} {
            error "loopgain: net $gate_net already exists in $name"
        }
        set device [mosfet $line]
        if {[llength $device] && [string equal -nocase [lindex $device 0 1] $net]} {
            lset words 2 $gate_net
            set line [join $words]
            incr moved
        }
        lappend out $line
    }
    if {$moved == 0} {
        error "loopgain: no MOSFET gate of $name lies on net $net"
    }
    return [list [join $out \n] $moved]
}

# Return the phase margin in degrees from the loop gain's figures
# A negative-feedback loop has its low-frequency phase near 0 in the convention of the Tian
# formula used by the benches; near 180 degrees the loop has the wrong sign.
proc loopgain::margin {low_gain_db low_phase crossover_phase} {
    foreach value [list $low_gain_db $low_phase $crossover_phase] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "loopgain: a figure is no number: $value"
        }
    }
    if {$low_gain_db <= 0} {
        error "loopgain: the loop gain at low frequency is $low_gain_db dB, so there is no crossover"
    }
    set wrapped [expr {$low_phase - 360.0 * round($low_phase / 360.0)}]
    if {abs($wrapped) > 90} {
        error "loopgain: the loop has the wrong sign (low-frequency phase $low_phase deg)"
    }
    return [expr {180.0 + $crossover_phase - ($low_phase - $wrapped)}]
}

# Return the control lines of the two Tian injections at net, from low to high in Hz
# The deck holds vprobe between net and the opened gates and iprobe into net, both
# at zero, and runs an operating point first, so the first AC plot is ac1.
proc loopgain::tian {net low high} {
    return [string map [list @NET@ $net @LOW@ $low @HIGH@ $high] {alter @vprobe[acmag]=1
ac dec 40 @LOW@ @HIGH@
let vx = v(@NET@)
let ix = i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 @LOW@ @HIGH@
let gain = -1/(1-1/(2*(ac1.ix*v(@NET@)-ac1.vx*i(vprobe))+ac1.vx+i(vprobe)))
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac low_gain_db find gain_db at=@LOW@
meas ac low_phase find gain_phase at=@LOW@
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find gain_phase at=crossover_hz}]
}

# Return {margin crossover low_gain low_phase} from the log of a run of tian's lines
proc loopgain::judge {log} {
    set low_gain [spicerun::value $log low_gain_db]
    set low_phase [spicerun::value $log low_phase]
    set crossover [spicerun::value $log crossover_hz]
    set crossover_phase [spicerun::value $log crossover_phase]
    return [list [margin $low_gain $low_phase $crossover_phase] $crossover $low_gain $low_phase]
}
