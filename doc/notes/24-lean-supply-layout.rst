Supply layout for the resized decap
===================================

layout/supply.py draws the supply of netlists/supply.spice as it was resized
in commit a3cdb3b: twelve cap_cmim plates of 74.5 um in two rows of six, and
four rppd at l = 0.5 um. layout/macro.py places the core over the C_hf
column, so the macro shrank from 554.7 by 515.05 um to 477.2 by 350.05 um.
Every figure below was taken on the GDS of commit 6e77689 (``make gds``).

1. Floorplan
------------

The plates are listed below by column, west to east. A gap between columns is
3 um, a channel 10 um with an rppd standing across it, and the row gap 3 um.
The supply cell measures 477.2 by 168.45 um.

.. list-table::
   :header-rows: 1

   * - column
     - MIM x (um)
     - north row
     - south row
     - east of the column
   * - 0
     - 0.6
     - C_bulk
     - C_bulk
     - gap
   * - 1
     - 78.1
     - C_bulk
     - C_bulk
     - channel 1: R_d beside the north row, a tie beside the south row
   * - 2
     - 162.6
     - C_hf
     - C_hf, with Rs flat under it
     - channel 2: Rdump beside the north row, Rf beside the south row
   * - 3
     - 247.1
     - C_dump
     - C_f
     - gap
   * - 4
     - 324.6
     - C_f
     - C_f
     - gap
   * - 5
     - 402.1
     - C_f
     - C_f
     - east edge

The resistors are drawn as listed below.

.. list-table::
   :header-rows: 1

   * - resistor
     - width
     - place
     - from
     - to
   * - Rs
     - 69 um
     - flat under the south C_hf plate, over the VDD bus
     - vdd
     - vdd_chip
   * - R_d
     - 25 um
     - channel 1, north row
     - bulk
     - vdd_chip
   * - Rf
     - 50 um
     - channel 2, south row
     - vdd_chip
     - vdd_rf
   * - Rdump
     - 40 um
     - channel 2, north row
     - vdd_chip
     - dump

Both rows of channel 2 hold a resistor, so the bottom plates of columns 3 to 5
reach the rest of the VSS grid through a 20 um Metal5 strap across the channel
at the row gap, 3.75 um from Rf's end and 8.75 um from Rdump's. Substrate ties
sit at the foot of channel 1 beside Rs, joined to the south VSS stub on
Metal5, in channel 1 under the Metal5 bridge of the south row, and in
channel 2 under the strap.

VDD is the TopMetal1 bus under Rs, and VSS a Metal5 stub on column 1 beside
it, both on the south edge. The north stubs are VSS on column 1, between
gain_drv and the core, vdd_chip 30 um east of its plate's centre (x = 229.85),
dump on column 3 and vdd_rf on column 4. The core's vdd_chip pin lands on its
stub, which puts the core's west edge at x = 159.25, clear of Cin (x 6 to
124.4) and of gain_drv's feed riser at x = 140. The dump and vdd_rf lines
rise between the core's east edge and Cout. The gap north of the core was
lowered from 60 to 50 um, because the vdd_rf line above Cd and Rdamp needs
45 um above the core. The 40 um channel under the core
stays, because gain_drv, the steer line and the dump and vdd_rf tracks fill
it.

2. Figures
----------

The drawn macro's size, MIM and densities are listed below.

.. list-table::
   :header-rows: 1

   * - quantity
     - figure
     - budget
     - run
   * - bounding box
     - 477.2 by 350.05 um, 167,044 um2
     - at most 180,000 um2
     - ``signoff run signoff/beilna_macro.toml`` (beilna_macro.area_um2)
   * - with the inductor keep-outs
     - 636,734 um2
     -
     - doc/plots/plot_macro.py
   * - MIM, whole macro
     - 83,524 um2
     - at most 87,400 um2
     - merged MIM layer of the GDS, read with klayout.db
   * - MIM, decap plates
     - 66,603 um2
     -
     - as above
   * - Metal5 density
     - 55.54 %
     - kit's 35 to 60 %
     - run_drc.py --density_only
   * - TopMetal1 density
     - 54.81 %
     - kit's 25 to 70 %
     - as above

