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
     - model (not built yet)
   * - R8
     - moderate
     - Loop and model runs would take CI past 30 minutes.
     - Short loop runs and a model compared against a short transistor run.
     - .ci/run prints its wall time
