Design failures
===============

Each entry gives what failed, its cause and its fix, in the order they were met.

Bench stage: no model for the wide devices
------------------------------------------

The first bench stage stopped ngspice with "could not find a valid modelname" on the final gate driver and the main
switches. The kit bins g5v0d10v5 devices up to 100 um a finger, and those devices were written as one finger of 4 mm
and more. Every wide device now has nf set so that a finger is at most 60 um, with the junction areas of that finger
count.

Sense amplifier: offset from drain-voltage mismatch
---------------------------------------------------

The planned loop (R4-side device as the common-gate stage, an NMOS sink and two 1:1 mirrors into R3) gave about 6 mV
of systematic offset. A W/L 60/5 PMOS at 5 uA conducts 7.5% more at 4 V than at 1 V of source-drain voltage, and the
two devices of the pair sat near 4 V and 1.2 V. The NMOS mirrors had the same fault, and cascodes do not fit at
VIN = 3.0 V and ss_cold. The R4-side device is now the diode of the pair, and a PMOS sink whose VSG is close to the
diode's feeds R3 directly, so both devices of the pair see about the same voltage and the mirrors are gone.

Sense amplifier: bias in R4
---------------------------

With the matched PMOS source of the plan, which has no headroom at SNSP, the transfer crossed zero at 20 mV (10 uA in
2 kohm). A resistor matched to R4 in the SNSN leg now carries the same bias, and the offset is below 1 mV.

Sense amplifier: ringing local loop
-----------------------------------

The first loop overshot by 40% with 42 degrees of margin at 40 mV, because the pair's large gate capacitance put a
second pole near the unity-gain frequency. The pair bias went to 10 uA and a 0.6 pF MIM capacitor from the loop node
to VIN sets the dominant pole, giving 66 to 73 degrees at every corner. A narrower sink (W = 8) then lowered the offset
but stretched settling to 120 to 160 ns, so the sink stayed at W = 24.

Sense amplifier: late settling with negative offset
---------------------------------------------------

Without a standing current the sink turned off at idle in a part with +4 mV of offset inserted, and the next step
settled in 236 ns. A standing current of about 3.4 uA, cancelled at VSNR, brought it to 85 ns.

Oscillator: slow UH comparator and kickback
-------------------------------------------

The UH comparator first took 28 ns, because its first stage swung 5 uA into about 30 fF. The pair and mirror moved to
L = 0.5 with a 20 uA tail, giving 9 ns. Each discharge then kicked UH up by 0.23 V through the pair's gate
capacitance, recovering over about 100 ns, so 1 pF on UH and 0.5 pF on UL were added.

Oscillator: short ON pulses after the discharge
-----------------------------------------------

The discharge one-shot released C1 by a stretch timer that raced the UL comparator's fall. The timer's source device
kept feeding its node from charge stored on its own source after its gate had turned off, so with ngspice's default
tolerance the release sometimes came before the UL comparator fell, and ON pulsed for 1.6 ns (27 of 40 runs over
corners and tolerances). The trim search caught it as a frequency that fell from code 7 to code 8. The discharge and
ON are now latches: the discharge is set-dominant and released only by the squared UL comparator output, and ON is
set above UL and cleared only by the discharge. The latch nodes carry 50 to 100 fF MIM capacitors, because
sub-nanosecond latch nodes flipped on the trapezoidal integrator's overshoot. The trim search now also fails on any
cycle more than 10% off the median period.

Summer: second input pair out of range
--------------------------------------

The first summer read a gain of 0.916 and stuck at ff_cold, because its second input pair saw VSNR minus a local
replica's VSG, up to 0.4 V off. A servo now sets the follower current so that a replica equals VSNR, and the main
loop keeps one pair. L = 8 current sources, followers with their drains a fixed step below their sources, a cascoded
ramp mirror and 0.2 pF on the shared cascode gate brought the gains to within 0.5% of 1 and 0.75.

Error amplifier: clamp levels and output resistance
---------------------------------------------------

The upper clamp first sat at 1.32 V instead of 1.73 V, because the lower replica's current leaked into a 1 uA string
through mismatched mirrors. The string current rose five-fold with L = 8 replica sources. The output resistance then
read 26 Mohm at ss_cold and ss_hot, because the PMOS cascode's drain leaked into a VIN-biased well (seen only with the
PDK's ngbehavior=hsa). The cascodes now sit in their own n-wells with the bulk on the source, giving 170 to 300 Mohm.

