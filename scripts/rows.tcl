# Row names of the signoff configurations

package require Tcl 8.6
namespace eval rows {}

# Return the text of a file, refusing one that is missing
proc rows::slurp {path} {
    if {![file readable $path]} {
        error "rows: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Return {names benches} from the [[spec]] tables of signoff/*.toml
# names maps each row's description to its name, because signoff's table.md
# names rows by description and values.csv by name. benches maps each row's
# name to the bench that prints its figure.
proc rows::read_specs {root} {
    set names [dict create]
    set benches [dict create]
    foreach config [glob -directory [file join $root signoff] *.toml] {
        # Split at each table header, a line that starts with a bracket
        set blocks {}
        foreach line [split [slurp $config] \n] {
            if {[string match {\[*} $line] || ![llength $blocks]} {
                lappend blocks $line
            } else {
                lset blocks end "[lindex $blocks end]\n$line"
            }
        }
        foreach block $blocks {
            if {[regexp {^\[\[spec\]\]} $block] && [regexp -line {^name = "([^"]+)"} $block -> name]} {
                set about $name
                regexp -line {^about = "([^"]+)"} $block -> about
                dict set names $about $name
                if {[regexp -line {^figure = "([^".]+)\.} $block -> bench]} {
                    dict set benches $name $bench
                }
            }
        }
    }
    return [list $names $benches]
}

# Return the netlist that values.csv gives a row, or sense_amp_extracted where
# the row's bench simulated the extracted sense amplifier
# signoff calls such a row schematic while other blocks of the bench are undrawn.
proc rows::netlist {run benches row netlist} {
    if {$netlist ne "schematic" || ![dict exists $benches $row]} {
        return $netlist
    }
    if {[extracted $run [dict get $benches $row]]} {
        return sense_amp_extracted
    }
    return $netlist
}

# Return whether any run of bench simulated the extracted sense amplifier
# values.csv has a line for every corner and sample, so each bench's netlists
# are read once per run.
proc rows::extracted {run bench} {
    variable extracted
    if {![info exists extracted]} {
        set extracted [dict create]
    }
    set key [list $run $bench]
    if {![dict exists $extracted $key]} {
        set found 0
        foreach cells [glob -nocomplain [file join $run spec $bench * cells.spice]] {
            if {[regexp -line {^\* sense_amp, extracted} [slurp $cells]]} {
                set found 1
                break
            }
        }
        dict set extracted $key $found
    }
    return [dict get $extracted $key]
}

# Label what a row's figure was simulated on: the model, the logic, the flow or a netlist
# The logic and flow benches list no cell, so signoff reads their netlist as configured.
proc rows::source {bench netlist} {
    switch -- $bench {
        model {return model}
        logic {return "RTL in Icarus"}
        flow {return "standard cells, stock flow"}
    }
    set labels {
        schematic schematic
        layout extracted
        sense_amp_extracted "sense amplifier extracted, other blocks schematic"
        configured "bench stage"
    }
    if {![dict exists $labels $netlist]} {
        error "rows: unknown netlist $netlist"
    }
    return [dict get $labels $netlist]
}
