Voltage loop
============

The voltage loop compares FB with REF (0.808 V) in the error amplifier and sets COMP, the peak current that the current
loop asks for. FB comes from a 992 kohm and 808 kohm divider (445 kohm seen from FB), so VOUT = 1.8 V at balance. The
error amplifier is a transconductor whose output current flows into a type-II network on COMP: Rz in series with Cz to
GND, and Cp from COMP to GND. Clamps hold COMP between about 0.3 and 1.75 V, inside the 0.2 to 1.8 V that the PWM
comparator accepts.

The current loop's transresistance Ri is 25 times the high-side switch's on-resistance, and that resistance moves 2.5
times across the corners (31.8 mohm at ff_cold with VIN = 5.5 V, 80.8 mohm at ss_hot with VIN = 3.0 V), because the
switch's gate drive is VIN. The amplifier's Gm therefore follows a replica of the switch, so that the crossover stays
between about 50 and 85 kHz at every corner.

Switch replica
--------------

ron_ref is a string of 32 of the switch's own fingers (pfet_g5v0d10v5, W = 60 um, L = 0.5 um) in series, gates on GND
and bodies on VIN, so each finger sees the switch's gate drive and temperature. A weak-inversion constant-gm core
(eight units against one, R1 of res_high_po_1p41) makes a PTAT-over-R current, and a strong-inversion copy of it,
eight times larger, runs through the string, about 30 uA at tt. A converter of NMOS followers and an NMOS pair forces
the string's drop onto R2 (two res_high_po_1p41 units) through a PMOS pass device in its own well, and the current in
R2 is copied out as ITAIL and ILIM. ITAIL's copy takes the oscillator's four trim bits (16 + code units against 14 in
the diode), ILIM's does not. A start-up branch pulls the converter's output down until the output diode conducts,
because at power-up the only error that turns the pass device on is the string's own drop.

.. list-table:: ron_ref ports
   :header-rows: 1

   * - Port
     - Use
   * - VIN, GND
     - Supply, 3.0 to 5.5 V
   * - IB
     - Bias input, sinks 5 uA into the bias block (IB_RR)
   * - TRIM0 to TRIM3
     - The oscillator's fuses, which also scale ITAIL
   * - ITAIL
     - Sinks the error amplifier's tail current from its PMOS diode
   * - ILIM
     - Sinks the same converter current, untrimmed, for the current limit that a later release adds

With the pair of the error amplifier in weak inversion, each side carrying ITAIL/2 and the output copied 2:1,

.. math::

   G_m = \frac{I_{TAIL}}{4 n_p U_T}, \qquad
   I_{TAIL} = \frac{16 + t}{14} \cdot \frac{32 R_f \cdot k \, n_n U_T \ln 8 / R_1}{R_2}

where Rf is one finger's resistance, k the copy ratio into the string and t the trim code, so

.. math::

   \frac{G_m R_z}{R_i} \propto \frac{R_f}{R_{on}} \cdot \frac{n_n}{n_p} \cdot (16 + t) \frac{R_z}{R_1 R_2}

Ron is 1/2000 of Rf (2000 fingers), and UT cancels. The resistors leave one factor 1/R, which no ratio of the chip's
resistors, currents and PTAT voltages removes. Production test sets t so that (16 + t) is proportional to RREF C1 at
27 C, which cancels the resistor's process spread, so the law keeps C1's spread, the resistor's drift from 27 C, the
string's tracking of a single finger and the ratio of the slope factors. C1 is high at the slow corners, where the
loop is slowest, so the residual leans the right way.

.. list-table:: Replica and loop gain at each corner, ``signoff sim signoff/diopcm.toml ron_ref`` and ``signoff sim tests/model_loop.toml model_loop`` of commit 264783b
   :header-rows: 1

   * - Corner
     - Trim code
     - String drop (mV)
     - ITAIL (uA)
     - Gm (uS)
     - Rz (kohm)
     - Ri (V/A)
     - Gm Rz / Ri, against tt
   * - tt, 5.0 V
     - 7
     - 71.8
     - 2.09
     - 12.34
     - 243.0
     - 1.048
     - 1.00
   * - ss_cold, 3.0 V
     - 13
     - 49.8
     - 1.63
     - 10.67
     - 249.5
     - 1.317
     - 0.71
   * - ss_hot, 3.0 V
     - 13
     - 138.6
     - 4.24
     - 16.73
     - 275.3
     - 2.020
     - 0.80
   * - ff_cold, 5.5 V
     - 2
     - 57.2
     - 1.61
     - 12.95
     - 211.5
     - 0.794
     - 1.21