Loop: slow recovery with a 50 pF zero capacitor
-----------------------------------------------

With Cz = 50 pF the compensation zero sat at 16 kHz, and from COMP at mid-range the output at ss_hot was still 7%
low after 30 us, too slow for a closed-loop run in CI. Cz is now 20 pF, so the zero sits at 40 kHz, above the lowest
crossover of about 26 kHz, and the loop settles within about 30 us from every start that the benches use.

Loop: no convergence at the first dead time
-------------------------------------------

The first closed-loop runs stopped with "timestep too small". The operating point held SW at its preset voltage while
the low-side switch was on, so its release at the first step was a step of 2 V on a node with hundreds of picofarads,
and later the low-side gate was pulled below ground through Cgd when SW fell in a dead time, forward-biasing the
driver's drain junction. The operating point now holds the low-side gate off, so the release is an ordinary dead time,
and the switch gates have 1 and 2 ohm of gate resistance.

Loop: slow wander after a low COMP start at ss_hot
--------------------------------------------------

From COMP at 0.3 V and VOUT 3% high at ss_hot, the output falls to 1.26 V, is back near 1.80 V after about 30 us, and
then still wanders by about 6 mV with a period of roughly 12 us. The recovery run's settling check rejects it at 60 us,
so the row regulation_after_wrong_start stays open there. The cause is not found yet. The voltage loop's phase margin
at ss_hot, which the model is to give, is the first thing to look at.

Sense amplifier: overshoot at ff_cold
-------------------------------------

The local loop overshot a 40 mV step by 3.07% at ff_cold. A larger CC alone (0.8 pF) removed the overshoot but
stretched the settling at ss_hot to 176 ns, and a series resistor with CC did the same. More follower current changed
nothing. The pair now runs at 20 uA with CC at 0.72 pF, which gives at most 1.33% of overshoot and 128.5 ns of
settling with +4 mV of offset on the schematic. Once the block was drawn, D2 carried about 80 fF of wiring, and CC
was brought back to 0.65 pF (18 um square) so that the extracted D2 holds about what the schematic had.

Layout: tap ring corners
------------------------

The first draw failed DRC at every tap ring corner (mcon spacing, ct.2 and mcon.2, and metal1 slivers, m1.1 and
met1.1). The kit's guard ring procedure ran its contact rows on all four sides into the corners. The side rows now
stop about 0.5 um short of each corner, and the top and bottom rows still join the rings' metal1.

Layout: p-diffusion too far from an n-tap
-----------------------------------------

With one tap ring around both the pair row and the PMOS source row, the middle of the pair lay 16 to 18 um from any
n-tap, over the 15 um of LU.3. Each of the two rows now has its own ring inside the shared VIN well.

Layout: the kit's own sense_amp cell
------------------------------------

Magic's search path from the kit's startup file holds the SRAM macros, which have a cell named sense_amp, so
``load sense_amp`` read that cell instead of starting an empty one. The layout script clears the search path
before it loads its top cell.

Layout: D2 capacitance slows the step at ss_hot
-----------------------------------------------

The first complete layout ran every metal2 track across its whole row and put MN2 at the ends of the NMOS rows. The
extracted D2 then carried 126.7 fF against the 10 fF estimate, and the step settled in 158.1 ns with +4 mV of
offset at ss_hot, over the 150 ns of sense_settling_offset_positive (146.6 ns without offset). Tracks now end at
their trunk and farthest tap and MN2 sits at the centre of both rows, which brings D2 to 82.8 fF and the settling
to 148.8 ns and 137.8 ns. Of what remains, 32.5 fF lies between CC's top and bottom plates outside the kit's
capacitor model, so a future change of CC should be judged on the extracted netlist.

Oscillator: maximum duty spread by comparator offset
----------------------------------------------------

Over 30 mismatch samples at tt, the maximum duty spread from 83.71 to 90.74%, with two samples under 85%. C1
discharges to about 0 V, so the UL comparator's offset adds directly to the low time of ON, and its W 6, L 0.5 pair and
W 1.5, L 0.5 mirror gave about 15 mV of offset sigma. The UL comparator now has a 30 um2 pair and an 8 um2 mirror, and
the sigma of the maximum duty fell to 0.36 points (design_review.rst, F2).

Oscillator: slow comparators after the first resize
---------------------------------------------------

