# Oscillator frequency and maximum duty
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

lassign [spicerun::inputs] header netlist folder

# Trim at 27 C and 5.0 V
set code [trim::for_corner $folder osc]

# Run at the corner's own temperature and supply
set data [file join $folder osc_corner.dat]
file delete $data
set body [join [list [trim::fixture $code] \
    ".save v(on) v(max) v(ramp)" ".control" "tran 2n 12u" \
    "wrdata $data v(on) v(max) v(ramp)" ".endc"] \n]
spicerun::run $folder osc_corner $body

# Measure whole cycles after start-up
set record [wave::read $data {on max ramp}]
set level [expr {$env(SIGNOFF_VDD18) / 2.0}]
lassign [trim::cycle_figures [dict get $record x] [dict get $record on] $level 4e-6 5] period duty count
puts [format "osc: %d cycles, period %.4f us" $count [expr {$period * 1e6}]]

puts [format "freq_mhz = %.4f" [expr {1e-6 / $period}]]
puts [format "max_duty_pct = %.3f" [expr {100.0 * $duty}]]
puts "trim_code = $code"
