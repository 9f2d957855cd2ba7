Voltage loop
============

The voltage loop compares FB with REF (0.808 V) in the error amplifier and sets COMP, the peak current that the current
loop asks for. FB comes from a 992 kohm and 808 kohm divider (445 kohm seen from FB), so VOUT = 1.8 V at balance. The
error amplifier is a transconductor whose output current flows into a type-II network on COMP: Rz in series with Cz to
GND, and Cp from COMP to GND. A clamp holds COMP between about 0.3 and 1.7 V, inside the 0.2 to 1.8 V that the PWM
comparator accepts.

Error amplifier
---------------

The input pair is two PMOS devices of W = 20 um and L = 20 um in their own n-well, biased at 5 uA each from a 10 uA
tail. Their area keeps the offset sigma near 1.2 mV, and their high overdrive (gm/I near 3.4 at tt) gives the pair a
wide linear input range. Each drain feeds an NMOS diode of two stacked units, and the transconductance is halved after
the pair by mirrors that copy the diode current 2:1. The REF side sinks from COMP directly, the FB side through a 1:1
PMOS mirror, so COMP rises when FB falls. Every mirror is a stacked pair with an effective length of 40 um, and every
mirror drain is held at the same voltage by a cascode, so neither random nor systematic mirror errors add much to the
pair's own offset. The PMOS cascodes sit in their own n-wells with the bulk on their source, so their drain leakage
stays inside the branch at 125 C.

.. list-table:: err_amp ports
   :header-rows: 1

   * - Port
     - Use
   * - VIN, GND
     - Supply, 3.0 to 5.5 V
   * - IB
     - Bias input, sinks 5 uA into the bias block
   * - FB, REF
     - Feedback and reference inputs, 0.808 V in regulation
   * - COMP
     - Output into the type-II network and the PWM comparator

No resistor degenerates the pair. An error in a mirror current is referred to the input through the full gm of the pair,
not through a resistor.

.. list-table:: Error amplifier, from development runs of err_amp_ac at each corner and over 30 samples (the README gives the sign-off run)
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Output resistance (Mohm)
     - Supply (uA)
     - COMP clamp, low and high (V)
     - Offset over 30 samples (mV)
   * - tt
     - 8.82
     - 732
     - 38.3
     - 0.319, 1.726
     - -2.06 to 4.11
   * - ss_cold
     - 7.43
     - 1180
     - 20.9
     - 0.293, 1.704
     - -2.60 to 3.39
   * - ss_hot
     - 7.10
     - 716
     - 35.3
     - 0.323, 1.672
     - -2.68 to 3.34
   * - ff_cold
     - 10.66
     - 641
     - 40.6
     - 0.317, 1.745
     - -0.33 to 6.04

The offset row (err_amp_offset, every one of 30 samples within 8 mV) is judged at tt, where the samples give a sigma of
1.35 mV. The other corners are shown for information. Their 30-sample runs were made before Cz was reduced, which does
not enter any of these figures. At ff_cold about 2.5 mV of the offset is systematic.

Compensation
------------

Above the load pole the loop gain falls as 1/f, and the crossover is close to

.. math::

   f_c = \frac{0.449 \, G_m R_z}{2 \pi R_i C_{out}}

where 0.449 is the divider ratio and Ri is the current loop's transresistance, 25 times the on-resistance of the
high-side switch. Ri is highest at ss_hot with VIN = 3.0 V and lowest at ff_cold with VIN = 5.5 V. Gm and Rz both
follow the corner, and their product moves much less than either, because the tail current comes from the constant-gm
bias, whose reference is the same resistor type as Rz. Gm Rz is 2.14 at ss_hot, 2.28 at tt and 2.37 at ff_cold.