A W 24, L 2 pair with a W 8, L 2 mirror on the same 20 uA tail took the UL comparator's delay at ss_hot from 15 to 35
ns, and t_d to 66 ns, above the 60 ns budget. A W 60, L 1 pair was as slow. With the ramp as input, the first stage's
output integrates from near ground up to the second stage's trip point, so the delay grows with the capacitance of
the wider pair and falls with its current. The pair is now W 60, L 0.5 in four fingers on a 40 uA tail, and the
second stage runs at twice the mirror's current density, so it trips before the first stage reaches balance. t_d is
now 40 ns at ss_hot.

Oscillator: UL kickback from the wide pair
------------------------------------------

With the wide UL pair, UL fell from 85 to 6 mV at each discharge at tt. While the ramp lies above UL, the mirror
starves the UL side, so the tail node follows the ramp, and the fall of the ramp couples through the gate of the
UL-side device into UL. The UL comparator then fell late, which held the discharge longer. UL now holds 2 pF in place
of 0.5 pF, and it dips no lower than 52 mV at any corner.

Error amplifier: offset from the degenerated pair
-------------------------------------------------

The first error amplifier set its Gm near 10 uS with 118 kohm between the sources of its input pair. Every mismatch of
the fold currents then reached the input through about 100 kohm, and 30 mismatch samples at tt gave -72.5 to +37.2 mV.
The pair is now undegenerated, 400 um2, at high overdrive, and the Gm is halved after it by 2:1 mirrors of stacked,
cascoded units, so mirror errors are referred to the input through the pair's full gm. The same samples give -2.05 to
+4.12 mV.

Voltage loop: slow tail from Cz
-------------------------------

With the zero moved below the crossover (Cz = 21.7 pF, zero 14.5 kHz at ss_hot), the regulation run at ss_hot still
drifted by 18.8 mV over its last 20 cycles at 45 us. COMP reached its final 1.36 V within 10 us, but Cz had started at
the preset 0.9 V, and the loop holds COMP at its final value through Rz with a FB error of (COMP - Cz)/(Gm Rz) until Cz
has charged. That error decays with Rz Cz, 11 us at ss_hot. Cz is now 13.5 pF, which brings Rz Cz to 6.8 us at ss_hot
and costs phase margin at ff_cold, where the estimate is short of 45 degrees whatever the zero (doc/voltage_loop.rst).

Voltage loop: limit cycle with a slew boost onto Cz
---------------------------------------------------

A boost that charged Cz directly once the FB error passed about 40 mV (a ratio detector on the two branch currents,
gain 24 on the excess) raised COMP's rate with FB 0.1 V off REF to 0.24 V/us at ss_hot, with Cz at 21.7 pF, where the
amplifier alone gave 0.047 V/us at tt. In the regulation run at tt it drove the loop into a limit cycle between the
COMP clamps with a period of about 22 us, because beyond the dead zone the integral gain put the effective zero far
above the crossover. It also wound Cz past the COMP clamp until
Cz had clamps of its own. The boost was removed. With the zero below a crossover of 50 kHz at ss_hot, COMP cannot move
faster than 0.1 V times Gm Rz times 2 pi fz, about 0.1 V/us at 0.1 V of FB error, so the 0.2 V/us slew row stays open.

Voltage loop: limit cycle with a limited slew boost into COMP
-------------------------------------------------------------

The third attempt at the slew row fed the boost into COMP instead of Cz, so that the proportional path grows with the
integral one and the zero stays where it is. The detector was the same, with its dead zone widened to a branch-current
ratio of 1.2 (about 50 mV of FB error) and a gain of 8 on the excess. Unlimited, the boost gave 0.28 V/us at ss_hot
and 1.05 V/us at ff_cold, but at full error it pushed tens of microamperes into the upper clamp. Limited to about
4 uA by a current source in series with each output mirror, it gave 0.139 V/us at ss_hot, 0.45 V/us at ff_cold and an
upper clamp of 1.797 V at ff_cold. The regulation runs at tt (5.0 and 3.0 V), ff_cold at 3.0 V and both recovery
starts at ss_hot settled. The regulation run at ff_cold with VIN = 5.5 V went into a limit cycle near 130 kHz, with
VOUT between 1.59 and 2.13 V and COMP between its clamps. The boost is strongest at ff_cold, where the loop has the
least gain margin (about 2 by the estimate in doc/voltage_loop.rst), and weakest at ss_hot, where the row needs about
five times the linear current at 0.1 V of FB error. The boost was removed. These runs were development runs of
err_amp_slew, err_amp_ac and loop on the schematic.

