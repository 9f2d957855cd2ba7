* slope_sum DC transfer
VIN vin 0 {vdd}
VDD18 vdd18 0 {vdd18}
XBIAS vin 0 vin vin ib_sum ib_cmp vin vin vin bias

* Supply the summer through its own ammeter
VSUP vin vin_sum 0
X1 vin_sum 0 ib_sum vsns vsnr vramp vsum slope_sum

* Drive the sense outputs through 1 kohm, VSNR near 1.3 V
VR snr_src 0 1.3
VD sns_src snr_src 0.3
RSNS sns_src vsns 1k
RSNR snr_src vsnr 1k

* Drive the ramp through 1 kohm
VRAMP ramp_src 0 0.5
RRAMP ramp_src vramp 1k

* Load VSUM with the comparator, VC at mid range
X2 vin 0 vdd18 ib_cmp vsum vc trip pwm_comp
VC vc 0 1.0
CTRIP trip 0 10f

.control
op
let supply_ua = i(VSUP) * 1e6
echo "supply_ua = $&supply_ua"

* Sweep the ramp with the sensed difference at 0.3 V
dc VRAMP 0 1.0 0.01
meas dc ramp_low find v(vsum) at=0.1
meas dc ramp_high find v(vsum) at=1.0
let ramp_gain = (ramp_high - ramp_low) / 0.9
echo "ramp_gain = $&ramp_gain"
set ramp_value = "$&ramp_gain"

* Sweep the sensed difference with the ramp at 0.5 V
alter VRAMP dc = 0.5
dc VD 0 1.25 0.01
meas dc sum_low find v(vsum) at=0.1
meas dc sum_high find v(vsum) at=1.0
let sum_gain = (sum_high - sum_low) / 0.9
echo "sum_gain = $&sum_gain"

* Extrapolate both lines to zero input
let offset_mv = (sum_low - 0.1 * sum_gain - 0.5 * $ramp_value) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
