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
    set names [dict create]
    foreach config [glob -directory [file join $root signoff] *.toml] {
        foreach block [lrange [split [slurp $config] "\["] 1 end] {
            if {[regexp {^spec\]\]} $block] && [regexp -line {^name = "([^"]+)"} $block -> name]} {
                set about $name
                regexp -line {^about = "([^"]+)"} $block -> about
                dict set names $about $name
            }
        }
    }
    return $names
}