Loop bench: runs that went on without the logic
-----------------------------------------------

When ngspice could not open the logic's Icarus image, d_cosim only printed a warning and the run went on with the
latch disconnected. The switch never turned on, VOUT fell to 0 V, and the bench still judged the last 20 cycles, where
VOUT and COMP had stopped moving, so regulation_drift read as met while regulation failed. This happened in a
checkout without a compiled image, and in one whose path had capital letters, because ngspice lowercases the strings
of a model that a subcircuit uses, and the path that wrnodev writes. Every command bench now starts ngspice in its run
folder, and the loop bench copies the image there and names it and the idle state without a path. The log check also
had a fault of its own: it looked for "error" at the start of a line with Perl's word boundary, which Tcl reads as a
backspace, so a run that stopped on a missing include file passed it. It now fails a run on any error line, on a
missing file, and on an image that could not be opened or whose ports do not match (tests/test_spicerun.tcl).

Error amplifier: slew bench that did not separate the designs
-------------------------------------------------------------

The first slew bench stepped FB by 0.4 V each side of REF. The first-cut amplifier also read 0.20 to 0.29 V/us there,
because its degenerated pair is linear up to about its tail current, so the bench missed the 0.05 V/us that the review
measured with FB 0.1 V off REF. The bench now steps FB by 0.1 V each side, and the first-cut amplifier reads
0.046 V/us at tt on it.

Loop bench: timestep error at a maximum-duty cycle
--------------------------------------------------

With the new error amplifier the recovery run's high start at tt stopped at 2.16 us with "timestep too small" on the
oscillator's probe source. The amplifier leaves the idle state saturated (VOUT is 0 V there), so in the first 100 ns
it drives COMP from its preset to the upper clamp through Rz, and the first cycles run to maximum duty. The step
failed where the oscillator's maximum-duty pulse met the comparator's trip. The same deck to 2.4 us runs through with
gear integration and with a 1 ns step, so the loop runs now integrate with gear.

Bench stage: timestep errors at tt
----------------------------------

With the drawn sense amplifier and the new error amplifier in place, the regulation run and the low recovery start
at tt stopped with "timestep too small", at the low-side gate (lg) and at the level shifter's node lb. Both nodes
switched with almost no capacitance of their own behind very strong drivers: 1 and 2 ohm of gate resistance in front
of the switch arrays, and only the junctions of 1 um devices on the cross-coupled pair. The gate resistances are now
2.5 and 5 ohm, and lb and lt carry 10 fF of estimated wiring. A shunt conductance on every node with a tighter
charge tolerance was tried as well, and it ran more than twice as slowly.

Logic: hs_on unknown under a reset held from time zero
------------------------------------------------------

The reset test and the logic bench both found hs_on at x while rst_n was held low from time zero, and after the
release until the first set edge (120 unknown samples in the reset test and the logic bench). A reset held from time
zero gives no edge, and Icarus settled the continuous assignment of the latch's clear before the latch's process
waited for its edge, so the latch never saw the clear. The counter recovers on its first clk edge, but the latch has
no clock during reset. Both clears are now always_comb, which Icarus runs once at time zero after every process has
started, so the clear reaches the latch as an edge. The netlist is unchanged.

Voltage loop: 32 degrees of margin at ff_cold
---------------------------------------------

With Rz of 387 kohm and Cz of 13.5 pF, the regulation run at ff_cold with VIN = 5.5 V rang at about 125 kHz with a
damping ratio near 0.3. The current loop's transresistance is lowest there (0.79 V/A), so the crossover was highest
(about 120 kHz), and the ramp is large against the sensed up-slope, which puts one of the sampling poles near 190 kHz.
The sampled-data estimate gave 32 degrees. Rz is now two thirds of its value and Cz twice, which moves the crossover at
ff_cold to about 88 kHz and the zero to 30 kHz (51 degrees estimated), and the same run no longer rings (the loop
bench at ff_cold). The slow pole at the zero now takes about 10 us at ss_hot, so the loop runs were lengthened
from 55 and 60 us to 75 and 85 us, and COMP's rate with FB 0.1 V off REF fell to 0.020 V/us at ss_hot.

Model bench: error amplifier limited too early
----------------------------------------------

