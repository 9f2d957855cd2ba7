diopcm datasheet
================

diopcm is the control core of a 1 MHz peak-current-mode buck converter for 3.0 to 5.5 V inputs on SKY130 (sky130A).
It senses the drop across the high-side PMOS switch through a 1:1000 sense row, amplifies it by 25, adds a
compensation ramp, and ends each cycle when the sum reaches the error amplifier's output. Every analog block runs from
VIN on 5 V thick-oxide devices. The PWM latch, leading-edge blanking and maximum-duty clamp are synthesisable
SystemVerilog for sky130_fd_sc_hd on the 1.8 V logic rail. You supply the power stage, the sense rows, the reference,
the clock and the trim code.

Block diagram
-------------

::

                   VIN (3.0 to 5.5 V)                                   VDD18 (logic rail)
    SNSP, SNSN --> sense_amp --VSNS, VSNR--> slope_sum --VSUM--> pwm_comp --cmp_trip--+
                                                ^                   ^ COMP            v
     REF, TRIM0..3 --> osc --VRAMP--------------+                   |       pwm_logic  <-- CLK, RST_N
                        |  ON, MAX -------------------------------- | ------>  |
     TRIM0..3 --> ron_ref --ITAIL-------------------------->  err_amp <-- FB, REF  | HS_ON
     bias --> 5 uA to every block                                                  v
                                                                         level shifter, drivers, switches,
    SNSP, SNSN <------------------------ sense rows (1:1000) <------------ L, C, load (your power stage)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN, GND
     - supply
     - 3.0 to 5.5 V input, which every analog block runs from
   * - VDD18
     - supply
     - Logic rail, 1.6 to 1.95 V, for the logic and the output inverters of osc and pwm_comp
   * - SNSP
     - input
     - Kelvin tap at the high-side switch source
   * - SNSN
     - input
     - Sense node driven by the 1:1000 sense rows, at VIN while the switch is off. The sense offset is taken at the
       SNSP and SNSN pins. SNSN also sinks the pair's bias current through your sense row, whose on-resistance (1000
       times the switch's) adds its drop to the offset at the switch
   * - REF
     - input
     - 0.808 V reference for the error amplifier and the oscillator's V-to-I converter
   * - FB
     - input
     - Feedback divider tap, 0.808 V in regulation
   * - TRIM0 to TRIM3
     - input
     - Oscillator trim code, static logic levels (fuses), TRIM3 the most significant bit. The same code scales the
       error amplifier's tail current
   * - CLK, RST_N
     - input
     - 100 MHz clock for blanking (at least 64 times the oscillator frequency), and active-low reset of the logic
   * - HS_ON
     - output
     - Switch command to the level shifter, high while the high-side switch is to conduct
   * - COMP
     - output
     - Error amplifier output with its type-II network, clamped to about 0.3 to 1.7 V

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
   * - bias
     - Constant-gm reference with a res_high_po resistor and a start-up branch, sinking 5 uA from each block
   * - sense_amp
     - Common-gate PMOS pair, one source on SNSP through R4 and one on SNSN through a resistor matched to R4, so the
       bias drops cancel inside the amplifier. A PMOS sink holds the two sources equal and feeds the signal current
       into R3, and a PMOS follower in its own n-well buffers it (VSNS). A replica follower on a replica of R3 gives
       VSNR, and it also cancels a standing current that keeps the loop conducting at zero input. The gain is R3/R4 =
       25. The block is drawn (doc/layout.rst), and the benches simulate its extracted layout.
   * - osc
     - V-to-I converter (IREF = REF/RREF), an untrimmed string for UH = 1.25 REF and UL = 0.085 UH, a 4-bit trimmed
       charging current into C1, comparators at UL and UH sized for matching, and a level-sensitive discharge that
       restarts the oscillator from any C1 voltage
   * - slope_sum
     - VSUM = (VSNS - VSNR) + 0.75 VRAMP, with a replica follower servo and a cascoded ramp mirror
   * - pwm_comp
     - Native NMOS input pair with a mirror second stage and a thick-oxide inverter on VDD18
   * - err_amp
     - PMOS-input OTA with a weak-inversion pair on ITAIL in its own n-well, cascoded 2:1 mirrors after the pair, a
       boost into COMP beyond a 45 mV dead zone, Rz 259 kohm, Cz 27 pF and Cp 0.2 pF, and clamps on COMP whose upper
       follower is switched in only near its level (doc/voltage_loop.rst)
   * - ron_ref
     - A string of 32 of the high-side switch's fingers carrying a PTAT-over-R current, and a converter that turns
       its drop into ITAIL (scaled by the trim code) and ILIM, so that the error amplifier's Gm follows the switch
   * - pwm_logic
     - Latch set by the rising edge of ON, reset by the comparator after 8 clock cycles of blanking, or by MAX. Holds
       HS_ON low while fewer than 64 clock edges fall in an oscillator period

