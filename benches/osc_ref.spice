* Oscillator reference loop gain

* Supplies and reference with real source resistance
vsupply vin_source 0 {vdd}
rsupply vin_source vin 1
vlogic vdd18_source 0 {vdd18}
rlogic vdd18_source vdd18 10
vreference ref_source 0 0.808
rreference ref_source ref 1k

* Bias cell, with the other blocks' inputs as diode-connected PMOS
xbias vin 0 ib_sa ib_osc ib_sum ib_cmp ib_ea bias
.subckt block_input vin ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
.ends
xsa vin ib_sa block_input
xsum vin ib_sum block_input
xcmp vin ib_cmp block_input
xea vin ib_ea block_input

* Oscillator at a mid trim code (8)
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd18 10k
xosc vin 0 vdd18 ib_osc ref trim0 trim1 trim2 trim3 ramp on max osc
cramp ramp 0 100f
con on 0 20f
cmax max 0 20f

* Inject through the probe inside the cell, voltage then current
.control
op
print v(xosc.fb) v(xosc.gvi)
alter @v.xosc.vprobe[acmag]=1
ac dec 40 1k 10g
let vx = v(xosc.fb)
let ix = i(v.xosc.vprobe)
alter @v.xosc.vprobe[acmag]=0
alter @i.xosc.iprobe[acmag]=1
ac dec 40 1k 10g
let gain = -1/(1-1/(2*(ac1.ix*v(xosc.fb)-ac1.vx*i(v.xosc.vprobe))+ac1.vx+i(v.xosc.vprobe)))
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1k
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find gain_phase at=crossover_hz
let phase_margin_deg = 180 + crossover_phase
print phase_margin_deg
.endc
.end
