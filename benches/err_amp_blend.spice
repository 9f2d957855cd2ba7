* err_amp target against SS
VIN vin 0 {vdd}

* Bias each amplifier from its own bias cell and switch replica
XBIAS1 vin 0 vin vin vin vin ib1 rr1 vin bias
XRR1 vin 0 rr1 trim0 trim1 trim2 trim3 itail1 ilim1 ron_ref
XBIAS2 vin 0 vin vin vin vin ib2 rr2 vin bias
XRR2 vin 0 rr2 trim0 trim1 trim2 trim3 itail2 ilim2 ron_ref

* Tie trim code 8, the nominal code at tt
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
XLIM2 vin ilim2 ilim_load

* Drive REF at 0.808 V through 1 kohm
VREF ref_src 0 0.808
RREF ref_src ref 1k

* Close the first amplifier on itself through its own network, so that at DC
* FB settles at the target that SS and REF set
VSS ss_src 0 pwl(0 0.44 10u 0.44 4690u 1.61)
RSS ss_src ss 100k
X1 vin 0 ib1 itail1 fb ref ss fb err_amp

* Drive FB and SS of the second from one source, FB through the divider's
* 445 kohm and SS through 100 kohm, with COMP free on its network
VFOLLOW follow_src 0 0.2
RFB2 follow_src fb2 445k
RSS2 follow_src ss2 100k
X2 vin 0 ib2 itail2 fb2 ref ss2 comp2 err_amp

.control
* Ramp SS from under FB's range to past its held level
* A .dc sweep costs a fresh operating point with gmin stepping at each level, about a
* second each. The loop follows SS slowly at low levels: at 2.5 mV/us FB lagged 3.2 mV
* behind the .dc point at SS = 0.5 V (tt), and at 0.25 mV/us 0.34 mV.
tran 1u 4690u 10u
let ss_level = v(ss)
setscale ss_level
wrdata err_amp_blend.dat v(fb)
reset

* Take COMP at three levels of FB = SS, the largest counting
set comp_follow_v = 0
foreach level 0.2 0.4 0.7
  alter VFOLLOW dc = $level
  op
  let comp_level = v(comp2)
  echo "err_amp_blend: COMP $&comp_level V with FB and SS at $level V"
  if comp_level > $comp_follow_v
    set comp_follow_v = "$&comp_level"
  end
end
echo "comp_follow_v = $comp_follow_v"
.endc
.end