Operation
---------

Each cycle starts when the oscillator's ramp passes its lower threshold UL. ON rises, the logic sets its latch and
HS_ON rises, and your level shifter and driver turn the high-side switch on. Once SW is within about 0.3 V of VIN, the
sense row connects SNSN to the switch drain, so the amplifier sees the switch drop (5 to 40 mV at the loads of the
specification) as a step from zero. The amplifier settles to 25 times that drop within 150 ns. The summer adds 0.75
times the ramp, and the comparator trips when the sum reaches COMP. The trip resets the latch unless blanking is still
active, which lasts 8 clock cycles (80 ns) from ON's rising edge. MAX, at the ramp's upper threshold UH, resets the latch
in any case, so the duty cycle never exceeds 1 - UL/UH (91.5%) less the discharge and comparator delays.

The error amplifier compares FB with REF and sets COMP, and so the peak inductor current. Its type-II network is
inside the IP. Its tail current comes from ron_ref, a replica of the high-side switch, so its gain follows the
switch's on-resistance, and the real-number model puts the loop's crossover between 54 and 85 kHz at every corner for
the bench stage below, with at least 54 degrees of phase margin (doc/voltage_loop.rst). Beyond about 45 mV of error
at FB a boost gives COMP its large-signal current.

The oscillator's frequency is set by REF, one res_high_po resistor and one MIM capacitor, and it must be trimmed. Your
production test chooses the code nearest 1.0 MHz at 27 C and VIN = 5.0 V and blows the fuses. The 16 codes set the
charging current from 16 to 31 units against the reference diode's 24 (0.667 to 1.292 of nominal), and code 8 is
nominal. The same code scales the error amplifier's tail current,
because it measures the resistor and capacitor spread that the loop gain would otherwise keep. The benches trim the
same way before every run at a corner, and the results below give the frequency that remains at the corner's own
temperature and supply.

Power-up
~~~~~~~~

Bring up VIN and VDD18 with RST_N low, and start CLK before RST_N rises. The bias, the oscillator and ron_ref start
by themselves from a VIN ramp (within 20 us of the start of a 10 us ramp) and the oscillator from C1 left charged,
and the results below give the time to the first ON pulse in both cases. The logic holds HS_ON low after reset until
it has counted a whole oscillator period with CLK running, so switching starts at the end of the first whole period.

CLK must be at least 64 times the oscillator frequency, about 70 MHz at the shortest trimmed period of 0.91 us, and
100 MHz gives about 91 edges in that period. If CLK stops, or falls below that, the logic holds HS_ON low from the
next ON edge, after at most one cycle that MAX ends, and it resumes after one whole period once CLK is back. Your
stage then sits with its low-side switch on, as with HS_ON held low in any other way.

Power stage
~~~~~~~~~~~

The integrated power stage and its bootstrap driver are not part of this release. The benches use the stage in
benches/stage.spice, which you can replace with your own. It holds a cross-coupled level shifter from VDD18 to VIN,
break-before-make drivers with 10 to 25 ns of dead time, a pfet_g5v0d10v5 high-side switch of 120 mm (under 40 mV
at 0.45 A and VIN = 3.0 V), an nfet_g5v0d10v5 low-side switch of 40 mm, two 1:1000 sense slices, 4.7 uH with 1.48 ohm,
2.2 uF with 10 mohm, a 6 ohm load and a 992 kohm and 808 kohm divider. Your stage must give the same sense row ratio,
and its high-side switch must be made of the replica's finger (pfet_g5v0d10v5, W = 60 um, L = 0.5 um, 2000 fingers)
and driven from 0 V to VIN, because the current loop's gain is 25 times that switch's on-resistance and the error
amplifier's gain follows the replica, not your switch. The runs cover a high-side on-resistance of 31.8 mohm (ff_cold,
VIN = 5.5 V) to 80.8 mohm (ss_hot, VIN = 3.0 V), and no other range is claimed.

