* Bias and oscillator start-up
.param restart=0

* Supplies and reference with real source resistance
vsupply vin_source 0 pwl(0 {restart*vdd} 10u {vdd} 60u {vdd})
rsupply vin_source vin 1
vlogic vdd18_source 0 {vdd18}
rlogic vdd18_source vdd18 10
vreference ref_source 0 pwl(0 {restart*0.808} 2u 0.808 60u 0.808)
rreference ref_source ref 1k

* Bias cell with a current meter on each output
xbias vin 0 sa_m osc_m sum_m cmp_m ea_m rr_m ss_m bias
vmeter_sa sa sa_m 0
vmeter_osc osc_ib osc_m 0
vmeter_sum sum sum_m 0
vmeter_cmp cmp cmp_m 0
vmeter_ea ea ea_m 0
vmeter_rr rr rr_m 0
vmeter_ss ss ss_m 0

* Block inputs not in this bench, each a diode-connected PMOS from VIN
.subckt block_input vin ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
.ends
xsa vin sa block_input
xsum vin sum block_input
xcmp vin cmp block_input
xea vin ea block_input
xss vin ss block_input

* Switch replica, ITAIL metered into the error amplifier's tail diode
xrr vin 0 rr trim0 trim1 trim2 trim3 tail_m ilim ron_ref
vmeter_tail tail tail_m 0
.subckt tail_diode vin ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends
xtail vin tail tail_diode
xlimit vin ilim block_input

* Oscillator at a mid trim code (8), fuses tied through resistors
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd18 10k
xosc vin 0 vdd18 osc_ib ref trim0 trim1 trim2 trim3 ramp on max osc
cramp ramp 0 100f
con on 0 20f
cmax max 0 20f

* Second run starts with VIN up and C1 charged to VIN
.ic v(ramp)={restart*vdd}

.save i(vmeter_sa) i(vmeter_osc) i(vmeter_sum) i(vmeter_cmp) i(vmeter_ea) v(xosc.fb) v(on) v(ramp) i(vmeter_rr) i(vmeter_tail) i(vmeter_ss)

.control
tran 5n 40u
wrdata startup_ramp.dat i(vmeter_sa) i(vmeter_osc) i(vmeter_sum) i(vmeter_cmp) i(vmeter_ea) v(xosc.fb) v(on) v(ramp) i(vmeter_rr) i(vmeter_tail) i(vmeter_ss)
alterparam restart=1
reset
tran 5n 15u
wrdata startup_charged.dat v(on) v(ramp)
.endc
.end
