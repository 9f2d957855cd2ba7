diopcm datasheet
================

diopcm is the control core of a 1 MHz peak-current-mode buck converter for 3.0 to 5.5 V inputs. It senses the drop
across the high-side PMOS switch through a 1:1000 sense row, amplifies it by 25, adds a compensation ramp, and ends
each cycle when the sum reaches the error amplifier's output. Every analog block runs from VIN on 5 V thick-oxide
devices. The PWM latch, leading-edge blanking and maximum-duty clamp are synthesisable SystemVerilog on the 1.8 V logic
rail.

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
     - Sense node driven by the 1:1000 sense rows
   * - REF
     - input
     - 0.808 V reference for the error amplifier and the oscillator's V-to-I converter
   * - FB
     - input
     - Feedback divider tap, 0.808 V in regulation
   * - TRIM0 to TRIM3
     - input
     - Oscillator trim code, static logic levels (fuses), TRIM3 the most significant bit
   * - CLK, RST_N
     - input
     - 100 MHz clock for blanking, and active-low reset of the logic
   * - HS_ON
     - output
     - Switch command to the level shifter, high while the high-side switch is to conduct
   * - COMP
     - output
     - Error amplifier output with its type-II network, clamped to 0.2 to 1.8 V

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
       bias drops cancel. A PMOS sink holds the two sources equal and feeds the signal current into R3, and a PMOS
       follower in its own n-well buffers it (VSNS). A replica follower on a replica of R3 gives VSNR, and it also
       cancels a standing current that keeps the loop conducting at zero input. The gain is R3/R4 = 25. The block
       is drawn (doc/layout.rst), and the benches simulate its extracted layout.
   * - osc
     - V-to-I converter (IREF = REF/RREF), an untrimmed string for UH = 1.25 REF and UL = 0.085 UH, a 4-bit trimmed
       charging current into C1, comparators at UL and UH sized for matching (the UL pair W 60, L 0.5), and a
       level-sensitive discharge that restarts the oscillator from any C1 voltage
   * - slope_sum
     - VSUM = (VSNS - VSNR) + 0.75 VRAMP, with a replica follower servo and a cascoded ramp mirror
   * - pwm_comp
     - Native NMOS input pair with a mirror second stage and a thick-oxide inverter on VDD18
   * - err_amp
     - PMOS-input OTA with a 400 um2 pair in its own n-well, no degeneration, and cascoded 2:1 mirrors after the
       pair, gm 7.1 to 10.7 uS over the corners, Rz 387 kohm, Cz 13.5 pF, Cp 0.2 pF, with clamps
       (doc/voltage_loop.rst)
   * - pwm_logic
     - Latch set by the rising edge of ON, reset by the comparator after 8 clock cycles of blanking, or by MAX

Changes from the published design
---------------------------------

The design is ported from a published 30 V BCD current-mode buck (Total dose radiation hardness technology of
high-voltage high-current monolithic DC-DC converter, Journal of Terahertz Science and Electronic Information
Technology, 2017). Its peak-current loop, its R3/R4 sense gain of about 25 (section 1.2) and its relaxation oscillator
with f = I1/(C1 UH) and D = 1 - UL/UH (section 1.4) are kept. The following changed.

- The NJFETs and the Zener clamp of the high-voltage regulator are removed, because 5 V thick-oxide devices carry the
  VIN side directly.
- The NPN input of the sense amplifier becomes a common-gate PMOS pair. Its bias drops cancel in a resistor matched to
  R4, and the ring-gate layout of the original is dropped.
- The frequency rises from 420 kHz to 1 MHz, so that the inductor can be 4.7 uH.
- The oscillator's current comes from REF and a kit resistor, and only the charging current is trimmed, so the
  frequency can be trimmed to 3% and the compensation ramp stays above 0.6 V/us at every corner.
- The logic is synthesisable SystemVerilog for sky130_fd_sc_hd, simulated with the analog blocks through d_cosim.

The integrated power stage and the bootstrap driver are not part of this release. The benches use the power stage in
benches/stage.spice, which you can replace with your own.

Performance
-----------

The results table in the README is generated from the sign-off run that it names. Figures that are not yet met stand
in signoff/pending with their measured value. doc/corners.rst gives the crossings of the specification's ranges that
the four sign-off corners leave out, and the mismatch results.