Waveforms
---------

The plots are drawn by ``make plots`` (scripts/plots.tcl, gnuplot) from the wrdata files of the benches that it runs
at tt through ``signoff sim signoff/diopcm.toml BENCH --corner tt --samples 0 --out build/plots/BENCH -j 1``. Each
caption names its bench. The sense and oscillator plots come from runs at tt of the IP of commit 396cd31, whose sense
amplifier and oscillator are unchanged since. The loop plot comes from the loop bench's tt run in the clean-clone CI run
of 0594b86, drawn by ``tclsh scripts/plots.tcl -reuse`` from a copy of that run folder under build/plots. The
load-step plot comes from ``make loadstep`` at tt on 86c6b6d, with the model's step at tt from the model bench of the
clean-clone CI run of 86c6b6d, drawn with ``tclsh scripts/plots.tcl -reuse -only loadstep -model
build/plots/model_step.txt`` after copying the bench's run folder under build/plots, where the model's file holds time
and VOUT of the model bench's load step (columns 1 and 8 of model_load_step.txt).

.. figure:: sense_transfer.png

   Sense amplifier transfer at tt, extracted layout, from the sense_dc bench. The dashed line is the ideal gain of 25.

.. figure:: sense_step.png

   Sense amplifier response to a 40 mV step with 10 ns edges at tt, extracted layout, from the sense_step bench.

.. figure:: osc_ramp.png

   Oscillator ramp (VRAMP) with ON and MAX at tt after trim, from the osc bench.

.. figure:: loop.png

   Whole controller with the bench stage at 300 mA, tt and VIN = 5.0 V, from the loop bench's regulation run in the
   clean-clone CI run of 0594b86. It starts from the state that the model predicts, with VOUT and COMP held until the
   logic's second turn-on at 2.1 us. The bottom panel shows the inductor current and HS_ON over the last three cycles.

.. figure:: loadstep.png

   Load step from 150 to 300 mA at tt and VIN = 5.0 V, from the loadstep bench (``make loadstep``), the run with the
   step at 30 us in the load-step tables below, with the model's step at tt shifted onto the same time.

.. figure:: sense_amp_layout.png

   Sense amplifier layout, drawn by layout/sense_amp.tcl and pictured by layout/plot.py.

Load step
---------

``make loadstep`` runs the whole controller with the bench stage at tt and VIN = 5.0 V, outside CI, and ``make
loadstep CORNER=ss_hot`` at ss_hot and VIN = 3.0 V. The output is loaded by 12 ohm (150 mA) and starts from the state
that the model predicts at 150 mA. At 30 us a second 12 ohm load is switched in by an nfet_g5v0d10v5 of 20 mm whose
gate is driven from VIN through 100 ohm with 20 ns edges, and the run ends 60 us later. The undershoot is the mean VOUT
over the 10 us before the step less the lowest VOUT after it, so it includes half of the output ripple. The recovery is
the time from the step until VOUT enters a band of 2% of its final value for the last time, where the final value is
the mean over the last 10 us of the run. The bench refuses a run whose VOUT moved by more than 5 mV between the halves
of the 10 us before the step, and one whose final value still moves by more than a twentieth of the band.

The undershoot depends on where in the switching cycle the step falls. Each transistor column of the first table gives
the largest undershoot and the longest recovery of the runs in the second, whose steps lie about a quarter period apart
(250 ns at tt, where the period is 1003 ns, and 270 ns at ss_hot, where it is 1067 ns), with one more at ss_hot 129 ns
after HS_ON rises. A step between two of them may undershoot somewhat more than the table gives.

