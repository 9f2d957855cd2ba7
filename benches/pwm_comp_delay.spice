* pwm_comp delay at 10 mV overdrive
VIN vin 0 {vdd}
VDD18 vdd18 0 {vdd18}
XBIAS vin 0 vin vin vin ib vin vin vin bias

* Supply the comparator through its own ammeter
VSUP vin vin_cmp 0
X1 vin_cmp 0 vdd18 ib inp inn out pwm_comp

* Hold INN at 0.8 V through 1 kohm
VINN inn_src 0 0.8
RINN inn_src inn 1k

* Ramp INP at 1 V/us through INN both ways, then step it to 10 mV overdrive with 2 ns edges
VINP inp_src 0 PWL(0 0.7 100n 0.7 300n 0.9 500n 0.9 700n 0.7 1000n 0.7 1002n 0.81 1300n 0.81 1350n 0.9 1500n 0.9 1502n 0.79 1800n 0.79)
RINP inp_src inp 1k

* Load OUT with the logic input and wire, estimated
CLOAD out 0 10f

.tran 0.1n 1800n

* Time the ramps from INP crossing INN + 10 mV and INN - 10 mV
.meas tran ramp_in_rise when v(inp)=0.81 rise=1
.meas tran ramp_out_rise when v(out)='vdd18/2' rise=1
.meas tran ramp_in_fall when v(inp)=0.79 fall=1
.meas tran ramp_out_fall when v(out)='vdd18/2' fall=1

* Time the steps from INP crossing INN
.meas tran step_in_rise when v(inp)=0.8 rise=2
.meas tran step_out_rise when v(out)='vdd18/2' rise=2
.meas tran step_in_fall when v(inp)=0.8 fall=2
.meas tran step_out_fall when v(out)='vdd18/2' fall=2

.meas tran ramp_rise_ns param='(ramp_out_rise - ramp_in_rise) * 1e9'
.meas tran ramp_fall_ns param='(ramp_out_fall - ramp_in_fall) * 1e9'
.meas tran step_rise_ns param='(step_out_rise - step_in_rise) * 1e9'
.meas tran step_fall_ns param='(step_out_fall - step_in_fall) * 1e9'
.meas tran delay_rise_ns param='max(ramp_rise_ns, step_rise_ns)'
.meas tran delay_fall_ns param='max(ramp_fall_ns, step_fall_ns)'

* Average the comparator's VIN current over the whole record
.meas tran vin_avg avg i(VSUP) from=0 to=1800n
.meas tran supply_ua param='vin_avg * 1e6'

.end
