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
set body [string map [list @COPY@ $copy @BIAS@ [trim::bias] @TIES@ [trim::ties 8]] {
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
alter @vprobe[acmag]=1
ac dec 40 1k 10g
let vx = v(fb)
let ix = i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 10g
let gain = -1/(1-1/(2*(ac1.ix*v(fb)-ac1.vx*i(vprobe))+ac1.vx+i(vprobe)))
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac low_gain_db find gain_db at=1k
meas ac low_phase find gain_phase at=1k
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find gain_phase at=crossover_hz
.endc
}]
set log [spicerun::run $folder osc_ref $body]

# Refuse an operating point away from regulation
set feedback [spicerun::value $log v\\(fb\\)]
if {abs($feedback - 0.808) > 0.05} {
    error "osc_ref: FB sits at $feedback V, so the reference loop does not regulate"
}

# Judge the sign, then the margin
set low_gain [spicerun::value $log low_gain_db]
set low_phase [spicerun::value $log low_phase]
set crossover [spicerun::value $log crossover_hz]
set crossover_phase [spicerun::value $log crossover_phase]
set margin [loopgain::margin $low_gain $low_phase $crossover_phase]
puts [format "osc_ref: %.1f dB at 1 kHz, phase %.1f deg, crossover %.4g Hz" $low_gain $low_phase $crossover]

puts [format "phase_margin_deg = %.3f" $margin]
puts [format "crossover_hz = %.4g" $crossover]
