* err_amp transconductance, output resistance and clamp levels
VIN vin 0 {vdd}

* Bias each amplifier from its own bias cell
XBIAS1 vin 0 vin vin vin vin ib1 bias
XBIAS3 vin 0 vin vin vin vin ib3 bias
XBIAS4 vin 0 vin vin vin vin ib4 bias

* Drive REF at 0.808 V through 1 kohm
VREF ref_src 0 0.808
RREF ref_src ref 1k

* Hold COMP at 1.0 V with a source that also reads its current, and supply
* the amplifier through its own ammeter
VSUP vin vin_ea 0
X1 vin_ea 0 ib1 fb1 ref comp1 err_amp
VFB1 fb1_src 0 dc 0.808 ac 1
RFB1 fb1_src fb1 1k
VCOMP1 comp1 0 dc 1.0 ac 0

* Drive FB to both ends of its range for the clamps
X3 vin 0 ib3 fb3 ref comp_low err_amp
VFB3 fb3_src 0 1.0
RFB3 fb3_src fb3 1k
X4 vin 0 ib4 fb4 ref comp_high err_amp
VFB4 fb4_src 0 0.6
RFB4 fb4_src fb4 1k

.control
op
let comp_low_v = v(comp_low)
let comp_high_v = v(comp_high)
echo "comp_low_v = $&comp_low_v"
echo "comp_high_v = $&comp_high_v"
let comp_current = i(VCOMP1)
set comp_current = "$&comp_current"
let supply_ua = i(VSUP) * 1e6
echo "supply_ua = $&supply_ua"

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