Gm, Rz and Ri are the model bench's own figures at the trimmed code. Gm Rz / Ri spans 0.71 to 1.21 of its value at tt,
against 0.49 to 1.38 with the previous amplifier, whose tail came from the constant-gm bias. The core and the pair
drift from weak towards moderate inversion at the slow corners, which costs about a quarter at ss_cold. Over 30
mismatch samples at tt (ron_ref_mismatch, code 8) ITAIL stays within -3.5 to +2.7% of its mismatch-free value (sigma
1.48%). The converter's offset sigma is 0.51 mV on a 72 mV drop, which misses the 0.4 mV that the block was asked
for; the string current's own spread (sigma 1.2%) is the larger part of ITAIL's spread, so the 5% row holds. The
current limit's mismatch rows, which ILIM's share of that offset bears on, come with the limit. The converter's loop has 66 to 75 degrees of phase margin (ron_ref_loop), and ITAIL is within 5% of
its final value 11 to 19 us into a 10 us VIN ramp (startup).

The loop gain follows the replica, not your switch, so your high-side switch must be built from the replica's finger
and driven from 0 V to VIN, as the datasheet requires.

Error amplifier
---------------

The input pair is two PMOS devices of W = 200 um and L = 1 um in their own n-well, biased from ITAIL through a PMOS
diode and copied 1:1 into the tail, so they stay in weak inversion at every corner. Each drain feeds an NMOS diode of
two stacked units, and the transconductance is halved after the pair by mirrors that copy the diode current 2:1. The
REF side sinks from COMP directly, the FB side through a 1:1 PMOS mirror, so COMP rises when FB falls. Every mirror is a
stacked pair with an effective length of 40 um, and every mirror drain is held at the same voltage by a cascode.

A weak-inversion pair saturates at about 2 n UT of input, so its largest output current is about ITAIL/2. Two boost
pairs, each on a tail of twice ITAIL, give COMP its large-signal current. One compares FB with a tap of the clamp
string at 13/14 of REF, the other with a tap at 15/14 of REF, and each sinks a threshold of 0.8 ITAIL before its excess
is mirrored into or out of COMP. The boost starts 40 to 47 mV from REF at every corner, so the small-signal loop and
the output ripple never reach it, and it grows with ITAIL, so it is largest at ss_hot, where the loop is slowest.

The lower clamp is an NMOS follower from VIN whose gate sits at a string tap. The upper clamp is a PMOS follower from
COMP to GND that drains through a switch, and a small comparator against 2 REF closes the switch above about 1.62 V.
Below that the follower draws nothing, so COMP held at 1.6 V with FB at REF draws within 7 nA at every corner, against
501 nA at ss_hot for the plain follower. Both followers are W = 160 um, so they hold COMP inside the clamp rows
against the boost.

.. list-table:: err_amp ports
   :header-rows: 1

   * - Port
     - Use
   * - VIN, GND
     - Supply, 3.0 to 5.5 V
   * - IB
     - Bias input, sinks 5 uA into the bias block
   * - ITAIL
     - Tail current input, sunk by ron_ref from the amplifier's PMOS diode
   * - FB, REF
     - Feedback and reference inputs, 0.808 V in regulation
   * - COMP
     - Output into the type-II network and the PWM comparator

