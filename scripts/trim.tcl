# Oscillator trim search

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
namespace eval trim {
    variable target 1.0
    variable codes 16
    variable settle 2.5e-6
    variable stop 9e-6
    variable glitch 0.1
}

# Return the four trim bits of code, TRIM0 first
proc trim::bits {code} {
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "trim: no code $code"
    }
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

# Return SPICE lines that tie nets prefix0..prefix3 through 10k to vdd18 or GND, as fuses would
proc trim::ties {code {prefix trim} {rail vdd18}} {
    set lines {}
    foreach bit [bits $code] index {0 1 2 3} {
        set level [expr {$bit ? $rail : 0}]
        lappend lines "rtie_$prefix$index $prefix$index $level 10k"
    }
    return [join $lines \n]
}

# Return the supply, logic rail and reference sources, each through its source resistance
proc trim::supplies {} {
    return {
vsupply vin_source 0 pwl(0 0 1u {vdd})
rsupply vin_source vin 1
vlogic vdd18_source 0 {vdd18}
rlogic vdd18_source vdd18 10
vreference ref_source 0 pwl(0 0 1u 0.808)
rreference ref_source ref 1k
}
}

# Return the bias block with the other blocks' bias inputs as diode loads
proc trim::bias {} {
    return {
xbias vin 0 ib_sa ib_osc ib_sum ib_cmp ib_ea vin vin bias
.subckt trim_block_input vin ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
.ends
xload_sa vin ib_sa trim_block_input
xload_sum vin ib_sum trim_block_input
xload_cmp vin ib_cmp trim_block_input
xload_ea vin ib_ea trim_block_input
}
}

# Return the oscillator's own bench around the bias and osc cells at a code
# VRAMP carries 100 fF for the slope summer's input and ON, MAX 20 fF each for
# the logic's inputs, all estimates until those blocks are drawn.
proc trim::fixture {code} {
    return [string map [list @SUPPLIES@ [supplies] @BIAS@ [bias] @TIES@ [ties $code]] {
@SUPPLIES@
@BIAS@
@TIES@
vmeter_osc vin vin_osc 0
xosc vin_osc 0 vdd18 ib_osc ref trim0 trim1 trim2 trim3 ramp on max osc
cramp ramp 0 100f
con on 0 20f
cmax max 0 20f
}]
}

# Return {period duty count} of a clock-like record over whole cycles that start after from
proc trim::cycle_figures {xs ys level from {least 3}} {
    variable glitch
    set whole {}
    foreach cycle [wave::cycles $xs $ys $level] {
        if {[lindex $cycle 0] >= $from} {
            lappend whole $cycle
        }
    }
    set count [llength $whole]
    if {$count < $least} {
        error "trim: $count whole cycles after $from where $least were needed"
    }

    # Refuse a record with an extra or a missing edge, which a mean would hide
    set periods [lsort -real [lmap cycle $whole {expr {[lindex $cycle 2] - [lindex $cycle 0]}}]]
    set median [lindex $periods [expr {$count / 2}]]
    foreach cycle $whole {
        lassign $cycle start fall end
        if {abs($end - $start - $median) > $glitch * $median} {
            error [format "trim: the cycle at %.4f us lasts %.1f ns against a median of %.1f ns, so ON glitched" \
                       [expr {$start * 1e6}] [expr {($end - $start) * 1e9}] [expr {$median * 1e9}]]
        }
    }

    set high 0.0
    foreach cycle $whole {
        lassign $cycle start fall end
        set high [expr {$high + $fall - $start}]
    }
    set span [expr {[lindex $whole end 2] - [lindex $whole 0 0]}]
    return [list [expr {$span / $count}] [expr {$high / $span}] $count]
}

