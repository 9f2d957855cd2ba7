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

# Return a dict from each row's description to its name, over signoff/*.toml
# signoff's table.md names rows by description, and values.csv by name.
proc rows::names {root} {
    return [lindex [read_specs $root] 0]
}

# Return a dict from each row's name to the bench that prints its figure
proc rows::benches {root} {
    return [lindex [read_specs $root] 1]
}

# Return {names benches} from the [[spec]] tables of signoff/*.toml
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

# Tell whether a bench of a run simulated the extracted sense amplifier
# signoff calls such a row schematic while other blocks of the bench are undrawn.
proc rows::extracted {run bench} {
    foreach cells [glob -nocomplain [file join $run spec $bench * cells.spice]] {
        if {[regexp -line {^\* sense_amp, extracted} [slurp $cells]]} {
            return 1
        }
    }
    return 0
}
