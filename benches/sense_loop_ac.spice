* sense_amp local loop gain

* Bias block and the sense amplifier, opened between D2 and the sink's gate
XBIAS vin 0 ib_sa vin ib_sum vin vin vin vin bias
XSENSE vin 0 snsp snsn ib_sa vsns vsnr d2 g3 sense_amp_open

* Kelvin tap and the sense row
VIN vin 0 {vdd}
RTAP vin snsp 10
VSENSE vin row 0
RROW row snsn 60

* Next stage: the slope summer with its ramp held near UL
XSUM vin 0 ib_sum vsns vsnr vramp vsum slope_sum
VRAMP ramp 0 0.1
RRAMP ramp vramp 1k
CSUM vsum 0 100f

* Loop probe between D2 and the sink's gate, with the current injection at D2
VLOOP g3 d2 0
IPROBE 0 d2 0

.control
* Tian's method at each point: a voltage injection in the probe, then a current
* injection at D2. The loop is taken at idle and at full scale, where the
* sink's gm is largest. Plots ac1 to ac4 hold the four runs in this order.
alter @vloop[acmag] = 1
ac dec 50 1k 1g
let tv = -v(d2) / v(g3)
alter @vloop[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 1g
let ig = -i(vloop)
let ti = (1 - ig) / ig
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac phase_dc_idle find loop_deg at=1e3
meas ac unity_idle when loop_db=0 fall=1
meas ac phase_idle find loop_deg at=unity_idle
let margin_idle = 180 + phase_idle

alter VSENSE dc = 0.05
alter @iprobe[acmag] = 0
alter @vloop[acmag] = 1
ac dec 50 1k 1g
let tv = -v(d2) / v(g3)
alter @vloop[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 1g
let ig = -i(vloop)
let ti = (1 - ig) / ig
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac phase_dc_full find loop_deg at=1e3
meas ac unity_full when loop_db=0 fall=1
meas ac phase_full find loop_deg at=unity_full
let margin_full = 180 + phase_full

* Refuse a loop whose low-frequency gain is not negative feedback
let wrong_sign = abs(ac2.phase_dc_idle) gt 30 or abs(phase_dc_full) gt 30
if wrong_sign
  echo "Error: the loop gain is not near 0 degrees at 1 kHz"
else
  let margin = ac2.margin_idle
  if margin_full lt margin
    let margin = margin_full
  end
  let unity_idle_mhz = ac2.unity_idle / 1e6
  let unity_full_mhz = unity_full / 1e6
  echo "unity_idle_mhz = $&unity_idle_mhz"
  echo "unity_full_mhz = $&unity_full_mhz"
  echo "phase_margin_deg = $&margin"
end
.endc
