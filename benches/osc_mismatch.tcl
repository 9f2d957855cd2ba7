# Oscillator maximum duty at a fixed code
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

lassign [spicerun::inputs] header netlist folder
if {![info exists env(SIGNOFF_VDD18)]} {
    error "osc_mismatch: SIGNOFF_VDD18 is not set; run this bench through signoff"
}

# Run at the mid code, because a trim search in every sample costs a whole search
set code 8
set data [file join $folder osc_fixed.dat]
file delete $data
set body [join [list [trim::fixture $code] \
    ".save v(on)" ".control" "tran 2n 7u" "wrdata $data v(on)" ".endc"] \n]
spicerun::run $folder osc_fixed $body

# Measure whole cycles after start-up
set record [wave::read $data {on}]
set level [expr {$env(SIGNOFF_VDD18) / 2.0}]
lassign [trim::cycle_figures [dict get $record x] [dict get $record on] $level 3e-6 3] period duty count
puts [format "osc_mismatch: %d cycles, period %.4f us at code %d" $count [expr {$period * 1e6}] $code]

puts [format "max_duty_pct = %.3f" [expr {100.0 * $duty}]]
puts [format "freq_mhz = %.4f" [expr {1e-6 / $period}]]
