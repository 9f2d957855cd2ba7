* err_amp COMP slew after large FB steps
VIN vin 0 {vdd}
VDD18 vdd18 0 {vdd18}
XBIAS vin 0 vin vin vin ib_cmp ib_ea bias

* Drive REF at 0.808 V through 1 kohm
VREF ref_src 0 0.808
RREF ref_src ref 1k

* Step FB between REF + 0.1 V and REF - 0.1 V through the divider's 445 kohm
* and its 100 fF, with 10 ns edges
VFB fb_src 0 PWL(0 0.908 2u 0.908 2.01u 0.708 82u 0.708 82.01u 0.908 162u 0.908)
RFB fb_src fb 445k
CFB fb 0 100f
X1 vin 0 ib_ea fb ref comp err_amp

* Load COMP with the PWM comparator, its other input held mid-range
VINP inp_src 0 0.9
RINP inp_src inp 1k
XCMP vin 0 vdd18 ib_cmp inp comp out pwm_comp
CLOAD out 0 10f

.tran 5n 162u

* Time COMP across its working range, 0.4 to 1.6 V, each way
.meas tran rise_start when v(comp)=0.4 rise=1 td=2u
.meas tran rise_end when v(comp)=1.6 rise=1 td=2u
.meas tran fall_start when v(comp)=1.6 fall=1 td=82u
.meas tran fall_end when v(comp)=0.4 fall=1 td=82u

.meas tran rise_v_us param='1.2 / ((rise_end - rise_start) * 1e6)'
.meas tran fall_v_us param='1.2 / ((fall_end - fall_start) * 1e6)'
.meas tran comp_slew_v_us param='min(rise_v_us, fall_v_us)'

.end
