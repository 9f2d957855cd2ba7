Sense amplifier layout
======================

The sense amplifier is drawn by layout/sense_amp.tcl, a Magic script that places the kit's generated devices
(sky130::*_draw through magic::gencell) and draws its own taps, wires and vias. It covers 189.9 um by 145.3 um (27,592 um2).
You draw it into build/layout/sense_amp.gds with ``make layout``, and ``make extract`` runs Magic's extraction and
netgen's match through ``signoff extract signoff/sense_amp.toml``, which writes build/extracted/sense_amp.spice.
Every device size, the unit order of each matched group and the row positions are variables at the top of the
script, so a change of W, L, mult or CC is an edit there.

.. image:: sense_amp_layout.png

Floorplan
---------

From the bottom up the block holds the resistor array, the NMOS current sources, the two followers beside the
compensation capacitor, and one n-well on VIN with the common-gate pair, the sink M3 and the PMOS sources. Devices
connect on metal1 stripes, each row has horizontal metal2 tracks (one for each net of the row), and nets pass between
rows on vertical metal3 trunks. CC is a cap_mim_m3_1 with its top plate (metal4) on D2 and its bottom plate (metal3)
on VIN.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VIN, GND, IB, VSNS, VSNR
     - metal3
     - top edge
   * - SNSP, SNSN
     - metal2
     - bottom edge, below R4 and R4B

Matching
--------

.. list-table:: Matched groups
   :header-rows: 1

   * - Group
     - Arrangement
   * - M1, M2
     - each split into four units of W 15, L 5, in one row D M1 M2 M2 M1 M1 M2 M2 M1 D
   * - R3, replica R3, R4, R4B
     - 54 unit res_high_po_2p85 segments of L 16.5 in one row, R3 and its replica alternating, R4 and R4B side by
       side at the centre, two dummies at each end
   * - MP0 to MP3
     - one row D MP2 MP3 MP0 MP1 MP3 MP2 D
   * - MN0 to MN3
     - two rows, D MN3 MN1 MN2 MN2 MN1 MN0 D above D D MN1 MN2 MN2 MN1 MN3 D, so that MN1, MN2 and MN3 each
       have their centroid at the middle, with MN2 innermost to keep D2 short
   * - MF1, MF2
     - side by side, each in its own n-well with a tap ring tied to its source

Dummies have their gate, source and drain on their rail (VIN or GND), so LVS drops them. Every PMOS row has its own
n-tap ring, which keeps each p-diffusion within 15 um of a tap, and the NMOS rows and the resistor array each sit
inside a p-tap ring on GND.

R3 is chained on metal1 loops beyond the unit ends and its replica on metal2 over the ends, so the two strings cross
without vias in each other's path. R4A and R4B leave upward to the pair on metal3 and downward to SNSP and SNSN on
metal2.

Checks
------

``signoff run signoff/sense_amp.toml -j 2`` gives zero DRC errors in the kit's KLayout deck and in Magic's full rules,
an LVS match of 66 schematic devices and seven ports, and the sense gain row on the extracted netlist. Its sense_dc
bench (benches/sense_amp_dc.spice) lists the sense amplifier alone and includes the bias block's own netlisted
schematic for IB, with the summer's two input devices as the load, because the row is not judged while the undrawn
bias and slope_sum are listed in that configuration. The planted fault fault_layout (tests/faults/layout_pair_source.patch) wires M2's
source to the R4 node A and must fail LVS.

In signoff/diopcm.toml the sense amplifier has its layout key, so every bench that uses it simulates the extracted
netlist (capacitance only), with the other blocks from their schematics.

Each metal2 track runs only from its trunk to its farthest tap, because D2 is the dominant pole of the local loop
and every femtofarad on it slows the step response. The extracted D2 carries about 83 fF, of which about 33 fF lies
between CC's own top and bottom plates outside the kit's capacitor model. The schematic's estimated wire loads are
removed, and CC is 18 um square (0.65 pF) rather than the 19 um that the schematic with estimates needed, so that
the drawn D2 holds about the same charge.

The README's results table gives the sense rows on the extracted layout, from the sign-off run that it names (its
Source column). signoff marks those rows "met on the schematic", because the bias block and the summer in the same
benches are still schematics. The stretch row of 100 ns settling is missed at ss_cold and ss_hot, as it is on the
schematic.

To redraw the picture above, run ``$PYTHON_EXE layout/plot.py`` after ``make layout``.