.. list-table:: Load step from 150 to 300 mA, worst of the step times below
   :header-rows: 1

   * - Figure
     - tt, 5.0 V, transistors
     - tt, 5.0 V, model
     - ss_hot, 3.0 V, transistors
     - ss_hot, 3.0 V, model
   * - Undershoot (mV)
     - 143.9
     - 113.3
     - 131.9
     - 100.8
   * - Recovery to within 2% (us)
     - 12.9
     - 12.5
     - 14.3
     - 15.4

.. list-table:: Transistor load steps by the step's time in the switching cycle
   :header-rows: 1

   * - Corner
     - Step at (us)
     - Where in the cycle
     - Undershoot (mV)
     - Recovery (us)
     - Highest VOUT after the step (V)
   * - tt
     - 30.000
     - 213 ns before HS_ON rises
     - 137.9
     - 12.64
     - 1.846
   * - tt
     - 30.250
     - 37 ns after HS_ON rises
     - 131.0
     - 12.39
     - 1.814
   * - tt
     - 30.500
     - 287 ns after HS_ON rises
     - 122.3
     - 12.13
     - 1.808
   * - tt
     - 30.750
     - 120 ns after HS_ON falls
     - 143.9
     - 12.86
     - 1.871
   * - ss_hot
     - 30.000
     - 18 ns before HS_ON rises
     - 112.5
     - 14.31
     - 1.804
   * - ss_hot
     - 30.147
     - 129 ns after HS_ON rises
     - 131.9
     - 13.28
     - 1.804
   * - ss_hot
     - 30.270
     - 252 ns after HS_ON rises
     - 129.0
     - 13.21
     - 1.804
   * - ss_hot
     - 30.540
     - 522 ns after HS_ON rises
     - 123.9
     - 12.91
     - 1.804
   * - ss_hot
     - 30.810
     - 54 ns after HS_ON falls
     - 118.9
     - 13.66
     - 1.804

Every transistor figure comes from ``make loadstep`` (tt) and ``make loadstep CORNER=ss_hot`` on commit 86c6b6d, which
trimmed the oscillator to codes 7 and 13: the runs at 30 us on the commit as it is, and each other on a copy whose
loadstep_before in scripts/loopdeck.tcl was set to the step time. Where the step falls was read from each run's
loadstep.txt, at HS_ON's 0.9 V crossings; the highest VOUT is the largest sample after the step in the same file. At
ss_hot the step just before HS_ON rises gave the smallest undershoot, and one early in the on-time the largest. At tt
the largest came with the step early in the off-time, and in three of the four runs the transistors overshoot to 1.81 to
1.87 V some 5 us after the step.

The model's columns come from the model bench's own step, made with the load's resistance and 100 ns edges after the
model had settled at 150 mA and measured by the same procedure (scripts/loadstep.tcl), in the .ci/run of a clean clone
of 3be4259 that the results below come from; the .ci/run of 86c6b6d gave the same figures. Each model column is one step
time. Against the largest transistor undershoot, the model's is smaller by a fifth at tt and a quarter at ss_hot. Its
recovery lies within the transistors' 12.1 to 12.9 us at tt and is 1.1 us longer than their longest at ss_hot. Where the
transistors overshoot at tt, the model stays under 1.81 V (figure above). The model's load switches with 100 ns edges,
while the bench's switch adds about 0.2 ohm and follows its gate through 100 ohm; the overshoot points at the boost into
COMP, which the model takes from static tables, and the difference was not traced further. The specification's row holds
the model's recovery within 20 us as a stretch goal, and the results below give it at every corner. A VIN step from 5.5
to 4.5 V and back, with 1 us edges and 20 us apart, at ff_cold (``make disturbance`` on 0594b86, outside CI) moved VOUT
by -61.8 mV and +87.8 mV, and VOUT ended at 1.8007 V.

Performance
-----------

Every figure in the tables below comes from signoff's spec/table.md and spec/values.csv of the run named at the top
of the section. The Source column says what the figure was simulated on: the model, the schematics, or the extracted
sense amplifier with the other blocks' schematics. Rows that are not measured yet (the model, the logic and the
digital flow) say so. Only the last line of ``signoff run`` signs off, and every row that is not met stands in
signoff/pending. To refill the section from a run, use the following command.

