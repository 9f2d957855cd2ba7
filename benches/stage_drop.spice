stage drop at 0.45 A
.include stage.spice

* Supplies through their source resistance
vsup sup 0 {vdd}
rsup sup vinp 5m
rvin sup vin 10
cvin vin 0 100n
vlog log 0 {vdd18}
rhs log hs_on 1k

xstage hs_on vin vinp vin log 0 sw snsp snsn stage

* Switch current set by a load sink
iload sw 0 0.45

.control
op
let drop = (v(vinp) - v(sw)) * 1000
let gate = v(xstage.hg)
echo "drop_mv = $&drop"
echo "gate_v = $&gate"
.endc
.end
