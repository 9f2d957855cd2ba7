# Test helpers

set ::results {}

# Record one case: body must return a true value
proc case {name body} {
    set ok 0
    if {[catch {uplevel 1 $body} outcome]} {
        puts "  $name: raised: $outcome"
    } elseif {[string is true -strict $outcome]} {
        set ok 1
    } else {
        puts "  $name: returned $outcome"
    }
    puts "  [expr {$ok ? "pass" : "FAIL"}] $name"
    lappend ::results $name $ok
}

# Record one case that must raise an error matching pattern
proc case_fails {name body pattern} {
    set ok 0
    if {![catch {uplevel 1 $body} outcome]} {
        puts "  $name: no error, returned $outcome"
    } elseif {[regexp -- $pattern $outcome]} {
        set ok 1
    } else {
        puts "  $name: raised another error: $outcome"
    }
    puts "  [expr {$ok ? "pass" : "FAIL"}] $name"
    lappend ::results $name $ok
}

# Equal within a relative tolerance
proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# Write a small file in the temporary test folder
proc scratch {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
