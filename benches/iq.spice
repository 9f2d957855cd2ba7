quiescent current of the controller core
.include ../spice/diopcm.spice

* Supplies: VIN for the core, the logic rail apart
vvin sup 0 {vdd}
rvin sup vin 10
cvin vin 0 100n
vlog log 0 {vdd18}
rlog log vdd18 1
cvdd18 vdd18 0 10n

* Sense inputs idle at VIN through the sense rows' resistance
rsnsp vin snsp 1
rsnsn vin snsn 60

* Reference, feedback and clock through their source resistance
vref refs 0 0.808
rref refs ref 1k
vfb fbs 0 0.808
rfb fbs fb 450k
cfb fb 0 100f
vclk clks 0 pulse(0 {vdd18} 0 1n 1n 4n 10n)
rclk clks clk 50
rrst log rst_n 10k

* Mid trim code, tied through resistors
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 0 10k
rt3 log trim3 10k

* Switch command loaded as the level shifter input
xdut vin 0 vdd18 snsp snsn ref fb trim0 trim1 trim2 trim3 clk rst_n hs_on comp ss diopcm
chs hs_on 0 20f

.control
save i(vvin) v(xdut.osc_on)
tran 2n 12u
meas tran start when v(xdut.osc_on)=0.8 rise=3
meas tran stop when v(xdut.osc_on)=0.8 rise=9
meas tran supply avg i(vvin) from=$&start to=$&stop
let current = -supply * 1000
echo "vin_current_ma = $&current"
.endc
.end
