Design review
=============

The plan was reviewed before design work started, by reviewers who saw only the requirements and the plan. Each
finding below was worked as a concrete case, and the plan was fixed before any circuit was drawn. A second set of cases
(S1 to S5) came from a later reading of the plan and was checked against the first-cut circuits by simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - An NMOS output follower holds VSNS at 0 V until about 40 mV of input at ss_cold, and a plain PMOS follower
       lifts VSUM to 1.93 V with no current sensed, above the COMP clamp.
     - PMOS follower in its own n-well with a replica follower (VSNR), and slope_sum takes VSNS - VSNR.
     - sense_dc (gain and the printed intercept), loop at tt
   * - R2
     - serious
     - The UL/UH string carried the trimmed current, so no trim code moved the frequency.
     - Only the charging current of C1 is trimmed. The string carries an untrimmed copy of IREF.
     - tests/test_osc.tcl (one code step raises the frequency), osc at every corner
   * - R3
     - serious
     - A ramp set by the constant-gm bias falls to 0.50 V/us at ss_cold.
     - IREF = REF/RREF in the oscillator, so UH = k REF and the ramp follows only the resistor drift and the trim.
     - slope, osc_ref
   * - R4
     - serious
     - UL = 0.1 UH gives 84.1% maximum duty with 60 ns of discharge and comparator delay.
     - UL = 0.085 UH.
     - osc (max_duty_pct)
   * - R5
     - serious
     - The bias of the R4-side device flowed in R4, offsetting the transfer by 3.4 to 7 mV.
     - The bias no longer flows in R4 (see S1 for the form this took).
     - sense_offset over 30 samples, sense_dc intercept
   * - R6
     - moderate
     - A sense row sharing the main gate conducts while the body diode holds SW below ground, and puts volts on the
       amplifier.
     - Both sense slices wait until SW is within about 0.3 V of VIN.
     - loop (on-time of each cycle), sense_step
   * - R7
     - moderate
     - The model's duty left out dead time, driver delays and the body diode, about 3.6 points.
     - The model bench measures them at each corner, and duty is compared at SW.
     - model at every corner (duty_error_pct)
   * - R8
     - moderate
     - Loop and model runs would take CI past 30 minutes.
     - Short loop runs and a model compared against a short transistor run.
     - .ci/run prints its wall time
   * - S1
     - serious
     - The PMOS source meant to carry the R4-side bias sits at SNSP, the highest rail, so it has 0 to 50 mV across it
       and supplies nothing. The bias then flows in R4, and a simulation without the fix put the zero crossing at
       20 mV (10 uA in 2 kohm).
     - The PMOS source is gone. A resistor matched to R4 carries the pair bias in the SNSN leg, so the two bias drops
       cancel. The R4-side device is the diode of the pair, and a PMOS sink with a VSG close to it feeds R3 directly,
       which also removes the drain-voltage offset of the mirrors (doc/failures.rst).
     - sense_dc (offset_mv and intercept), sense_offset over 30 samples
   * - S2
     - serious
     - With a discharge that acts only on the UH crossing, C1 charged above UH at power-up or after a dip leaves the
       oscillator stuck with ON low.
     - The discharge is level-sensitive. It stays on while VRAMP is above UH and is released only after the UL
       comparator has fallen.
     - startup (osc_start_from_ramp, osc_start_from_charged)
   * - S3
     - moderate
     - The loop only sinks, so a part with negative offset reads about zero at zero input, and an offset taken there
       hides half of the distribution.
     - offset_mv is the input-axis intercept of the line fitted over 5 to 40 mV, with its sign.
     - tests/test_sense.tcl (known offsets of both signs), sense_offset
   * - S4
     - moderate
     - A part with negative offset idles with its sink cut off, and the next step must first slew the sink's gate.
       Without a standing current, a +4 mV offset part settled in 236 ns.
     - A standing sink current of about 3.4 uA (6.7 mV of input) is kept, and cancelled at VSNR by a replica R3 that
       carries a copy of it.
     - sense_step (settle_neg_ns and settle_pos_ns, rows sense_settling_offset_negative and _positive)
   * - S5
     - serious
     - A loop bench that presets COMP at its working level passes with a dead error amplifier, because the
       compensation capacitors hold COMP.
     - The regulation run starts COMP at mid-range (0.9 V) and the recovery runs at 1.5 V and 0.3 V with VOUT 3% off.
       Every run judges the last 20 cycles only when VOUT and COMP drift by less than 5 mV and 20 mV between their
       two halves, and fails otherwise.
     - loop (its wrong starts at tt and ss_hot, regulation_after_wrong_start), tests/test_cycles.tcl