# Return the frequency in MHz at code, run at 27 C and VIN = 5.0 V as production test does
proc trim::frequency {folder code} {
    variable stop
    set name trim_$code
    set data [file join $folder $name.dat]
    file delete $data
    set body [join [list \
        ".temp 27" ".param vdd=5.0" ".param vdd18=1.8" [fixture $code] \
        ".save v(on)" ".control" "tran 2n $stop" "wrdata $data v(on)" ".endc"] \n]
    set log [spicerun::run $folder $name $body]

    # Refuse a run whose temperature the header kept
    if {![regexp {TEMP = 27\.0} $log] || [regexp {TEMP = (?!27\.0)} $log]} {
        error "trim: $name did not run at 27 C"
    }
    return [read_frequency $data 0.9]
}

# Return the frequency in MHz of the ON record that a trim run wrote
proc trim::read_frequency {path level} {
    variable settle
    set record [wave::read $path {on}]
    lassign [cycle_figures [dict get $record x] [dict get $record on] $level $settle] period
    return [expr {1e-6 / $period}]
}

# Return the code whose frequency lies nearest target
# measure is a command prefix that takes a code and returns a frequency. The
# frequency must rise with the code. A binary search finds the first code at
# or above target, and the nearer of it and the code below wins. An exact tie
# goes to the lower code.
proc trim::choose {measure {goal ""}} {
    variable target
    variable codes
    if {$goal eq ""} {
        set goal $target
    }
    set found [dict create]
    set low 0
    set high [expr {$codes - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set value [measured $measure $middle found]
        if {$value < $goal} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set code $low

    # Check that each code step around the answer moves the frequency up
    set first [expr {max(0, min($code - 1, $codes - 3))}]
    set previous ""
    for {set step $first} {$step < $first + 3} {incr step} {
        set value [measured $measure $step found]
        if {$previous ne "" && $value <= $previous} {
            error "trim: frequency does not rise from code [expr {$step - 1}] ($previous) to $step ($value)"
        }
        set previous $value
    }

    # Take the nearer of the code and the one below
    if {$code > 0} {
        set above [dict get $found $code]
        set below [dict get $found [expr {$code - 1}]]
        if {$above >= $goal && $goal - $below <= $above - $goal} {
            incr code -1
        }
    }
    return $code
}

# Measure a code once, keeping each result in the caller's dict
proc trim::measured {measure code foundName} {
    upvar 1 $foundName found
    if {![dict exists $found $code]} {
        set value [{*}$measure $code]
        if {![string is double -strict $value] || $value <= 0} {
            error "trim: code $code gave no frequency: $value"
        }
        puts [format "trim: code %2d gives %.4f" $code $value]
        dict set found $code $value
    }
    return [dict get $found $code]
}

# Trim for a bench run through signoff, reporting progress under its name
proc trim::for_corner {folder bench} {
    global env
    foreach name {SIGNOFF_VDD18 SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$bench: $name is not set; run this bench through signoff"
        }
    }
    puts "$bench: trimming at $env(SIGNOFF_CORNER) process and passives"
    set code [search $folder]
    puts "$bench: code $code chosen"
    return $code
}

# Return the code nearest 1.0 MHz for the header and netlist that signoff gave
proc trim::search {folder} {
    return [choose [list trim::frequency $folder]]
}

# Return the discharge and comparator delay t_d of a cycle, from max duty = (1 - UL/UH)(1 - t_d/T)
proc trim::delay {period duty ratio} {
    foreach value [list $period $duty $ratio] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "trim: a delay input is no number: $value"
        }
    }
    if {$period <= 0 || $duty <= 0 || $duty >= 1} {
        error "trim: no delay from a period of $period and a duty of $duty"
    }
    if {$ratio <= 0 || $ratio >= 0.5} {
        error "trim: UL/UH of $ratio is no lower threshold"
    }
    set delay [expr {$period * (1.0 - $duty / (1.0 - $ratio))}]
    if {$delay < 0} {
        error [format "trim: the duty %.4f exceeds 1 - UL/UH, so UL or UH was misread" $duty]
    }
    return $delay
}