The first model limited the amplifier's output with a tanh at the currents that the bench read with FB 0.2 V each
side of REF, 1.76 uA at tt. Those were still inside the linear range (Gm times 0.2 V), so the model would have
slewed COMP at less than half the real rate. The bench now sweeps FB 0.5 V each side of REF with COMP held and gives
the model the whole curve as a table, which reaches 4.1 uA at tt.

Model bench: transistor run started from a saturated amplifier
--------------------------------------------------------------

The first transistor run of the model bench at tt took FB from the idle state, where VOUT is 0 V. The amplifier drove
COMP from 1.04 V into its upper clamp within 0.6 us, VOUT overshot to 2.02 V, and 32 us later VOUT still drifted by
10.7 mV between the halves of the last 20 cycles. FB now starts at the divider's share of the preset VOUT. The run
then overshot to 1.91 V and still drifted by 6.8 mV over the same cycles, with the slow closed-loop tail of about
5 us. The model from the same start settled with a much smaller tail, so the difference comes from the first
microseconds of the transistor run. The bench now judges the last 10 cycles of a 36 us run with the loop bench's
drift rates (2.5 mV of VOUT and 10 mV of COMP between the halves), and the tt run drifted by 0.37 mV.

Model: comparator edges out of order
------------------------------------

The model's comparator first scheduled each output edge after its own delay, 12.6 ns rising and 3.3 ns falling at
ff_cold. When VSUM crossed COMP and back within the difference, the fall landed before the rise and the output stayed
high with VSUM below COMP. In the phase margin run at ff_cold with 10 mV injected at a fifth of the switching
frequency, every cycle then ended at the end of blanking, COMP went to its clamp and VOUT fell to 0.3 V, and that
point read a loop gain of 0.009. An edge whose input has crossed back before the edge was due is now dropped, and
tests/test_model.tcl runs the model from that start.

Bench stage: timestep error after a load step
---------------------------------------------

In the first circuit, a load step from 150 to 300 mA during regulation at tt stopped ngspice with "timestep too small"
in the bench stage's level shifter about 10 us after the step. The level shifter's cross-coupled nodes lb and lt then
held only the junctions of 1 um PMOS devices behind 10 um pull-down devices, and the switch gates sat behind 1 and
2 ohm. The same error later stopped two regulation runs at tt at lb and at the low-side gate, where those nodes switched
faster than the integrator could follow, and the stage got 10 fF of estimated wiring on lb and lt and 2.5 and 5 ohm of
gate resistance (baf05ab). With the present leaves the step runs through with that stage, and it also ran through
with the stage as it was before baf05ab, both with gear and with trapezoidal integration, so the original stop could
not be reproduced and its cause is taken from the regulation runs. The load-step bench (benches/loadstep.tcl) uses the
stage unchanged apart from its load, which is now the parameter rl (6 ohm by default). The loop bench's waveform at tt
with that change is identical to the one before it.

Switch replica: string fingers read 17% high
--------------------------------------------

The first replica string gave each finger the symbol's contact resistance (nrd and nrs of 0.29/W), which the
stage's switch does not carry, and a finger read 98 ohm at tt against about 83.7 ohm for the switch's own finger. The
string's fingers now carry nrd = nrs = 0, as the stage does.

Switch replica: string current rose with VIN, and ITAIL high at ff_cold
-----------------------------------------------------------------------

Without cascodes the string sink's current rose 13 to 26% from 3.0 to 5.5 V, and cascodes on NB now hold the sink
drains. At ff_cold the converter's pass PMOS, with its body on VIN, leaked 0.64 uA from its drain into the output
diode and raised ITAIL by 37%. It now sits in its own well on X, so its leakage passes through R2 and is regulated
out. The start-up device that holds the core's pull-up low (MS4, W 16 L 4) could not hold it at the core's gate
voltage and injected current at tt and ff_cold; it is now W 50 L 1. An nfet_g5v0d10v5 of L = 40 stopped ngspice,
because the kit has no bin above L = 20, so long devices are stacks.

Voltage loop: the replica law left one resistor
-----------------------------------------------

The first replica made ITAIL = V_string / R2 from a string current of n UT ln 8 / R1, so Gm Rz / Ri still went as
Rz / (R1 R2), one resistor's spread. With the moderate inversion of the core and the pair at the slow corners, the
model's crossover was 34.4 kHz at ss_cold, 35.9 at ss_hot, 58.4 at tt and 79.3 at ff_cold, against 50 kHz at least.
No resistor, current or PTAT voltage available on the chip removes that factor, because any ratio of them keeps a
resistance in the denominator. The oscillator's trim code does, because production test sets it to RREF C1 at 27 C.
ITAIL's output mirror now takes the same four fuses (16 + code units against the diode), so Gm Rz / Ri keeps C1's
spread and the resistor's drift from 27 C, both of which move the crossover the way the slow corners need.

