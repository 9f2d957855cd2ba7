# Oscillator reference loop gain
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts loopgain.tcl]
source [file join $root scripts trim.tcl]

lassign [spicerun::inputs] header netlist folder

# Copy the oscillator with the V-to-I loop open at its amplifier's input
set text [read [set handle [open $netlist]]][close $handle]
lassign [loopgain::cut $text osc osc_open FB FB_GATE] copy moved
puts "osc_ref: $moved gate(s) moved from FB to FB_GATE"

# Run the two Tian injections at a mid code
set body [string map [list @COPY@ $copy @BIAS@ [trim::bias] @TIES@ [trim::ties 8] @TIAN@ [loopgain::tian fb 1k 10g]] {
@COPY@

* Supplies and reference through their source resistance
vsupply vin_source 0 {vdd}
rsupply vin_source vin 1
vlogic vdd18_source 0 {vdd18}
rlogic vdd18_source vdd18 10
vreference ref_source 0 0.808
rreference ref_source ref 1k

* Bias, with the other blocks' inputs as diode loads
@BIAS@

* Oscillator with its loads and the probe between FB and the amplifier's gate
@TIES@
xosc vin 0 vdd18 ib_osc ref trim0 trim1 trim2 trim3 ramp on max fb fb_gate osc_open
cramp ramp 0 100f
con on 0 20f
cmax max 0 20f
vprobe fb fb_gate dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
op
print v(fb) v(xosc.gvi)
@TIAN@
.endc
}]
set log [spicerun::run $folder osc_ref $body]

# Refuse an operating point away from regulation
set feedback [spicerun::value $log v\\(fb\\)]
if {abs($feedback - 0.808) > 0.05} {
    error "osc_ref: FB sits at $feedback V, so the reference loop does not regulate"
}

# Judge the sign, then the margin
lassign [loopgain::judge $log] margin crossover low_gain low_phase
puts [format "osc_ref: %.1f dB at 1 kHz, phase %.1f deg, crossover %.4g Hz" $low_gain $low_phase $crossover]

puts [format "phase_margin_deg = %.3f" $margin]
puts [format "crossover_hz = %.4g" $crossover]