.. list-table:: Network values (nominal, and at the corners from the kit's models)
   :header-rows: 1

   * - Part
     - Kit devices
     - tt
     - ss_hot
     - ff_cold
   * - Rz
     - four res_high_po_0p35, L = 64 um, in series
     - 259 kohm
     - 302 kohm
     - 222 kohm
   * - Cz
     - two cap_mim_m3_1, 82 by 82 um
     - 27.0 pF
     - 30.2 pF
     - 24.0 pF
   * - Cp
     - one cap_mim_m3_1, 10 by 10 um, plus about 0.3 pF of clamp and cascode drains
     - 0.5 pF
     - 0.56 pF
     - 0.44 pF

Ri varies by 2.5 times across the corners, so the crossover does too, and the network is set at ff_cold, where the
margin is least. There the ramp (0.83 V/us) is large against the sensed up-slope (about 0.6 V/us), and the sampled
current loop behaves like a pole near 190 kHz rather than the double pole at 500 kHz. The previous network (Rz of 387
kohm, Cz of 13.5 pF) crossed over at about 120 kHz there with 32 degrees of margin, and the regulation run at ff_cold
rang at about 125 kHz with a damping ratio near 0.3. Rz is now two thirds of that and Cz twice, which lowers the
crossover at ff_cold to about 88 kHz and its zero to 30 kHz. The cost is a slower loop at the other corners, where the
crossover falls to 36 kHz at ss_hot.

The estimate below uses the usual sampled-data model of peak-current-mode control, in which the ramp moves the
current loop's low-frequency pole up and sets the Q of the double pole at half the switching frequency, with
Q = 1 / (pi (mc D' - 0.5)) and mc = 1 + Se/Sn. Ri is from the stage bench (the drop at 0.45 A times 25), Gm from
err_amp_ac, the ramp from the slope bench, and the FB pole (445 kohm with 100 fF and about 0.45 pF of input pair)
and Cp are counted. The model bench measures the margin itself, from a simulation of the model with each corner's
block figures, and that figure is the one that the voltage_loop_margin row judges.

.. list-table:: Loop estimate at 300 mA, with Ri, Gm and the ramp from development runs at each corner
   :header-rows: 1

   * - Corner
     - VIN (V)
     - Ri (V/A)
     - Gm (uS)
     - Ramp (V/us)
     - Zero (kHz)
     - Crossover (kHz)
     - Sampling Q
     - Phase margin (deg)
     - Gain margin
   * - tt
     - 5.0
     - 1.05
     - 8.82
     - 0.77
     - 22.8
     - 68
     - 0.49
     - 65
     - 5.6
   * - ss_cold
     - 3.0
     - 1.31
     - 7.43
     - 0.77
     - 19.0
     - 51
     - 0.98
     - 75
     - 6.7
   * - ss_hot
     - 3.0
     - 2.01
     - 7.10
     - 0.70
     - 17.4
     - 36
     - 3.5
     - 78
     - 6.2
   * - ff_cold
     - 5.5
     - 0.79
     - 10.66
     - 0.83
     - 29.9
     - 88
     - 0.36
     - 51
     - 4.4

The same estimate gives the previous network 32 degrees at ff_cold and 49 at tt.

Settling
--------

Once COMP has reached its final value, whatever part of it is still carried by Rz rather than by Cz is held by a FB
error of (COMP - V(Cz)) / (Gm Rz), and that error decays with the slow closed-loop pole, close to the zero. Rz Cz is
7.0 us at tt and 9.1 us at ss_hot, and a fit of VOUT over 25 to 70 us of a regulation run at ss_hot gives 10.2 us. Each
run starts Cz at COMP's preset, while COMP settles at 1.39 V at ss_hot and 0.88 V at tt, so ss_hot sets the length of
the runs. The regulation run lasts 75 us and the recovery runs 85 us. The bench judges the last 20 cycles, so the run
must have settled about 20 us before its end. The previous network (Rz Cz of 5.2 us at tt) needed 55 and 60
us, and the lower crossover that the margin at ff_cold needs costs about a third more simulated time in every loop run.

.. list-table:: Closed-loop runs at 300 mA, development runs in /work/runs/pm (the README gives the sign-off run)
   :header-rows: 1

   * - Bench
     - Corner
     - Start
     - VOUT (V)
     - COMP (V)
     - VOUT drift (mV)
   * - loop
     - tt, 5.0 V
     - COMP 0.9 V
     - 1.8016
     - 0.883
     - -0.07
   * - loop
     - tt, 3.0 V
     - COMP 0.9 V
     - 1.8001
     - 1.201
     - 0.05
   * - loop
     - ss_hot, 3.0 V
     - COMP 0.9 V
     - 1.7940
     - 1.393
     - 1.08
   * - loop
     - ff_cold, 5.5 V (55 us run)
     - COMP 0.9 V
     - 1.8057
     - 0.764
     - 0.00
   * - loop_recovery
     - ss_hot, 3.0 V (90 us run)
     - COMP 1.5 V, VOUT 1.746 V
     - 1.7951
     - 1.393
     - -0.18
   * - loop_recovery
     - ss_hot, 3.0 V (90 us run)
     - COMP 0.3 V, VOUT 1.854 V
     - 1.7944
     - 1.393
     - 0.53

With the previous network the regulation run at ff_cold rang at about 125 kHz, each peak about a seventh of the one before
it. With the present network the same run shows no ringing in its 1 us averages, and VOUT is within 5 mV of its final
value 20 us after the start.

The low start at ss_hot is the slowest. COMP and Cz start at 0.3 V against a final 1.39 V, VOUT falls to about 1.26 V
within 8 us, and it is back within 5 mV of its final value after about 55 us.

At ss_hot COMP sits 0.3 V below the upper clamp, and at 125 C the clamp's subthreshold current there is about 9 nA.
That current lowers the amplifier's output resistance from 716 to 6.2 Mohm and moves FB by about 2 mV, so VOUT settles
about 5 mV below 1.8 V at ss_hot. The settling hardly changes, because the resistance is still far above Rz.

COMP slew
---------

When FB is 0.1 V away from REF, the amplifier delivers Gm times 0.1 V, so COMP steps through Rz and then moves at Gm
0.1 V / (Cz + Cp). That rate equals 0.1 V times Gm Rz times 2 pi fz, so with the zero below the crossover it cannot
exceed about 0.1 V/us at ss_hot, and the comp_slew_rate row (0.2 V/us) is not met. The present network, with its lower
crossover and zero, halves the rate again. Two nonlinear boosts were tried with the previous network, and both are
described in doc/failures.rst. A boost that charges Cz only beyond a dead zone put the regulation run at tt into a limit
cycle between the COMP clamps. A boost into COMP, limited to about 4 uA, kept tt and ss_hot stable, but it put the
regulation run at ff_cold with VIN = 5.5 V into a limit cycle near 130 kHz. Any such boost grows with the process from
ss_hot to ff_cold, while the loop's gain margin shrinks, so the row stays open. For errors that steer most of the
pair's tail, the amplifier delivers its full 5 uA (tt), which moves COMP by up to 1.3 V through Rz at once and Cz at
0.18 V/us.

.. list-table:: COMP across 0.4 to 1.6 V with FB 0.1 V off REF, development runs of err_amp_slew
   :header-rows: 1

   * - Design
     - Corner
     - Rising (V/us)
     - Falling (V/us)
   * - first cut
     - tt
     - 0.048
     - 0.046
   * - previous network
     - tt
     - 0.074
     - 0.070
   * - previous network
     - ss_cold
     - 0.053
     - 0.057
   * - previous network
     - ss_hot
     - 0.039
     - 0.049
   * - previous network
     - ff_cold
     - 0.109
     - 0.096
   * - present network
     - tt
     - 0.035
     - 0.034
   * - present network
     - ss_cold
     - 0.025
     - 0.027
   * - present network
     - ss_hot
     - 0.020
     - 0.024
   * - present network
     - ff_cold
     - 0.051
     - 0.045
   * - boost into COMP, limited to 4 uA (removed)
     - ss_hot
     - 0.139
     - 0.180
   * - boost into COMP, limited to 4 uA (removed)
     - ff_cold
     - 0.447
     - 0.464

Real-number model
-----------------

model/diopcm_model.sv is a timed real-number model of the controller and the bench stage, which you can run in
Icarus (iverilog -g2012). It holds rtl/pwm_logic.sv itself, so the latch, blanking and duty clamp are the product's.
The oscillator (diopcm_osc) and the PWM comparator (diopcm_cmp) are modules of their own, and osc_on, osc_max,
cmp_trip and hs_on are signals of the top module diopcm_model, so that a bench of the logic can drive and watch them.
The analog state is stepped on every edge of the 100 MHz clock and at every switching event:

- SW is VIN less the high-side drop while the high side conducts, the low-side drop while the low side conducts, and
  a diode drop below ground in the dead times.
- The inductor (4.7 uH, 1.48 ohm), the output capacitor (2.2 uF, 10 mohm), the load and the 992 and 808 kohm
  divider follow SW. FB carries 100 fF and the amplifier's input capacitance.
- The amplifier drives COMP with its measured output current over REF - FB, plus its static current over COMP with
  FB at REF, which holds its output resistance, offset and clamps. COMP carries Cp, and Rz in series with Cz.
- VSUM is the ramp from each ON rise plus the sensed drop. The sensed drop follows the sense gain times the switch
  drop plus the offset, with a delay and a time constant, once the rows conduct.
- The comparator's output follows VSUM's crossing of COMP after its rising or falling delay, and the stage moves the
  gates after its four delays from hs_on.

The model stops with an error when a parameter is missing or is no number, when a line of the file does not parse,
and when a run control is missing.

Model bench
~~~~~~~~~~~

The model bench (model/model.tcl, entered as the bench model) measures every parameter at its own corner from the
transistor netlists, writes them to model_params.txt in its run folder, and runs the model on them.

.. list-table:: Model parameters and the runs that measure them
   :header-rows: 1

   * - Parameters
     - Run
   * - Switch resistances, diode drop and slope, sense gain and offset
     - DC sweeps of the stage's load current from 0.05 to 0.5 A, with the high side on (its rows feeding the sense
       amplifier and the summer), the low side on, and both off. The offset is referred to the sense input from VSUM
       with the rows off, so the amplifier's input current in the rows is part of it.
   * - Stage delays, sense delay and time constant
     - A 600 ns pulse of hs_on through 1 kohm into the stage at 0.3 A, with the sense path attached. The delays run
       from hs_on's crossing of half the logic rail to SW's crossings of VIN/2 and of half the diode drop. The sense
       delay and time constant come from VSUM's 10% and 90% points after SW rises.
   * - Gm, output admittance, Rz, Cz, Cp, FB capacitance, both current tables
     - AC and DC runs of the error amplifier with COMP held and loaded by the comparator: Gm at 1 kHz, the output
       admittance at 1 mHz, 1 kHz and 1 MHz, a COMP sweep from 0.1 to 1.9 V and an FB sweep 0.5 V each side of REF.
   * - Period, maximum duty, MAX timing, ramp rate and start, comparator delays
     - The trim search, then 12 us of the trimmed oscillator, summer and comparator at the corner, with the
       sense amplifier idle and the comparator's threshold at 0.5 V.

The bench then settles the model from COMP at 0.9 V and VOUT 3% low, and starts one closed-loop transistor run of
56 us (scripts/loopdeck.tcl, the loop bench's circuit) with COMP and Cz 0.15 V above the model's COMP and VOUT 2.5%
high. Both are judged over their last 10 cycles, only once VOUT and COMP move by less than 2.5 mV and 10 mV between
the halves of those cycles, and duty is the share of each cycle that SW spends above VIN/2. duty_error_pct is the
model's duty less the transistors', in points.

The loop gain comes from the model alone. A 10 mV sine is injected between VOUT and the divider's top at 4 to 100
divisions of the switching frequency, so that every harmonic of the ripple drops out of the record. After 30 us the
loop gain is read over whole periods as -VOUT/top at the injected frequency, and the crossover and its phase are
interpolated between the two frequencies around it. recovery_us is the time from a 150 to 300 mA load step, made
by the load's resistance with 100 ns edges, until VOUT stays within 2% of its final value, measured as the load-step
bench measures it (scripts/loadstep.tcl).

`make model` runs the bench at tt. `make model-loop` runs the same block runs and model without the transistor run
(tests/model_loop.toml) and fails when the crossover at tt leaves 50 to 150 kHz or the zero is not below it. The
planted fault fault_circuit_model enters the high-side switch in benches/stage.spice at 40% of its width. The
converter still regulates, but the model's crossover at tt falls from 57 kHz to 18.1 kHz, below the 22.8 kHz zero,
and make model-loop fails on it (run on a patched copy in /work/runs/pm/fcopy), while it passes on the unpatched
project.

.. list-table:: Model figures at 300 mA with the present network, development runs in /work/runs/pm/model56 (tt, ss_cold, ss_hot, 56 us transistor run) and /work/runs/pm/model (ff_cold, 36 us transistor run); the README gives the sign-off run
   :header-rows: 1

   * - Corner
     - Model duty (%)
     - Transistor duty (%)
     - Duty error (points)
     - Crossover (kHz)
     - Zero (kHz)
     - Phase margin (deg)
     - Recovery (us)
   * - tt, 5.0 V
     - 45.438
     - 45.450
     - -0.012
     - 57.00
     - 22.84
     - 70.29
     - 14.68
   * - ss_cold, 3.0 V
     - 75.878
     - 75.976
     - -0.098
     - 40.54
     - 19.13
     - 79.56
     - 20.75
   * - ss_hot, 3.0 V
     - 75.816
     - 75.986
     - -0.171
     - 27.74
     - 17.52
     - 86.61
     - 27.16
   * - ff_cold, 5.5 V
     - 41.335
     - 41.362
     - -0.027
     - 75.05
     - 29.99
     - 58.17
     - 9.14

Every corner has at least 45 degrees, and ff_cold, where the margin is least, has 58. With the previous network the
model gave 42.2 degrees at ff_cold (crossover 106.6 kHz, zero 40.2 kHz) and 55.5 at tt (run /work/runs/model), against
the estimate's 32 and 49. The model's crossovers lie below the estimate's at every corner (27.7 against 36 kHz at
ss_hot), because the estimate takes the peak current as COMP over Ri and leaves out the sense path's delay and time
constant. The cause of that difference has not been traced further. Every duty error is within 0.2 points. Load-step
recovery is a stretch row, and ss_cold and ss_hot miss its 20 us, because the lower crossover there makes the loop
slower. At tt the model's step agrees with the transistors' (doc/datasheet.rst). The transistor run takes most of the
bench's time, about 8 minutes of wall time per corner with four runs on the machine.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it shows
   * - err_amp_ac
     - Gm, output resistance, clamp levels, supply and offset, with COMP held at 1.0 V. Run it with 30 samples at tt
       for the offset row.
   * - err_amp_slew
     - COMP's rate across 0.4 to 1.6 V with FB stepped 0.1 V each side of REF through 445 kohm and 100 fF, COMP loaded
       by the PWM comparator. It prints the slower of the two directions.
   * - loop, loop_recovery
     - The whole controller with the bench stage. Each run prints vout_drift_mv, the change of the mean VOUT from the
       first to the second half of the last 20 cycles, with its sign. The bench rejects a run whose VOUT drift exceeds
       5 mV or whose COMP drift exceeds 20 mV, and the own rows hold the VOUT drift within 2.5 mV.
   * - model
     - The block runs, the real-number model and one short closed-loop transistor run at each corner. It prints
       duty_error_pct, phase_margin_deg and recovery_us, with the model's crossover, zero and duty and the
       transistors' duty.
