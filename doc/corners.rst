Corners, crossings and mismatch
===============================

Every row of the specification is signed off at four corners: tt (5.0 V, 27 C), ss_cold (3.0 V, -40 C, high
passives), ss_hot (3.0 V, 125 C, high passives) and ff_cold (5.5 V, -40 C, low passives). The README's results table
gives those runs. The specification's ranges also allow crossings that the four corners leave out, and each block's
shortest bench is run once at each of them with ``make crossings``, outside CI.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN (V)
     - Temperature (C)
     - Passives
     - What it stresses
   * - ff_hot_low
     - ff
     - 3.0
     - 125
     - low
     - fast devices at the lowest supply and highest leakage
   * - ss_cold_low_rc
     - ss
     - 3.0
     - -40
     - low
     - slow devices against fast RC (oscillator trim range, settling)
   * - ss_hot_low_rc
     - ss
     - 3.0
     - 125
     - low
     - slow hot devices against fast RC
   * - ff_cold_high_rc
     - ff
     - 5.5
     - -40
     - high
     - fast devices against slow RC (sense loop damping)
   * - ff_hot_high_rc
     - ff
     - 5.5
     - 125
     - high
     - fast hot devices against slow RC

The benches are startup (bias, oscillator and ron_ref start-up), sense_dc and sense_step (sense amplifier,
extracted), osc (trimmed frequency, maximum duty and delay), slope_sum_dc (summer), pwm_comp_delay (comparator),
err_amp_ac and err_amp_slew (error amplifier, the latter trimmed), ron_ref and ron_ref_loop (switch replica) and stage
(bench power stage). The logic rail is 1.6 V at the 3.0 V crossings and 1.95 V at the 5.5 V ones. The table below is
written by scripts/crossings_table.tcl from these benches run with ``signoff sim corners/crossings.toml ... -j 2``,
the command that ``make crossings`` runs, on the sources of commit 0be8570, and lists every row that these benches
carry, with the status that ``signoff sim`` gave over the five crossings. Every row was met at every crossing. The
stretch row of 100 ns settling is missed at ff_hot_high_rc (105.5 ns), as it is at ss_cold and ss_hot. Rows held at tt
alone, such as the error amplifier's offset over mismatch samples, are not run there.

.. include:: corners_table.rst

Mismatch
--------

``make mismatch`` runs the rows that have mismatch samples, 30 each at tt with fixed seeds: the sense offset on the
schematic, the oscillator's maximum duty at the fixed trim code 8, the error amplifier's offset and ITAIL against its
mismatch-free value, both at code 8. CI runs the same
samples in ``signoff run``. The README's results table gives the range over the samples of the run that it names.
