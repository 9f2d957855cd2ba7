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
    ".save v(on) v(max) v(ramp) v(xosc.ul) v(xosc.uh) i(vmeter_osc)" ".control" "tran 2n 12u" \
    "wrdata $data v(on) v(max) v(ramp) v(xosc.ul) v(xosc.uh) i(vmeter_osc)" ".endc"] \n]
spicerun::run $folder osc_corner $body

# Measure whole cycles after start-up
set record [wave::read $data {on max ramp ul uh supply}]
set level [expr {$env(SIGNOFF_VDD18) / 2.0}]
lassign [trim::cycle_figures [dict get $record x] [dict get $record on] $level 4e-6 5] period duty count
puts [format "osc: %d cycles, period %.4f us" $count [expr {$period * 1e6}]]

# Take UL/UH and the supply current over the same whole cycles
set xs [dict get $record x]
foreach first [wave::crossings $xs [dict get $record on] $level rise] {
    if {$first >= 4e-6} {
        break
    }
}
set last [expr {$first + $count * $period}]
set lower [wave::mean $xs [dict get $record ul] $first $last]
set upper [wave::mean $xs [dict get $record uh] $first $last]
set current [wave::mean $xs [dict get $record supply] $first $last]
set delay [trim::delay $period $duty [expr {$lower / $upper}]]
puts [format "osc: UL %.2f mV, UH %.4f V" [expr {$lower * 1e3}] $upper]

puts [format "freq_mhz = %.4f" [expr {1e-6 / $period}]]
puts [format "max_duty_pct = %.3f" [expr {100.0 * $duty}]]
puts [format "delay_ns = %.2f" [expr {$delay * 1e9}]]
puts [format "vin_current_ua = %.2f" [expr {$current * 1e6}]]
puts "trim_code = $code"