Review of the first circuit
---------------------------

The first circuit, with every leaf as first-cut transistors and the logic in d_cosim, was read as netlists and
waveforms, and a few block benches were run again to confirm each finding. Each case below names the run that covers
its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The error amplifier set its Gm near 10 uS with a 118 kohm resistor between the sources of its input pair, so
       every fold-current mismatch reached the input divided by about 100 kohm. err_amp_ac over 30 mismatch samples at
       tt gave -72.5 to +37.2 mV (sigma 25.8 mV), and 12 of the 30 exceeded the 24 mV that the regulation row allows
       at FB.
     - No degeneration. A 400 um2 PMOS pair at high overdrive, NMOS and PMOS mirrors of stacked units with cascoded
       drains, and the Gm halved after the pair by 2:1 mirrors. The 30 samples now give -2.06 to +4.11 mV (sigma
       1.35 mV).
     - err_amp_offset (err_amp_ac.offset_mv within 8 mV, 30 samples at tt)
   * - F2
     - serious
     - C1 discharges to about 0 V, so the low time of ON is t_d + UL/slope, and 10 mV of offset in the UL comparator
       moves the maximum duty by about a point. The UL pair (W 6, L 0.5) and its mirror (W 1.5, L 0.5) gave about
       15 mV of offset sigma. At trim code 8 over 30 mismatch samples at tt, the maximum duty spread from 83.71 to
       90.74% (sigma 1.54 points), with two samples under 85%.
     - The UL pair is W 60, L 0.5 in four fingers (3.1 mV pair sigma from the kit's 12 mV um) on a 40 uA tail, its
       mirror W 8, L 1, and its second stage runs at twice the mirror's current density, so that it trips just below
       balance. UL holds 2 pF against the larger pair's kickback. The UH comparator, whose offset moves the duty about
       seven times less, has a W 24 pair and a W 4, L 1 mirror. By the kit's matching constants, the string's
       resistors add under 0.1 point.
       The samples now spread from 87.14 to 88.60% (sigma 0.36 points), t_d is 39.9 ns at ss_hot, and the
       oscillator draws 116 uA at tt.
     - osc_max_duty_mismatch (osc_mismatch over 30 samples at tt), osc_max_duty and osc_delay at every corner,
       osc_current at tt
   * - F3
     - serious
     - The voltage loop crossed over at 26 to 29 kHz with its zero (43 kHz) above the crossover, and COMP moved at
       0.046 V/us with FB 0.1 V off REF. From the mid-range start at ss_hot VOUT fell to 1.557 V and still drifted
       after 45 us, and the low start there never settled within 60 us.
     - A first fix (Gm Rz near 3.4) put the crossover at 52 kHz at ss_hot and about 118 kHz at ff_cold, which left
       ff_cold with VIN = 5.5 V ringing at 125 kHz (32 degrees estimated, 42.2 in the model). Rz is now two thirds
       of that and Cz twice, so the model crosses over at 28 to 75 kHz with the zero below the crossover and at least
       58 degrees of margin at every corner (doc/voltage_loop.rst). The lower crossover slows the tail, so the loop
       runs last 75 and 85 us, and the low start at ss_hot settles within about 55 us. COMP's rate with FB 0.1 V off
       REF stays open at 0.020 V/us at ss_hot. With the zero below the crossover that rate cannot exceed about
       0.1 V/us there, and two slew boosts, onto Cz and into COMP, each put one corner's regulation run into a limit
       cycle (doc/failures.rst).
     - voltage_loop_margin, regulation_after_wrong_start, regulation_drift, recovery_drift, comp_slew_rate (open)
   * - F4
     - moderate
     - sense_amp held a 0 V source (Vloop) and osc held VPROBE and IPROBE for their AC benches. They are ideal
       elements inside a leaf, which LVS refuses.
     - The leaves hold kit devices and marked wire-load estimates only. sense_loop and osc_ref are command benches
       that copy the leaf out of the netlist under test (schematic or extracted), move every MOSFET gate on the loop
       net (D2, FB) to a new net and put the probe between the two (scripts/loopgain.tcl). Devices are found by net
       name, because an extracted netlist renumbers them. Each bench refuses a loop whose low-frequency phase shows
       the wrong sign, and osc_ref an operating point with FB away from REF.
     - sense_loop_margin and osc_reference_margin at every corner, tests/test_loopgain.tcl
   * - F5
     - moderate
     - The sense step overshot 3.07% at ff_cold (3.41% with -4 mV of offset), because the second pole, set by the
       pair's gates at VG and the diode's gm, sat too close to the crossover there.
     - The pair runs at 20 uA instead of 10 uA, which moves the pole at VG up, and CC grows from 0.58 to 0.72 pF on
       the schematic. Drawn, D2 carries about 83 fF of wiring, and CC is 0.65 pF. On the extracted layout the
       overshoot is at most 0.70% (ff_cold, -4 mV) and the settling at ss_hot 123.2 ns (133.3 ns with +4 mV), in
       the sign-off run that the README names.
     - sense_step at every corner (sense_overshoot and its two offset rows)
   * - F6
     - moderate
     - After each C1 discharge VSUM sits above the summed ramp: 125 mV at ON's rise at ss_cold, 44 mV 20 ns later.
     - No change to the summer. The departure falls below 3.4 mV at every corner by the earliest end of blanking,
       70 ns after ON rises, against 12 mV allowed, so a trip during the recovery is always blanked. The row
       catches a slower summer.
     - slope at every corner (summer_blank_excess)
   * - F7
     - moderate
     - A 150 to 300 mA load step at tt stopped ngspice with 'timestep too small' in the bench stage's level shifter.
     - The bench stage keeps the gate resistances (2.5 and 5 ohm) and the level shifter's node capacitance (10 fF)
       that baf05ab gave it after the same error stopped two regulation runs at tt. The step itself now runs through
       (``make loadstep``): the whole controller with the stage at tt, settled at 150 mA, then a second 12 ohm load
       switched in by an nfet_g5v0d10v5, with 148.9 mV of undershoot and 14.08 us of recovery to within 2% with the
       present network, against 134.4 mV and 14.68 us in the model (the datasheet's load-step table). The stop was not reproduced with the present leaves, neither with the stage
       as it was before baf05ab nor with trapezoidal integration (doc/failures.rst). The stage's load became a
       parameter (rl, 6 ohm by default), and the loop bench's waveform at tt is unchanged to the last digit.
     - ``make loadstep`` (undershoot_mv, recovery_us) against the model's step at tt, in the datasheet's load-step
       table
   * - F8
     - moderate
     - One 45 us loop run took 6.5 to 7 minutes with 8 jobs on 8 cores, and CI 19 to 22 minutes before the model,
       logic, flow, layout and faults.
     - The regulation run needs 75 us and the recovery runs 85 us, not less, because the slow pole at the zero takes
       about 10 us at ss_hot. The loop benches come first in the configuration, and the two recovery starts run side by
       side, so the longest bench takes about two loop runs. The model's transistor run lasts 56 us from a start 0.15
       V off in COMP. .ci/run on clean clones took 1377 s (fe50aa2) and 1049 s (cc7e268) before the model, logic and
       flow were added, and 1928 s (8aaf6d2) with them, which misses the 30 minutes. Of that, the spec check took
       1613 s, with the longest regulation run (724 s) followed by the longest recovery run (857 s), and the three
       planted faults 283 s, most of it the model fault's command on a clean and a patched copy. Runs that stop once
       VOUT has settled, and the model's injection runs side by side, are the next steps.
     - .ci/run's printed wall time

Review of the built specification
---------------------------------

With every binding row met at the four corners, the sense amplifier drawn and the model, logic, flow and datasheet in
place, the design was read again as netlists, documents and figures, and each finding was checked by a run. A second
reading of the resulting plan change (P1 to P5) worked its cases by hand and with single-device operating points. P3
and P4 belong to the current limit and the hiccup, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - The upper COMP clamp, a PMOS follower in subthreshold at 125 C, drew 18 nA at 1.40 V, 227 nA at 1.55 V and
       501 nA at 1.60 V at ss_hot with FB at REF, while COMP sits at 1.39 V there. A part at the sense offset limit
       needs COMP near 1.49 V, where the clamp's current costs tens of millivolts at FB.
     - The follower drains through a switch that a small comparator closes only above about 1.62 V, so below that
       the clamp draws nothing. The followers are wider to absorb the boost.
     - comp_leak (at most 20 nA with COMP at 1.6 V and FB at REF, every corner), regulation_sense_offset (ss_hot with
       SNSP 4 mV high), comp_clamp_low, comp_clamp_high
   * - G2
     - serious
     - The voltage loop crossed over at 27.7 kHz at ss_hot and 75 kHz at ff_cold (model), because Ri = 25 Ron moves
       2.54 times while Gm Rz stayed near 2.2. Load-step recovery took 27.2 us at ss_hot and COMP moved at 0.020 V/us.
     - A new leaf, ron_ref, carries a PTAT-over-R current through 32 of the switch's own fingers and converts the
       drop into ITAIL, the tail of a weak-inversion pair, so Gm follows Ron. The law still left one resistor's
       spread, so ITAIL's output mirror also takes the oscillator's trim code, which production test sets to
       RREF C1. COMP's large-signal current comes from a boost beyond a 45 mV dead zone, scaled from ITAIL.
     - voltage_loop_crossover and load_step_undershoot (model, every corner), voltage_loop_margin,
       load_step_recovery, comp_slew_rate, itail_mismatch, replica_loop_margin, make model-loop at every corner
   * - G3
     - serious
     - Released from reset with VOUT at 0 V, COMP runs to its upper clamp and asks for up to 2.0 A of peak current.
     - A soft-start and a cycle-by-cycle current limit, which are not built in this release. ron_ref already gives
       ILIM for the limit.
     - none yet
   * - G4
     - serious
     - With CLK stopped, blanking never ended and only MAX ended each cycle, about 86% duty. At 10 MHz blanking
       outlasted the shortest on-time.
     - The logic counts CLK edges in each oscillator period and holds HS_ON low from the next ON edge while it counts
       fewer than 64, until a whole period with 64 has passed.
     - logic_bench (CLK stopped low, stopped high, at 20 MHz, at 63 and 64 edges a period, and back at 100 MHz),
       logic_reset
   * - G5
     - moderate
     - The datasheet claimed compensation for 20 to 89 mohm of on-resistance, while the runs covered 31.7 to
       80.5 mohm.
     - The datasheet states the range that the runs cover and requires the user's switch to be made of the
       replica's finger.
     - doc/datasheet.rst against the stage bench's figures
   * - G6
     - moderate
     - Documents disagreed with the netlists or named development folders (trim range, sampling Q, crossings table,
       the README's heading).
     - Corrected, every figure names its command and commit, and the crossings were rerun.
     - doc/datasheet.rst, doc/voltage_loop.rst, doc/corners_table.rst
   * - G7
     - moderate
     - .ci/run took 2261 s on a clean clone, about 1010 us of it whole-circuit transistor time.
     - The idle starts from the controller's operating point, the regulation, offset and model runs start from the
       model's settled cycle with VOUT and COMP held through the logic's held first period, and every length comes
       from the settling that the runs showed with the faster loop.
     - .ci/run's printed wall time, and its whole-circuit time (scripts/wholetime.tcl, which fails CI above 600 us)
   * - G8
     - moderate
     - Load-step figures held for one step time; other times undershot up to a sixth more. make loadstep stopped at
       the first pulse.
     - Stop deleted before resuming; nine step times tabled.
     - make loadstep, tt and ss_hot
   * - P1
     - serious
     - A single replica finger drops only 1.3 to 3.2 mV at 20 uA, so a converter offset near 1 mV sets ITAIL.
     - A string of 32 fingers at about 30 uA (50 to 139 mV), a converter of 4000 um2 followers and pair, and a
       strong-inversion copy of the core current for the string.
     - itail_mismatch (30 samples at tt within 5%)
   * - P2
     - serious
     - ITAIL = V/R keeps a factor 1/R, and a strong-inversion pair adds its own temperature law.
     - PTAT-over-R reference and a weak-inversion pair, as planned. The remaining 1/R is cancelled by the trim code
       (see G2).
     - voltage_loop_crossover, voltage_loop_margin, comp_slew_rate
   * - P5
     - serious
     - The RTL has no time base but CLK and the oscillator, so a blanking bound of its own cannot be built, and a slow
       CLK is as bad as none.
     - The CLK count of G4, with 64 f_osc as the lowest CLK, which the datasheet gives.
     - logic_bench
