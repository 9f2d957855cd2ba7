* sense_amp step response

* Bias block and the sense amplifier
XBIAS vin 0 ib_sa vin ib_sum vin vin vin vin bias
XSENSE vin 0 snsp snsn ib_sa vsns vsnr sense_amp

* Kelvin tap with a series offset source, zero in the nominal run
VIN vin 0 {vdd}
VOFFSET vin tap 0
RTAP tap snsp 10

* Sense row: SNSN falls 40 mV below VIN at 100 ns with 10 ns edges
VSENSE vin row PULSE(0 0.04 100n 10n 10n 1 2)
RROW row snsn 60

* Next stage: the slope summer with its ramp held near UL
XSUM vin 0 ib_sum vsns vsnr vramp vsum slope_sum
VRAMP ramp 0 0.1
RRAMP ramp vramp 1k
CSUM vsum 0 100f

.control
* Run from zero input, then with -4 mV and +4 mV of offset
* A source that raises SNSP by 4 mV acts as an offset of -4 mV.
tran 0.1n 700n 0 0.2n
let step = v(vin) - v(row)
let output = v(vsns) - v(vsnr)
wrdata sense_step.txt step output
alter VOFFSET dc = -0.004
tran 0.1n 700n 0 0.2n
let step = v(vin) - v(row)
let output = v(vsns) - v(vsnr)
wrdata sense_step_neg.txt step output
alter VOFFSET dc = 0.004
tran 0.1n 700n 0 0.2n
let step = v(vin) - v(row)
let output = v(vsns) - v(vsnr)
wrdata sense_step_pos.txt step output
.endc
.end
