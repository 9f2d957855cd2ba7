# Switch replica's converter loop gain
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spicerun.tcl]
source [file join $root scripts loopgain.tcl]
source [file join $root scripts trim.tcl]

lassign [spicerun::inputs] header netlist folder

# Copy the replica with the converter open at its follower's gate on X
set text [read [set handle [open $netlist]]][close $handle]
lassign [loopgain::cut $text ron_ref ron_ref_open X X_GATE] copy moved
puts "ron_ref_loop: $moved gate(s) moved from X to X_GATE"

# Run the two Tian injections at the nominal code, both outputs in tail diodes
set body [string map [list @COPY@ $copy @TIES@ [trim::ties 8] @TIAN@ [loopgain::tian x 10 1g]] {
@COPY@

* Supplies through their source resistance
vsupply vin_source 0 {vdd}
rsupply vin_source vin 1
vlogic vdd18_source 0 {vdd18}
rlogic vdd18_source vdd18 10

* Bias, and the replica with the probe between X and the follower's gate
xbias vin 0 vin vin vin vin vin ib_rr vin bias
@TIES@
xrr vin 0 ib_rr trim0 trim1 trim2 trim3 itail ilim x x_gate ron_ref_open
xtail itail itail vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xlimit ilim ilim vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
vprobe x x_gate dc 0 ac 0
iprobe 0 x dc 0 ac 0

.control
op
let converter_error_mv = 1000 * (v(xrr.vs) - v(x))
print converter_error_mv
@TIAN@
.endc
}]
set log [spicerun::run $folder ron_ref_loop $body]

# Refuse an operating point where the converter does not hold X on the string
set error_mv [spicerun::value $log converter_error_mv]
if {abs($error_mv) > 5} {
    error "ron_ref_loop: X sits $error_mv mV off the string's foot, so the converter does not regulate"
}

# Judge the sign, then the margin
lassign [loopgain::judge $log] margin crossover low_gain low_phase
puts [format "ron_ref_loop: %.1f dB at 10 Hz, phase %.1f deg, crossover %.4g Hz" $low_gain $low_phase $crossover]

puts [format "phase_margin_deg = %.3f" $margin]
puts [format "crossover_hz = %.4g" $crossover]