The rest of the MIM is Cin and Cout (13,317 um2), Cg in gain_drv
(1,332 um2), Cd (595 um2) and the core's Cex, Cc1 and Cbat (1,676 um2).

The checks on the drawn macro are listed below, each run alone.

.. list-table::
   :header-rows: 1

   * - check
     - result
     - run
   * - kit's DRC deck, LVS, extraction
     - pass
     - ``signoff run signoff/beilna_macro.toml``
   * - macro_supply_rejection, at least 15 dB (extracted)
     - 19.05 dB at ss_cold, the least of four corners
     - as above
   * - beilna_core, unchanged
     - SIGNOFF PASS
     - ``signoff run signoff/beilna_core.toml``
   * - LU.b, at most 20 um
     - 12.0 um
     - ``signoff sim signoff/beilna.toml macro_rules``
   * - wide-line spacing violations
     - 0
     - as above
   * - kit's LVS deck
     - 0 mismatches
     - ``signoff sim signoff/beilna.toml macro_kit_lvs``
   * - kit's antenna rules
     - 0 violations
     - ``signoff sim signoff/beilna.toml macro_antenna``

The supply bench (``signoff sim signoff/beilna.toml supply --corner C``) gave
the figures below on the extracted macro in its package. The bench marks its
rows "on the schematic" because beilna, which adds the inductors, has no
layout. The beilna_macro inside it is the extracted one. On the macro drawn
before the resize, the rejection was 18.2 dB at ss_cold and 18.6 dB at tt
(commit bbe518b).

.. list-table::
   :header-rows: 1

   * - corner
     - rejection (dB)
     - bounce_db
     - rf_supply_db
     - decap peaking (dB)
   * - tt
     - 19.33
     - 16.29
     - 26.83
     - 0
   * - ss_cold
     - 19.05
     - 16.32
     - 28.01
     - 0
   * - ss_hot
     - 20.02
     - 16.31
     - 27.94
     - 0
   * - ff_cold
     - 19.74
     - 16.26
     - 25.61
     - 0

The budgets are a rejection of at least 18 dB and peaking of at most 0.5 dB
at every corner. The sparam bench on the extracted macro gave an S21 of
13.11 dB at ss_hot and 14.74 dB at ff_cold, with the worst S11 at -14.55 dB
(low gain, ff_cold) and the worst S22 at -12.42 dB (high gain, ff_cold). The
step bench at ss_hot gave a gain step of 11.82 dB (11.69 to 11.93 dB over its
30 mismatch samples). The README gives 13.08 dB, -14.7 dB and -12.4 dB for
the first three in the run of commit bbe518b.

``make margins`` at ss_cold (schematic) gives 16.5 mV across Rs and 20.5 mV
across Rf, 37.0 mV in all against the 50 mV budget. It also gives M7 0.098 V
and Mref1 0.099 V over V_dsat, under the 0.1 V rule. The same bench on commit
ac0fc24, before the resize, gave 0.102 and 0.0998 V with 11.4 mV across Rs,
so M7's shortfall comes with Rs's larger drop and is a matter of the
schematic.

3. First failure
----------------

Seen
  doc/plots/plot_macro.py, the macro's step of ``make plots``, stopped with
  "keep-outs Lg and Ls overlap".

Cause
  Lg and Ls both sit on the west edge, which at 350 um is now shorter than the
  two keep-outs together (332 and 327 um). The script pushes such keep-outs
  apart until they touch, and after rounding the shared edge lay 2e-14 um
  inside the other box, which KLayout counts as an overlap.

Fix
  Keep-outs pushed apart along an edge keep 0.01 um between them. The picture
  was then drawn.
