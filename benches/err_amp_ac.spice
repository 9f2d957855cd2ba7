* err_amp transconductance, output resistance and offset
VIN vin 0 {vdd}

* Bias each amplifier from its own bias cell and switch replica
XBIAS1 vin 0 vin vin vin vin ib1 rr1 vin bias
XRR1 vin 0 rr1 trim0 trim1 trim2 trim3 itail1 ilim1 ron_ref

* Tie trim code 8, the nominal code at tt, in place of a trim search
* A mismatch sample must stay short, and the boost that scales with the code
* carries no current at FB = REF. err_amp_slew trims at its corner.
VDD18 vdd18 0 {vdd18}
RT0 trim0 0 10k
RT1 trim1 0 10k
RT2 trim2 0 10k
RT3 trim3 vdd18 10k

* Load each ILIM as the limit comparator's input diode will
.subckt ilim_load vin ib
xdiode ib ib vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
.ends
XLIM1 vin ilim1 ilim_load

* Drive REF at 0.808 V through 1 kohm
VREF ref_src 0 0.808
RREF ref_src ref 1k

* Hold SS from 1.6 V through 100 kohm, as the soft-start's capacitor leaves it in regulation
VSS ss_src 0 1.6
RSS ss_src ss 100k

* Hold COMP at 1.0 V with a source that also reads its current, and supply
* the amplifier through its own ammeter
VSUP vin vin_ea 0
X1 vin_ea 0 ib1 itail1 fb1 ref ss comp1 err_amp
VFB1 fb1_src 0 dc 0.808 ac 1
RFB1 fb1_src fb1 1k
VCOMP1 comp1 0 dc 1.0 ac 0

* Second amplifier with its own bias, FB and SS from one 0.4 V source and COMP
* free with its network, as at the start while RUN is low
XBIAS2 vin 0 vin vin vin vin ib2 rr2 vin bias
XRR2 vin 0 rr2 trim0 trim1 trim2 trim3 itail2 ilim2 ron_ref
XLIM2 vin ilim2 ilim_load
X2 vin 0 ib2 itail2 fb2 ref ss2 comp2 err_amp
VFOLLOW follow_src 0 0.4
RFB2 follow_src fb2 445k
RSS2 follow_src ss2 100k

.control
op
let comp_current = i(VCOMP1)
set comp_current = "$&comp_current"
let supply_ua = i(VSUP) * 1e6
echo "supply_ua = $&supply_ua"
let follow_comp_v = v(comp2)
echo "follow_comp_v = $&follow_comp_v"

* Measure gm at 1 kHz, where the held output shorts the network
ac dec 1 1e3 1e3
let gm = abs(i(VCOMP1))
set gm_value = "$&gm"
let gm_us = 1e6 * gm
echo "gm_us = $&gm_us"

* Measure the output conductance at 1 mHz from the real part, so the network's capacitors drop out
alter VFB1 ac = 0
alter VCOMP1 ac = 1
ac dec 1 1e-3 1e-3
let rout_mohm = 1e-6 / abs(real(i(VCOMP1)))
echo "rout_mohm = $&rout_mohm"

* Refer the output current at FB = REF to the input
let offset_mv = 1000 * $comp_current / $gm_value
echo "offset_mv = $&offset_mv"
.endc
.end
