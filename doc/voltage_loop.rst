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