Switch replica: ITAIL mismatch
------------------------------

The first replica's ITAIL spread with a sigma of 2.35% over 30 samples at tt, and one sample was 5.75% off. The
string current was copied from the core's weak-inversion diode (1.5% sigma), and the converter's offset sigma was
0.72 mV on a 40 mV string drop. The string sink now copies the core through a PMOS mirror into a strong-inversion NMOS
diode, the string carries twice the current (72 mV at tt) with R2 doubled, and the converter's followers and pair are
4000 um2 each with four times the follower sink area. The sigma is 1.49% and every sample lies within 3.6%. The
converter's offset sigma is 0.51 mV, above the 0.4 mV aimed at.

Switch replica: converter loop at 6.5 degrees
---------------------------------------------

Followers and pair of 8000 um2 each brought the converter's offset sigma to 0.44 mV, but their gate capacitance put
poles at X and at the pair's inputs near the converter's crossover, and the new loop bench (ron_ref_loop) read 6.5
degrees at ff_cold and 19 at tt. The devices are now 4000 um2 and the compensation capacitor 10 pF instead of 5 pF,
which gives 66 to 75 degrees at every corner.

Switch replica: ITAIL did not start at ss_cold
----------------------------------------------

With the larger compensation capacitor the start-up bench at ss_cold showed the converter's output slewing from VIN
at 0.03 V/us, because the only error that turns the pass device on at power-up is the string's own drop (50 mV), and
ITAIL had not reached its value after 40 us. A start-up branch now pulls the output down through a 2.5 uA limit until
the output diode conducts, and ITAIL is within 5% of its final value 10.9 to 19.2 us into the 10 us VIN ramp.

Error amplifier: a boost that grew towards ff_cold
--------------------------------------------------

The first boost took its dead zone from a width ratio in a weak-inversion pair, n UT ln(ratio), which is
proportional to temperature, and a current threshold. At code 8 it gave 5.7 uA at ff_cold against 2.9 uA at ss_hot
with FB 0.1 V off REF, the wrong way round for the loop's gain margin. Each boost pair now compares FB with a tap of the
clamp string 58 mV from REF (13/14 and 15/14 of REF), so the boost starts 40 to 47 mV from REF at every corner and
grows with ITAIL.

Error amplifier: lopsided dead zones
------------------------------------

The native pair that buffers the clamp string (MQ2, MQ3) at L = 1 um left the string's REF tap 16 mV above REF through
drain-induced barrier lowering, and the two dead zones came out at about 44 and 76 mV. At L = 2 um and W = 20 um the
tap is within 3 mV of REF.

Error amplifier: clamps too small for the boost
-----------------------------------------------

With the boost in place, the W = 40 um clamp followers let COMP reach 1.889 V with FB at 0.6 V and 0.192 V with FB at
1.0 V at ss_hot, outside both clamp rows. Both followers are now W = 160 um, which gives 1.75 and 0.27 V. The lower
follower then already conducts near 0.4 V, so the falling slew rate is the slower one at every corner. The upper
follower drains through a switch that a small comparator closes only above about 1.62 V, so below that it draws
nothing, and the current drawn from COMP held at 1.6 V with FB at REF is within 6 nA at every corner against 501 nA
before.

Closed-loop runs: COMP kicked at every start
--------------------------------------------

The idle run left the error amplifier in the idle output's state, so COMP jumped 0.2 to 0.5 V in the first microsecond
of every closed-loop run and VOUT dipped 45 mV. The slow tail then needed over 40 us at ss_hot even from a COMP preset
9 mV off its answer, and 4 us into the idle the amplifier still sank 2.7 uA. The idle now holds FB at REF through
1 kohm and COMP at its start through 10 kohm for 6 us.

Closed-loop runs: the inductor fell before the first pulse
----------------------------------------------------------

