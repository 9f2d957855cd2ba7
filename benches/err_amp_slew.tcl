# err_amp COMP slew, clamps and clamp leakage
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
source [file join $root scripts slew.tcl]

lassign [spicerun::inputs] header netlist folder

# Trim at 27 C and 5.0 V
# ITAIL, and with it the boost into COMP, scales with the trim code.
set code [trim::for_corner $folder err_amp_slew]

# Supplies, SS held above REF as in regulation, and one amplifier with its own
# bias and switch replica
set sources {
vin vin 0 {vdd}
vlogic vdd18 0 {vdd18}
vreference ref_source 0 0.808
rreference ref_source ref 1k
vsoft ss_source 0 1.6
rsoft ss_source ss 100k
}
proc amplifier {name fb comp} {
    string map [list @N@ $name @FB@ $fb @COMP@ $comp] {
xbias_@N@ vin 0 vin vin vin ib_cmp_@N@ ib_@N@ ib_rr_@N@ vin bias
xrr_@N@ vin 0 ib_rr_@N@ trim0 trim1 trim2 trim3 itail_@N@ ilim_@N@ ron_ref
xlim_@N@ ilim_@N@ ilim_@N@ vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xamp_@N@ vin 0 ib_@N@ itail_@N@ @FB@ ref ss @COMP@ err_amp
}
}

# Step FB between REF + 0.1 V and REF - 0.1 V through the divider's 445 kohm and
# its 100 fF with 10 ns edges, and load COMP with the PWM comparator
set slew_body [join [list $sources [trim::ties $code] [amplifier slew fb comp] {
vfb fb_source 0 pwl(0 0.908 2u 0.908 2.01u 0.708 82u 0.708 82.01u 0.908 162u 0.908)
rfb fb_source fb 445k
cfb fb 0 100f
vthreshold threshold_source 0 0.9
rthreshold threshold_source threshold 1k
xcmp vin 0 vdd18 ib_cmp_slew threshold comp trip pwm_comp
ctrip trip 0 10f

.tran 5n 162u

* Time COMP across its working range, 0.4 to 1.6 V, each way
.meas tran rise_start when v(comp)=0.4 rise=1 td=2u
.meas tran rise_end when v(comp)=1.6 rise=1 td=2u
.meas tran fall_start when v(comp)=1.6 fall=1 td=82u
.meas tran fall_end when v(comp)=0.4 fall=1 td=82u

* Look for ringing at each clamp
.meas tran high_peak max v(comp) from=2u to=82u
.meas tran high_final find v(comp) at=81u
.meas tran low_peak min v(comp) from=82u to=162u
.meas tran low_final find v(comp) at=161u
}] \n]

# Hold FB at both ends of its range, and at REF with COMP held 0.21 V above its
# level at 300 mA and ss_hot
set clamp_body [join [list $sources [trim::ties $code] \
    [amplifier low fb_low comp_low] [amplifier high fb_high comp_high] [amplifier leak ref comp_leak] {
vfb_low fb_low_source 0 1.0
rfb_low fb_low_source fb_low 1k
vfb_high fb_high_source 0 0.6
rfb_high fb_high_source fb_high 1k
vcomp_leak comp_leak 0 1.6

.control
op
let comp_low_v = v(comp_low)
let comp_high_v = v(comp_high)
let comp_leak_na = -1e9 * i(vcomp_leak)
echo "comp_low_v = $&comp_low_v"
echo "comp_high_v = $&comp_high_v"
echo "comp_leak_na = $&comp_leak_na"
.endc
}] \n]

# Run both at the corner's own temperature and supply
set clamp_log [spicerun::run $folder err_amp_clamp_corner $clamp_body]
set slew_log [spicerun::run $folder err_amp_slew_corner $slew_body]

set rates [slew::rates $slew_log]
lassign $rates rise fall
set overshoot [expr {1e3 * ([spicerun::value $slew_log high_peak] - [spicerun::value $slew_log high_final])}]
set undershoot [expr {1e3 * ([spicerun::value $slew_log low_final] - [spicerun::value $slew_log low_peak])}]
puts [format "err_amp_slew: rising %.4f V/us, falling %.4f V/us" $rise $fall]
puts [format "err_amp_slew: COMP peaks %.1f mV above its upper clamp and %.1f mV below its lower clamp" \
          $overshoot $undershoot]

puts [format "comp_slew_v_us = %.4f" [slew::slowest $rates]]
puts [format "comp_rise_v_us = %.4f" $rise]
puts [format "comp_fall_v_us = %.4f" $fall]
puts [format "comp_overshoot_mv = %.2f" $overshoot]
puts [format "comp_undershoot_mv = %.2f" $undershoot]
foreach name {comp_low_v comp_high_v comp_leak_na} {
    puts [format "%s = %.5g" $name [spicerun::value $clamp_log $name]]
}
puts "trim_code = $code"
