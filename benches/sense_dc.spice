* sense_amp DC transfer

* Bias block and the sense amplifier
XBIAS vin 0 ib_sa vin ib_sum vin vin vin vin bias
XSENSE vin 0 snsp snsn ib_sa vsns vsnr sense_amp

* Kelvin tap and the 1:1000 sense row, swept below VIN
VIN vin 0 {vdd}
RTAP vin snsp 10
VSENSE vin row 0
RROW row snsn 60

* Next stage: the slope summer with its ramp held near UL
XSUM vin 0 ib_sum vsns vsnr vramp vsum slope_sum
VRAMP ramp 0 0.1
RRAMP ramp vramp 1k
CSUM vsum 0 100f

.control
dc VSENSE 0 0.052 0.0005
let input = v(snsp) - v(snsn)
let output = v(vsns) - v(vsnr)
wrdata sense_sweep.txt input output
.endc
.end