.. list-table:: Error amplifier, ``signoff sim signoff/diopcm.toml err_amp_ac err_amp_slew`` at each corner (err_amp_ac at code 8, err_amp_slew at the corner's trimmed code), of commit 264783b
   :header-rows: 1

   * - Corner
     - Gm at code 8 (uS)
     - Supply (uA)
     - COMP clamp, low and high (V)
     - Current from COMP at 1.6 V (nA)
     - COMP slew, rising and falling (V/us)
   * - tt
     - 13.14
     - 42.2
     - 0.294, 1.733
     - -1.9
     - 2.15, 0.80
   * - ss_cold
     - 9.16
     - 23.9
     - 0.287, 1.729
     - -0.01
     - 0.56, 0.41
   * - ss_hot
     - 14.24
     - 49.4
     - 0.260, 1.764
     - 1.05
     - 7.75, 1.79
   * - ff_cold
     - 16.82
     - 43.9
     - 0.306, 1.719
     - -6.9
     - 1.78, 0.54

Over 30 mismatch samples at tt the offset lies within -2.96 and +2.61 mV (err_amp_offset, within 8 mV). A negative
current from COMP is the amplifier's own output current with FB at REF.

Compensation
------------

Above the load pole the loop gain falls as 1/f, and the crossover is close to

.. math::

   f_c = \frac{0.449 \, G_m R_z}{2 \pi R_i C_{out}}

where 0.449 is the divider ratio. The network is unchanged from the previous amplifier.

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
     - one cap_mim_m3_1, 10 by 10 um, plus the drains of the clamps and the boost
     - 0.75 pF
     - 0.81 pF
     - 0.71 pF

ff_cold sets the upper end. There the ramp (0.83 V/us) is large against the sensed up-slope, and the sampled current
loop behaves like a pole near 190 kHz rather than the double pole at 500 kHz, so the margin falls as the crossover
rises towards it. The sampled double pole's Q, 1 / (pi (mc D' - 0.5)) with mc = 1 + Se/Sn, is about 0.5 at tt, 1.0 at
ss_cold, 1.1 at ss_hot and 0.36 at ff_cold with the measured slopes.

.. list-table:: Voltage loop from the model at each corner's block figures, ``signoff sim tests/model_loop.toml model_loop`` of commit 264783b (the README gives the sign-off run)
   :header-rows: 1

   * - Corner
     - Crossover (kHz)
     - Zero (kHz)
     - Phase margin (deg)
     - Load-step recovery (us)
     - Undershoot (mV)
   * - tt, 5.0 V
     - 73.3
     - 24.3
     - 63.2
     - 12.6
     - 112.0
   * - ss_cold, 3.0 V
     - 54.5
     - 21.1
     - 71.9
     - 16.0
     - 132.6
   * - ss_hot, 3.0 V
     - 65.4
     - 19.1
     - 71.3
     - 15.4
     - 100.5
   * - ff_cold, 5.5 V
     - 84.5
     - 31.4
     - 54.3
     - 9.0
     - 113.0

The previous amplifier gave 27.7 kHz at ss_hot and 75 kHz at ff_cold, and 27.2 us of recovery at ss_hot.

Settling
--------

