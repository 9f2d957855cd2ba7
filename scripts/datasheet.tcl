# Datasheet tables from a signoff run

package require Tcl 8.6
package require csv
source [file join [file dirname [file normalize [info script]]] rows.tcl]
namespace eval datasheet {
    variable header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    variable columns {about limit worst unit where least greatest status}
}

# Read signoff's table.md into a list of dicts, one a row
proc datasheet::read_table {path} {
    variable header
    variable columns
    set lines [split [string trim [rows::slurp $path]] \n]
    if {[lindex $lines 0] ne $header} {
        error "datasheet: $path starts with an unknown header: [lindex $lines 0]"
    }
    if {![string match "|---|*" [lindex $lines 1]]} {
        error "datasheet: $path has no separator line under its header"
    }
    set table {}
    foreach line [lrange $lines 2 end] {
        # Keep escaped bars inside a description
        set cells [split [string map {"\\|" "\x01"} [string trim $line]] |]
        if {[lindex $cells 0] ne "" || [lindex $cells end] ne "" || [llength $cells] != 10} {
            error "datasheet: $path has a line that is no row of eight cells: $line"
        }
        set row [dict create]
        foreach name $columns cell [lrange $cells 1 end-1] {
            dict set row $name [string map {"\x01" "|"} [string trim $cell]]
        }
        if {[dict get $row about] eq ""} {
            error "datasheet: $path has a row without a description: $line"
        }
        set worst [dict get $row worst]
        if {$worst ne "" && (![string is double -strict $worst] || [string match -nocase *nan* $worst])} {
            error "datasheet: $path gives [dict get $row about] a worst value that is no number: $worst"
        }
        lappend table $row
    }
    if {![llength $table]} {
        error "datasheet: $path holds no rows"
    }
    return $table
}

# Read signoff's values.csv into a list of {row where value unit netlist}
proc datasheet::read_values {path} {
    set lines [split [string trim [rows::slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path starts with an unknown header: [lindex $lines 0]"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "datasheet: $path has a line of [llength $fields] fields: $line"
        }
        set value [lindex $fields 2]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "datasheet: $path has a value that is no number: $line"
        }
        lappend values $fields
    }
    return $values
}

# Label the source of a row's figure
proc datasheet::label {bench netlist} {
    return [rows::source $bench $netlist]
}

# Quote a cell for a list-table
proc datasheet::cell {text} {
    if {$text eq ""} {
        return "--"
    }
    return [string map {* \\*} $text]
}

# Return the results list-table
# sources maps each row's name to the label of its figures, and names each
# row's description to its name.
proc datasheet::results {table names sources} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: 40 16 9 6 12 16 13 15\n\n"
    append text "   * - Row\n     - Limit\n     - Worst\n     - Unit\n     - Where\n     - Range\n"
    append text "     - Status\n     - Source\n"
    foreach row $table {
        set about [dict get $row about]
        if {![dict exists $names $about]} {
            error "datasheet: the run's table names a row that no configuration has: $about"
        }
        set name [dict get $names $about]
        set measured [expr {[dict get $row worst] ne ""}]
        if {$measured && ![dict exists $sources $name]} {
            error "datasheet: $name has a worst value but no line in values.csv"
        }
        set range ""
        if {$measured} {
            set range "[dict get $row least] to [dict get $row greatest]"
        }
        set source [expr {$measured ? [dict get $sources $name] : "not measured"}]
        append text "   * - [cell $about]\n"
        foreach value [list [dict get $row limit] [dict get $row worst] [dict get $row unit] \
                           [dict get $row where] $range [dict get $row status] $source] {
            append text "     - [cell $value]\n"
        }
    }
    return $text
}

# Return the mismatch list-table: every row whose figures come from samples
# abouts maps a row's name to the description that the table shows.
proc datasheet::mismatch {values {abouts {}}} {
    set order {}
    set samples [dict create]
    foreach fields $values {
        lassign $fields row where value unit
        if {![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
            continue
        }
        if {$row ni $order} {
            lappend order $row
            dict set units $row $unit
            dict set corners $row $corner
        }
        if {[dict get $corners $row] ne $corner} {
            error "datasheet: $row has samples at two corners"
        }
        if {[dict exists $samples $row] && [dict exists [dict get $samples $row] $sample]} {
            error "datasheet: $row has sample $sample twice"
        }
        dict set samples $row $sample $value
    }
    if {![llength $order]} {
        error "datasheet: the run has no mismatch samples"
    }
    set text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Row\n     - Corner\n     - Samples\n     - Least\n     - Greatest\n     - Mean\n"
    append text "     - Sigma\n     - Unit\n"
    foreach row $order {
        set list [dict values [dict get $samples $row]]
        set count [llength $list]
        if {$count < 2} {
            error "datasheet: $row has one sample"
        }
        set mean [expr {[tcl::mathop::+ {*}$list] / double($count)}]
        set sum 0.0
        foreach value $list {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($sum / ($count - 1))}]
        set about [expr {[dict exists $abouts $row] ? [dict get $abouts $row] : $row}]
        append text "   * - [cell $about]\n     - [dict get $corners $row]\n     - $count\n"
        append text "     - [tcl::mathfunc::min {*}$list]\n     - [tcl::mathfunc::max {*}$list]\n"
        append text [format "     - %.4g\n     - %.3g\n" $mean $sigma]
        append text "     - [dict get $units $row]\n"
    }
    return $text
}

# Replace the text between the begin and end markers of document
proc datasheet::replace {document begin end section} {
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first} {
        error "datasheet: the document has no results markers"
    }
    if {[string first $begin $document [expr {$first + 1}]] >= 0} {
        error "datasheet: the document has two begin markers"
    }
    return "[string range $document 0 [expr {$first - 1}]]$begin\n\n$section\n$end[string range $document \
        [expr {$last + [string length $end]}] end]"
}
