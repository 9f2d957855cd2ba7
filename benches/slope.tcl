# Compensation ramp rate at VSUM
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts ramp.tcl]

lassign [spicerun::inputs] header netlist folder

# Trim at 27 C and 5.0 V
set code [trim::for_corner $folder slope]

# Run at the corner's own temperature and supply
set data [file join $folder slope_corner.dat]
file delete $data
set body [string map [list @SUPPLIES@ [trim::supplies] @TIES@ [trim::ties $code] @DATA@ $data] {

* Supplies and reference through their source resistance
@SUPPLIES@

* Bias, with the error amplifier's input as a diode load
xbias vin 0 ib_sa ib_osc ib_sum ib_cmp ib_ea vin vin bias
xload_ea ib_ea ib_ea vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* Trimmed oscillator, its logic outputs loaded as standard-cell pins
@TIES@
xosc vin 0 vdd18 ib_osc ref trim0 trim1 trim2 trim3 vramp on max osc
con on 0 5f
cmax max 0 5f

* Sense amplifier idle, Kelvin tap and sense row both at VIN
rtap vin snsp 10
rrow vin snsn 60
xsense vin 0 snsp snsn ib_sa vsns vsnr sense_amp

* Summer into the comparator, threshold held near 0.9 V
xsum vin 0 ib_sum vsns vsnr vramp vsum slope_sum
vthreshold threshold_source 0 pwl(0 0 1u 0.9)
rthreshold threshold_source threshold 10k
xcmp vin 0 vdd18 ib_cmp vsum threshold trip pwm_comp
ctrip trip 0 5f

.save v(on) v(vsum) v(vramp)
.control
tran 2n 12u
wrdata @DATA@ v(on) v(vsum) v(vramp)
.endc
}]
set log [spicerun::run $folder slope_corner $body]

# Refuse a run that left the corner's temperature
if {![regexp {TEMP = (-?[0-9.]+)} $log -> temperature] || abs($temperature - $env(SIGNOFF_TEMP)) > 0.01} {
    error "slope: the run did not take the corner's temperature $env(SIGNOFF_TEMP)"
}

# Measure whole ramps after start-up
# Blanking can end 70 ns after the set edge, when the first of its eight clock
# edges comes just after ON rises.
set level [expr {$env(SIGNOFF_VDD18) / 2.0}]
set result [ramp::measure $data $level 4e-6 5]
puts [format "slope: %d ramps, mean rate %.4f V/us" [dict get $result count] [dict get $result rate_mean]]

puts [format "ramp_rate_v_us = %.4f" [dict get $result rate]]
puts [format "vramp_rate_v_us = %.4f" [dict get $result ramp_rate]]
puts [format "slope: largest excess %+.1f mV at ON's rise, %+.2f mV at the end of blanking" \
          [expr {1e3 * [dict get $result rise_excess]}] [expr {1e3 * [dict get $result excess]}]]
puts [format "blank_excess_mv = %.3f" [expr {1e3 * abs([dict get $result excess])}]]
puts "trim_code = $code"