The closed-loop benches start every run from an idle state in which FB is held at REF and COMP at its start, and the
idle stops at a fall of ON. The idle starts from the operating point that ngspice finds with the logic in reset, which
holds ron_ref's ITAIL at its settled value, and runs 2 us for the oscillator; where no operating point is found it
starts from zero and runs 10 us, which outlasts ron_ref's start of about 7 us at ss_cold. The regulation runs, the
sense offset run and the model bench's transistor run start from the state that the model predicts at the same corner,
with the trim code that the model's own trim search chose, while the wrong starts, which the loop bench runs beside
the regulation run at tt and ss_hot, keep their presets (COMP at 1.5 V with VOUT 3% low, and 0.3 V with VOUT 3% high)
and hold nothing. The logic holds the first ON edge after reset, so the switch first turns on a whole period into each
run. Through that gap and one more cycle, the preset runs hold VOUT at the model's value at turn-on through 10 mohm
and COMP at the model's value through 10 kohm, with the inductor preset so that its fall over the gap ends at the
model's turn-on current; at the logic's second turn-on both holds are let go, and the run goes on from a settled
cycle. Each bench checks that the holds were let go before the first cycle that it judges. Each held run lasts the
gap, one period, the cycles that it judges and one cycle more, in the corner's own period from the model.
scripts/loopdeck.tcl holds every run's length in one place, and each bench prints when the run first met its drift
gates. The whole-circuit runs keep ngspice's default truncation-error tolerance (trtol 7, as every block bench has),
which ngspice would otherwise lower to 1 because of the logic's XSPICE devices. The regulation deck that `signoff sim
signoff/diopcm.toml loop --corner ff_cold` wrote at 996bf14, rerun with `set xtrtol=7`, took 23% fewer time points and
moved VOUT by 0.04 mV, COMP by 0.4 mV and the on-time by 0.05 ns. `tclsh scripts/wholetime.tcl
build/signoff/diopcm/spec` adds up the transient stop times of every run that simulates the whole controller, and
.ci/run prints it.

COMP slew
---------

For errors beyond the dead zone, the boost moves COMP by its current times Rz at once and then charges Cz. With FB
0.1 V off REF through 445 kohm, COMP crosses 0.4 to 1.6 V at 0.41 V/us or faster at every corner, ss_cold falling
being the slowest (table above), against the 0.2 V/us of comp_slew_rate. The fall is the slower direction everywhere,
because the lower clamp's follower already conducts near 0.4 V. The two earlier boosts (doc/failures.rst) took a fixed
current, which grew towards ff_cold where the gain margin is least. This one is scaled from ITAIL, which is smallest
at ff_cold.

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

The bench then settles the model from COMP at 0.9 V and VOUT 3% low, and starts one closed-loop transistor run from
the model's settled state (COMP, Cz, VOUT, FB and the inductor, as the loop bench starts). Both are judged over their
last 10 cycles, only once VOUT and COMP move by less than 2.5 mV and 10 mV between the halves of those cycles, and duty
is the share of each cycle that SW spends above VIN/2. duty_error_pct is the model's duty less the transistors', in
points. ``tclsh model/model.tcl predict`` stops after the settled state and writes it for the loop bench, which runs it
in its own folder.

The loop gain comes from the model alone. A 10 mV sine is injected between VOUT and the divider's top at 4 to 100
divisions of the switching frequency, so that every harmonic of the ripple drops out of the record. After 30 us the
loop gain is read over whole periods as -VOUT/top at the injected frequency, and the crossover and its phase are
interpolated between the two frequencies around it. recovery_us is the time from a 150 to 300 mA load step, made
by the load's resistance with 100 ns edges, until VOUT stays within 2% of its final value, and undershoot_mv the mean
VOUT before the step less its lowest value after it, both measured as the load-step bench measures them
(scripts/loadstep.tcl). The model follows the amplifier's measured current over FB, so the boost's dead zone enters
it, and tests/test_model_drive.tcl runs the model on a made-up table with a dead zone and a boost.

`make model` runs the bench at tt. `make model-loop` runs the same block runs and model without the transistor run
(tests/model_loop.toml) at the four corners side by side, and fails when the crossover at any corner leaves 50 to
150 kHz or the zero is not below it. The planted fault fault_circuit_model enters the high-side switch in
benches/stage.spice at 40% of its width. Gm follows the replica, not the stage's switch, so Ri rises 2.5 times while
Gm stays, and the crossover falls below 50 kHz at every corner.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it shows
   * - ron_ref
     - ITAIL, ILIM, the string's drop and the replica's VIN current at the corner's trimmed code, read over the last
       10 us of a run from a VIN ramp.
   * - ron_ref_loop
     - The converter's loop gain, opened at the follower's gate on X in a copy of the leaf, at code 8.
   * - ron_ref_mismatch
     - ITAIL in each mismatch sample against its mismatch-free value in the same run, and the converter's offset, at
       code 8. Run it with 30 samples at tt.
   * - err_amp_ac
     - Gm, output resistance, supply and offset with COMP held at 1.0 V, at code 8. Run it with 30 samples at tt for
       the offset row.
   * - err_amp_slew
     - After the trim search, the clamp levels with FB at 0.6 and 1.0 V, the current from COMP held at 1.6 V with FB at
       REF, and COMP's rate across 0.4 to 1.6 V with FB stepped 0.1 V each side of REF through 445 kohm and 100 fF,
       COMP loaded by the PWM comparator. It prints both directions and the slower one.
   * - loop, loop_offset
     - The whole controller with the bench stage. Each run prints vout_drift_mv, the change of the mean VOUT from the
       first to the second half of the last 20 cycles, with its sign. At tt and ss_hot the loop bench also runs the
       two wrong starts beside the regulation run and prints their figures with the prefix recovery_. The bench
       rejects a run whose VOUT drift exceeds 5 mV or whose COMP drift exceeds 20 mV, and the own rows hold the VOUT
       drift within 2.5 mV. loop_offset raises SNSP by 4 mV, the sense offset that lifts COMP by about 0.1 V towards
       its upper clamp.
   * - model
     - The block runs, the real-number model and one short closed-loop transistor run at each corner. It prints
       duty_error_pct, crossover_khz, phase_margin_deg, recovery_us and undershoot_mv, with the model's zero and duty
       and the transistors' duty.
