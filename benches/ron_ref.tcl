# Switch replica's tail and limit currents
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

lassign [spicerun::inputs] header netlist folder

# Trim at 27 C and 5.0 V, as the oscillator that shares the fuses
set code [trim::for_corner $folder ron_ref]

# Start from a VIN ramp, since the replica biases itself, and read the last 10 us
# Load both outputs with the error amplifier's tail diode, each through an ammeter
set body [join [list [trim::supplies] [trim::ties $code] {
xbias vin 0 vin vin vin vin vin ib_rr vin bias
vmeter vin vin_replica 0
xrr vin_replica 0 ib_rr trim0 trim1 trim2 trim3 itail ilim ron_ref
.subckt tail_diode vin ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends
vtail vin tail_top 0
xtail tail_top itail tail_diode
vlimit vin limit_top 0
xlimit limit_top ilim tail_diode
.control
tran 10n 30u
meas tran itail_a avg i(vtail) from=20u to=30u
meas tran ilim_a avg i(vlimit) from=20u to=30u
meas tran supply_a avg i(vmeter) from=20u to=30u
let string = v(vin_replica) - v(xrr.vs)
meas tran string_v avg string from=20u to=30u
let itail_ua = 1e6 * itail_a
let ilim_ua = 1e6 * ilim_a
let string_mv = 1000 * string_v
echo "itail_ua = $&itail_ua"
echo "ilim_ua = $&ilim_ua"
echo "string_mv = $&string_mv"
let vin_current_ua = 1e6 * supply_a
echo "vin_current_ua = $&vin_current_ua"
.endc
}] \n]
set log [spicerun::run $folder ron_ref_corner $body]

foreach figure {itail_ua ilim_ua string_mv vin_current_ua} {
    puts [format "%s = %.4f" $figure [spicerun::value $log $figure]]
}
puts "trim_code = $code"
