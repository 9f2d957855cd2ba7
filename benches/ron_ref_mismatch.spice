* ron_ref tail current over mismatch
VIN vin 0 {vdd}
XBIAS vin 0 vin vin vin vin vin ib_rr vin bias
XRR vin 0 ib_rr trim0 trim1 trim2 trim3 itail ilim ron_ref

* Code 8, nominal at tt, tied as fuses would tie it
VDD18 vdd18 0 {vdd18}
RT0 trim0 0 10k
RT1 trim1 0 10k
RT2 trim2 0 10k
RT3 trim3 vdd18 10k

* Load both outputs with the error amplifier's tail diode, each through an ammeter
.subckt tail_diode vin ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends
VTAIL vin tail_top 0
XTAIL tail_top itail tail_diode
VLIM vin limit_top 0
XLIM limit_top ilim tail_diode

.control
op
let itail_ua = 1e6 * i(VTAIL)
let ilim_ua = 1e6 * i(VLIM)
let string_mv = 1000 * (v(vin) - v(xrr.vs))
echo "itail_ua = $&itail_ua"
echo "ilim_ua = $&ilim_ua"
echo "string_mv = $&string_mv"
let converter_offset_mv = 1000 * (v(xrr.vs) - v(xrr.x))
echo "converter_offset_mv = $&converter_offset_mv"

* Rerun with mismatch off; the draw of this sample stays for the run
set itail_drawn = "$&itail_ua"
alterparam MC_MM_SWITCH=0
reset
op
let itail_free = 1e6 * i(VTAIL)
let itail_error_pct = 100 * ($itail_drawn / itail_free - 1)
echo "itail_free_ua = $&itail_free"
echo "itail_error_pct = $&itail_error_pct"
.endc
.end