.. code-block:: sh

   tclsh scripts/datasheet_tables.tcl build/signoff/diopcm "the run's description"

.. results: generated by scripts/datasheet_tables.tcl

.. Generated by scripts/datasheet_tables.tcl from the signoff run that .ci/run made on a clean clone of commit 3be4259 with an empty HOME (SIGNOFF PASS, 3528 s). Do not edit.

Results
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 16 9 6 12 16 13 15

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Range
     - Status
     - Source
   * - Sense gain, slope over 5 to 40 mV inputs (extracted)
     - at least 23.25, at most 26.75
     - 24.482
     - V/V
     - ff_cold
     - 24.482 to 24.728
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Sense output within 2% of final after a 40 mV step with 10 ns edges (extracted)
     - at most 150
     - 123.2
     - ns
     - ss_hot
     - 51.9 to 123.2
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Sense settling within 100 ns (extracted)
     - at most 100
     - 123.2
     - ns
     - ss_hot
     - 51.9 to 123.2
     - missed on the schematic (stretch)
     - sense amplifier extracted, other blocks schematic
   * - Sense input offset, untrimmed, every mismatch sample (schematic)
     - at least -4, at most 4
     - -2.6295
     - mV
     - tt sample 26
     - -2.6295 to 0.096722
     - met on the schematic
     - schematic
   * - Phase margin of the sense amplifier's local loop
     - at least 45
     - 67.44
     - deg
     - ff_cold
     - 67.44 to 74.15
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Oscillator frequency (transistors)
     - at least 0.8, at most 1.2
     - 0.9297
     - MHz
     - ss_hot
     - 0.9297 to 1.0466
     - met on the schematic
     - schematic
   * - Maximum duty cycle, 1 - UL/UH (transistors)
     - at least 85, at most 92
     - 88.181
     - %
     - ss_hot
     - 88.181 to 88.545
     - met on the schematic
     - schematic
   * - Phase margin of the oscillator's V-to-I reference loop
     - at least 45
     - 68.603
     - deg
     - ff_cold
     - 68.603 to 72.291
     - met on the schematic
     - schematic
   * - Compensation ramp added to the sensed signal (transistors)
     - at least 0.6
     - 0.7046
     - V/us
     - ss_hot
     - 0.7046 to 0.8305
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Main switch drop at 0.45 A with the gate driven from VIN = 3.0 V
     - at most 40
     - 36.234
     - mV
     - ss_hot vdd=3.0
     - 21.259 to 36.234
     - met
     - bench stage
   * - Output at 300 mA, typical corner (transistors)
     - at least 1.746, at most 1.854
     - 1.7999
     - V
     - tt
     - 1.7999 to 1.7999
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Output at 300 mA (transistors)
     - at least 1.746, at most 1.854
     - 1.8009
     - V
     - ff_cold
     - 1.7999 to 1.8009
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Largest cycle-to-cycle change of peak inductor current at VIN = 3.0 V (transistors)
     - at most 5
     - 0.716
     - %
     - ss_hot vdd=3.0
     - 0.29 to 0.716
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - VIN current of the five blocks and their bias, logic and power stage excluded (transistors)
     - at most 1
     - 0.5563
     - mA
     - tt
     - 0.5563 to 0.5563
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Time from the start of a 10 us VIN ramp until the bias and the oscillator reference are within 5% of final (transistors)
     - at most 30
     - 17.6
     - us
     - ss_cold
     - 11.4 to 17.6
     - met on the schematic
     - schematic
   * - Model duty minus transistor duty at 300 mA, in percentage points (model against transistors)
     - at least -2, at most 2
     - -0.157
     - %
     - ss_hot
     - -0.157 to -0.024
     - met on the schematic
     - model
   * - Phase margin of the voltage loop (model with each corner's block figures)
     - at least 45
     - 54.18
     - deg
     - ff_cold
     - 54.18 to 71.8
     - met on the schematic
     - model
   * - Recovery to within 2% after a 150 to 300 mA load step (model)
     - at most 20
     - 15.984
     - us
     - ss_cold
     - 9.034 to 15.984
     - met on the schematic (stretch)
     - model
   * - Failed checks of the logic bench
     - at most 0
     - 0
     - --
     - tt
     - 0 to 0
     - met
     - RTL in Icarus
   * - Outputs unknown after reset
     - at most 0
     - 0
     - --
     - tt
     - 0 to 0
     - met
     - RTL in Icarus
   * - Routing violations after the stock flow
     - at most 0
     - 0
     - --
     - tt
     - 0 to 0
     - met
     - standard cells, stock flow
   * - Worst setup slack, slow corner, 5% derate
     - at least 0
     - 0.256
     - ns
     - tt
     - 0.256 to 0.256
     - met
     - standard cells, stock flow
   * - Worst hold slack, fast corner, 5% derate
     - at least 0
     - 0.1916
     - ns
     - tt
     - 0.1916 to 0.1916
     - met
     - standard cells, stock flow
   * - Time from RUN's rise to SS = REF, with SS and FB starting at 0 V (transistors)
     - at least 100, at most 300
     - 126.53
     - us
     - ff_cold
     - 126.53 to 239.94
     - met on the schematic
     - schematic
   * - SS 780 us after RUN's rise, at least REF + 0.6 V (transistors)
     - at least 1.41
     - 2.5931
     - V
     - ss_hot
     - 2.5931 to 4.669
     - met on the schematic
     - schematic
   * - VIN where the soft-start's undervoltage comparator releases, VIN ramped up at 4 mV/us (transistors)
     - at least 2.5, at most 2.9
     - 2.7601
     - V
     - ss_cold
     - 2.7578 to 2.7601
     - met on the schematic
     - schematic
   * - VIN where the soft-start's undervoltage comparator trips, VIN ramped down at 4 mV/us (transistors)
     - at least 2.5, at most 2.9
     - 2.6629
     - V
     - ss_cold
     - 2.6629 to 2.6665
     - met on the schematic
     - schematic
   * - SS - FB with RUN low, worst of FB = 0.05, 0.4 and 0.8 V, FB through 445 kohm (transistors)
     - at least -10, at most 10
     - 0.20284
     - mV
     - ss_hot
     - -0.041341 to 0.20284
     - met on the schematic
     - schematic
   * - SS - FB 40 us after VIN falls to 2.0 V, SS starting at 1.5 V and FB at 0.6 V, RUN high (transistors)
     - at most 10
     - 0.15294
     - mV
     - ff_cold
     - -11.569 to 0.15294
     - met on the schematic
     - schematic
   * - Soft-start VIN current with IB, the larger of RUN low and SS ramping, typical corner (transistors)
     - at most 10
     - 8.7949
     - uA
     - tt
     - 8.7949 to 8.7949
     - met on the schematic
     - schematic
   * - FB - SS with SS at 0.5 V, FB closed on COMP through the amplifier's own network (transistors)
     - at least -40, at most -10
     - -15.594
     - mV
     - ff_cold
     - -19.798 to -15.594
     - met on the schematic
     - schematic
   * - FB with SS at REF + 0.6 V less FB with SS at 1.6 V, closed as above (transistors)
     - at least -0.5, at most 0.5
     - -0.0021
     - mV
     - ss_hot
     - -0.0021 to -0.0003
     - met on the schematic
     - schematic
   * - Largest COMP with FB and SS both at 0.2, 0.4 and 0.7 V, COMP free on its network (transistors)
     - at most 0.45
     - 0.4265
     - V
     - ss_hot
     - 0.3955 to 0.4265
     - met on the schematic
     - schematic
   * - COMP with FB and SS both at 0.4 V, COMP free on its network, every mismatch sample (transistors)
     - at most 0.45
     - 0.43107
     - V
     - tt sample 23
     - 0.41132 to 0.43107
     - met on the schematic
     - schematic
   * - First ON pulse after the start of a 10 us VIN ramp (transistors)
     - at most 30
     - 6.144
     - us
     - ss_hot
     - 2.373 to 6.144
     - met on the schematic
     - schematic
   * - First ON pulse with C1 preset to VIN and VIN up (transistors)
     - at most 5
     - 0.137
     - us
     - ss_hot
     - 0.088 to 0.137
     - met on the schematic
     - schematic
   * - C1 discharge and comparator delays, from the maximum duty and UL/UH (transistors)
     - at most 60
     - 39.42
     - ns
     - ss_hot
     - 31.32 to 39.42
     - met on the schematic
     - schematic
   * - Oscillator VIN current over whole cycles, typical corner (transistors)
     - at most 130
     - 116.2
     - uA
     - tt
     - 116.2 to 116.2
     - met on the schematic
     - schematic
   * - Maximum duty at trim code 8, every mismatch sample (transistors)
     - at least 85, at most 92
     - 87.613
     - %
     - tt sample 3
     - 87.613 to 88.739
     - met on the schematic
     - schematic
   * - Sense settling with -4 mV of offset inserted (schematic)
     - at most 150
     - 116.1
     - ns
     - ss_hot
     - 48.55 to 116.1
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Sense settling with +4 mV of offset inserted (schematic)
     - at most 150
     - 133.3
     - ns
     - ss_hot
     - 57.14 to 133.3
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Sense output overshoot after a 40 mV step with 10 ns edges
     - at most 2
     - 0.503
     - %
     - ff_cold
     - 0.028 to 0.503
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Sense output overshoot with -4 mV of offset inserted
     - at most 2
     - 0.698
     - %
     - ff_cold
     - 0.029 to 0.698
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Sense output overshoot with +4 mV of offset inserted
     - at most 2
     - 0.313
     - %
     - ff_cold
     - 0.027 to 0.313
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - VSUM's largest departure from the sensed signal plus the ramp at the earliest end of blanking, 70 ns after ON rises (transistors)
     - at most 12
     - 3.2
     - mV
     - ff_cold
     - 1.54 to 3.2
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Output at 300 mA after starting with COMP at 1.5 V and at 0.3 V and VOUT 3% off (transistors)
     - at least 1.746, at most 1.854
     - 1.7982
     - V
     - ss_hot
     - 1.7982 to 1.8014
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - VOUT change between the halves of the last 20 cycles of the regulation run (transistors)
     - at least -2.5, at most 2.5
     - 0.675
     - mV
     - tt
     - -0.613 to 0.675
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - VOUT change between the halves of the last 20 cycles of each recovery run (transistors)
     - at least -2.5, at most 2.5
     - 1.666
     - mV
     - ss_hot
     - -1.608 to 1.666
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Output at 300 mA with SNSP 4 mV high (the sense offset that lifts COMP by 0.1 V), ss_hot (transistors)
     - at least 1.746, at most 1.854
     - 1.8004
     - V
     - ss_hot
     - 1.8004 to 1.8004
     - met on the schematic
     - sense amplifier extracted, other blocks schematic
   * - Crossover of the voltage loop (model with each corner's block figures)
     - at least 50
     - 54.43
     - kHz
     - ss_cold
     - 54.43 to 84.39
     - met on the schematic
     - model
   * - VOUT undershoot after a 150 to 300 mA load step (model)
     - at most 150
     - 132.69
     - mV
     - ss_cold
     - 100.79 to 132.69
     - met on the schematic
     - model
   * - PWM comparator delay at 10 mV overdrive, rising output (transistors)
     - at most 30
     - 16.94
     - ns
     - ss_cold
     - 10.426 to 16.94
     - met on the schematic
     - schematic
   * - PWM comparator delay at 10 mV overdrive, falling output (transistors)
     - at most 30
     - 11.44
     - ns
     - ss_cold
     - 5.9699 to 11.44
     - met on the schematic
     - schematic
   * - Gain of the summer on the sensed signal VSNS - VSNR (transistors)
     - at least 0.98, at most 1.02
     - 1.0042
     - V/V
     - ss_hot
     - 1.0021 to 1.0042
     - met on the schematic
     - schematic
   * - Error amplifier input offset, untrimmed, every mismatch sample (transistors)
     - at least -8, at most 8
     - -3.0905
     - mV
     - tt sample 30
     - -3.0905 to 2.3105
     - met on the schematic
     - schematic
   * - COMP's lower clamp, FB held at 1.0 V (transistors)
     - at least 0.2, at most 0.4
     - 0.2596
     - V
     - ss_hot
     - 0.2596 to 0.3058
     - met on the schematic
     - schematic
   * - COMP's upper clamp, FB held at 0.6 V (transistors)
     - at least 1.6, at most 1.8
     - 1.7641
     - V
     - ss_hot
     - 1.7194 to 1.7641
     - met on the schematic
     - schematic
   * - Current drawn from COMP held at 1.6 V with FB at REF, 0.21 V above COMP at 300 mA and ss_hot (transistors)
     - at most 20
     - 1.3779
     - nA
     - ss_hot
     - -6.9182 to 1.3779
     - met on the schematic
     - schematic
   * - COMP across 0.4 to 1.6 V with FB 0.1 V off REF through 445 kohm, each way (transistors)
     - at least 0.2
     - 0.4065
     - V/us
     - ss_cold
     - 0.4065 to 1.7999
     - met on the schematic
     - schematic
   * - Phase margin of the switch replica's V-to-I converter loop (transistors)
     - at least 45
     - 65.958
     - deg
     - ff_cold
     - 65.958 to 75.347
     - met on the schematic
     - schematic
   * - ITAIL against its mismatch-free value in the same sample, every mismatch sample (transistors)
     - at least -5, at most 5
     - 3.9718
     - %
     - tt sample 30
     - -3.5029 to 3.9718
     - met on the schematic
     - schematic

Mismatch
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples
     - Least
     - Greatest
     - Mean
     - Sigma
     - Unit
   * - Sense input offset, untrimmed, every mismatch sample (schematic)
     - tt
     - 30
     - -2.62946
     - 0.0967218
     - -1.213
     - 0.72
     - mV
   * - COMP with FB and SS both at 0.4 V, COMP free on its network, every mismatch sample (transistors)
     - tt
     - 30
     - 0.411322
     - 0.431067
     - 0.421
     - 0.0047
     - V
   * - Maximum duty at trim code 8, every mismatch sample (transistors)
     - tt
     - 30
     - 87.613
     - 88.739
     - 88.16
     - 0.279
     - %
   * - Error amplifier input offset, untrimmed, every mismatch sample (transistors)
     - tt
     - 30
     - -3.09055
     - 2.31053
     - 0.25
     - 1.34
     - mV
   * - ITAIL against its mismatch-free value in the same sample, every mismatch sample (transistors)
     - tt
     - 30
     - -3.50287
     - 3.97181
     - 0.1265
     - 1.68
     - %

.. end of results

Crossings
~~~~~~~~~

The specification's ranges also allow crossings of process, supply, temperature and passives that the four sign-off
corners leave out. ``make crossings`` runs each block's shortest bench at those five crossings, and doc/corners.rst
describes them. The table below is the one that doc/corners.rst includes.

.. include:: corners_table.rst

Changes from the published design
---------------------------------

The design is ported from a published 30 V BCD current-mode buck (Total dose radiation hardness technology of
high-voltage high-current monolithic DC-DC converter, Journal of Terahertz Science and Electronic Information
Technology, 2017). Its peak-current loop, its R3/R4 sense gain of about 25 (section 1.2) and its relaxation oscillator
with f = I1/(C1 UH) and D = 1 - UL/UH (section 1.4) are kept. The following changed.

- The NJFETs and the Zener clamp of the high-voltage regulator are removed, because 5 V thick-oxide devices carry the
  VIN side directly.
- The NPN input of the sense amplifier is replaced by a common-gate PMOS pair, whose bias drops cancel inside the
  amplifier in a resistor matched to R4.
- The ring-gate layout of the original is dropped. The sense amplifier is drawn as common-centroid arrays of the kit's
  devices (doc/layout.rst), and no total-dose hardness is claimed.
- The frequency is raised from 420 kHz to 1 MHz, so that the inductor can be smaller (4.7 uH).
- The oscillator's current comes from REF and a kit resistor, and only the charging current is trimmed, so the
  frequency can be trimmed to within 3% and the compensation ramp stays above 0.6 V/us at every corner.
- The logic is synthesisable SystemVerilog for sky130_fd_sc_hd, simulated with the analog blocks through d_cosim.