Runs began at a random point of the oscillator period, so the inductor fell by up to 0.2 A before the first ON. The
idle now stops at a fall of ON. With the logic's hold after reset, the first ON edge of a run is held and the switch
first turns on a whole period later, and the error amplifier's boost turned the resulting sag of 0.3 to 0.4 V at tt
into an overshoot to 1.95 to 1.98 V that had not settled after 30 us. The inductor first started at the load current
plus half its fall over that gap, so that its mean over the gap carried the load, but at ss_cold the first pulse then
began near 0.07 A, the maximum duty at VIN = 3.0 V needed several cycles to restore the current, and VOUT sagged
80 mV. It now starts at the load current plus three quarters of the fall. The recovery runs also began with FB
from the idle state (near 0.3 V), so the amplifier was saturated at their start, and they now preset FB to the
divider's share of VOUT.

Closed-loop runs: progress without reference values
---------------------------------------------------

signoff's .spiceinit sets norefvalue, which a deck cannot unset, so ngspice printed no simulated time while a run was
going. Each transient of 20 us or more now stops at every tenth of its length, prints the time and resumes. A
breakpoint that was not deleted stopped every later step, and the first attempt lost three quarters of the record.

Bench stage: timestep error at a gate's stacked node
----------------------------------------------------

The model bench's transistor run at ff_cold stopped with "timestep too small" at the internal node between the two
series NMOS devices of the stage's high-side enable gate (xstage.xen_hs.mid), 1.07 us into the run, at the first
turn-on after the logic's hold. That node held only two small junctions. Every NAND of the bench stage now carries
5 fF of estimated wiring on that node, as the level shifter's nodes do since the load-step stop.

Closed-loop runs: ITAIL arrived during the run
----------------------------------------------

With a 6 us idle, ron_ref's converter at ss_cold had not started when the regulation run began, and its ITAIL arrived
4.5 us into the run. The tails of the amplifier's pairs then rose by about 1 V, their gate capacitance lifted FB from
0.76 to 1.15 V through the divider's 445 kohm, the falling boost pulled COMP to 0.13 V, and the run had not settled
after 35 us. The converter's start-up branch now pulls 10 uA instead of 2.5 uA, which brings ITAIL up within about
7 us of a VIN step at ss_cold, and the idle lasts 10 us.

Closed-loop runs: timestep error at the first step at ss_hot
------------------------------------------------------------

With the 10 us idle, every regulation, offset and model run at ss_hot stopped with "timestep too small" in the
low-side driver within the first 0.2 ns, while the same runs at the other corners went through. The idle left the stage
disabled and SW near ground, and the run forced SW to VOUT and enabled the stage with a 2 ns edge while the preset
inductor current had to find the low side's diode, so SW stepped through the low-side switch's Cgd into the driver.
The stage now stays enabled from the idle on, so with the logic in reset the low side conducts as in an off-time, and
the run keeps the idle's SW and lets the preset current flow in the low side. The recovery runs at ss_hot, which start
the same way but from other presets, were not affected.

Closed-loop runs: the logic's held first period upset every preset start
------------------------------------------------------------------------

The regulation runs of 2b5af7c met their drift gates only 21.5 to 32.2 us in, although they started from the model's
settled state, so they needed 35 us each and CI spent 915 us of whole-circuit time. The logic holds the switch off for
its first period after reset, and the inductor's preset (the load current plus three quarters of its fall over that
gap) lifted VOUT by 58 mV at ss_cold through the gap. The amplifier pulled COMP down by 0.16 V in answer, the first
pulses then started from 0.12 A, and VOUT sagged to 1.665 V before the loop caught it 12 us later. The runs now hold
VOUT at the model's value at turn-on through 10 mohm and COMP through 10 kohm until the logic's second turn-on, with
the inductor preset to fall to the model's turn-on current over the gap, and let both go there with ngspice's alter.
At tt they met the drift gates over the first 20 cycles after that. A fixed 24 us then left the first judged cycle of
the offset run at ss_hot inside the hold, because the oscillator, trimmed at 27 C, runs at about 0.92 MHz at 125 C,
and the bench refused the run. Each held run now lasts the gap, one period, the cycles that it judges and one cycle
more, in the corner's own period from the model (scripts/loopdeck.tcl, held_length), and each bench checks that the
holds were let go before the first cycle that it judges.

Closed-loop runs: ten microseconds of idle for ron_ref's start
--------------------------------------------------------------

The idle ran from zero for 10 us at every corner, because ron_ref's start takes about 7 us at ss_cold; the fifteen
idles of a CI run took 180 us of whole-circuit time. ngspice does find the controller's operating point with the logic
in reset at the four corners (with gmin stepping, and source stepping at ss_hot), with ITAIL at the value that the
12 us idle from zero was still creeping towards. The idle now starts from that operating point and runs 2 us for the
oscillator, then to the next fall of ON, and falls back to the 10 us idle from zero where no operating point is found.
The start-up branches of bias and ron_ref make the zero-current state no solution, so the operating point cannot be
the dead one.

Sign-off: the wrong starts began eleven minutes into the run
------------------------------------------------------------

In the clean-clone CI run of c4c5c7e the spec check took 1567 s and CI 1911 s, although its runs held 9147 CPU-seconds
of ngspice, about 1150 s on the eight cores. signoff starts its runs in the order of the rows, the specification's
first, so the eight loop runs took every core first, and the recovery bench, whose row is the project's own, started
its four 65 us runs only when they had ended, 11 minutes in, and ran alone for the last 8 minutes. The wrong starts now
run beside the regulation run inside the loop bench at tt and ss_hot, so they begin with the first closed-loop runs.
signoff also runs the loop bench at each corner with VIN = 3.0 V, with the same corner name (at ss_hot the same run as
the corner itself), so the bench runs the wrong starts only in the run folder named after the corner alone; a row
left without its figure fails in signoff.

Make targets: the progress of the long runs was never printed
-------------------------------------------------------------

scripts/follow.tcl, which echoes each bench's log while `make typical`, `make model`, `make model-loop`,
`make loadstep` and `make disturbance` run, gave glob both -directory and -path, which Tcl refuses, so it stopped at
its first poll with an error that stood in the targets' logs unnoticed, and the targets ran silent as before. The
make recipe still took the simulation's exit code, so no target passed or failed because of it. It now globs
spec/*/*/command.log under the run folder, and tests/test_follow.tcl runs it on a folder with one new and one old log.

Bench stage: the supply disturbance at ff_cold
----------------------------------------------

At the review of the built specification, the bench stage stopped ngspice with "timestep too small" at its low-side
gate (xstage.lg) about 30 us into a VIN dip from 5.5 to 4.5 V at ff_cold. The stop was not reproduced here: `make
disturbance` on 0594b86, with the held start, ran through the whole 62 us with VOUT moving by -61.8 mV and +87.8 mV and
ending at 1.8007 V, and an earlier run of the same bench, whose commit was not recorded, had also run through. Since the
review the stage's NANDs gained 5 fF on their stacked node and the stage stays enabled from the idle; which change
removed the stop, if either did, is not known, because the failing deck was not kept.

Soft-start: a charging current from IB spread past the window
--------------------------------------------------------------

The first soft-start cut its charging current from IB with mirrors. Centred, it took SS to REF in 113 to 259 us at the
four corners, but 79.5 us at ss_hot with low passives and 84 us at ff with 125 C and 3.0 V, under the 100 us minimum,
because IB goes as 1/(mu R^2) and the spread over the crossings reached 3.3 times against a window of 3. The current is
now REF over a res_high_po string (about 57 nA into 10.5 pF), so the time goes as R C alone, and the four corners and
the five crossings lie between 126.5 and 240 us.

Error amplifier: the SS device in triode at ss_hot
--------------------------------------------------

The SS input was first a W 400 device on the REF side's drain. With FB = SS = 0.2 V at ss_hot that drain sat at 0.97 V
and the tail at 0.99 V, both input devices were in deep triode, the intended 2:1 weight fell to 1.12, and COMP rose to
0.51 V instead of resting at its lower clamp. A weight of 2 in saturation also left FB up to 52 mV under SS, because
the thick-oxide slope factor is about 1.9. The SS device is now the size of the FB device on its own low-voltage diode,
mirrored 3:4 into COMP, so FB follows 15 to 20 mV under SS and COMP rests at 0.40 to 0.43 V with FB = SS at every
corner.

Error amplifier: the blend sweep cost minutes
---------------------------------------------

The blend bench first swept SS with .dc in 5 mV steps. Under the kit's HSPICE mode every point is a fresh operating
point with gmin stepping, and the sweep took 3 to 6 CPU-minutes a corner, which the model bench would pay again. A
ramp at 2.5 mV/us took 16 s but left FB 3.2 mV behind its static level at SS = 0.5 V (tt), because the loop follows
SS slowly at low levels. The bench now ramps at 0.25 mV/us, where FB read 0.34 mV under the .dc point at tt, in about
15 s.
