Power-down mode
===============

EN (1 on) turns the whole analog macro off. With EN low, an inverter on
vdd_chip drives the gate of an NMOS switch, Msw, from IBIAS to VSS. The
board's 200 uA reference keeps running and returns to VSS through Msw, which
holds IBIAS, the gate of the M3 diode, near 13 mV. M1 then loses its gate
bias through Rg, M4 stops feeding the PMOS mirror, and the follower and the
cascode reference lose I_b1 and Mcb's current with it. The same inverter
output turns on two small clamps, Mvc and Mib, which hold vcasc and ib1 at
VSS, so that the follower's two gates cannot float up on the PMOS mirror's
leakage (doc/notes/35-off-leakage-hot-crossing.rst). No power-down device
sits in a stack or on an RF node. The block is netlists/power_down.spice,
instanced in beilna_core, and EN is the eighth port of beilna, after GAIN_HI.

Sizes
-----

The devices and the reason for each size are listed below.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - Msw
     - 10 by 0.13 um, two fingers
     - 55 to 80 ohm over the corners, so IBIAS stays near 11 to 16 mV,
       against the 500 ohm and 0.1 V of the plan, and M1 leaks 0.38 uA
       at ff_hot_low rather than the 0.54 uA of one finger
   * - Mvc, Mib
     - 1 by 0.13 um each
     - sink M7's and M6's leakage (20 nA and 0.1 uA at ff_hot_low) with
       under 1 mV left on vcasc and ib1
   * - Mn, Mp
     - 1 and 2 by 0.13 um
     - 0.39 um2 of gate, so EN's 26 um2 of Metal4 and its small pieces
       below keep the antenna ratio near 75, under the kit's 200 (Ant.b)

Msw needs a gate that is high while EN is low, so EN is inverted. A PMOS
switch driven by EN itself would stop near its threshold above VSS and leave
M3 and M1 biased. The inverter runs on vdd_chip, the supply of the PMOS
mirror beside it, so its edges stay off vdd_rf, which feeds Ld, R_L and the
cascode gate, and no vdd_rf line has to reach the mirror block.

No pull-up is added on the PMOS mirror's gate, because no node is left
without a DC path. The operating point at tt with EN low is listed below. It
was taken on the schematic at commit 0fd549c, with an ``op`` in the run
folder's copy of the wakeup deck, outside the project. Node c and node d are
held only by the off channels on either side of them, as they were before
the clamps.

.. list-table::
   :header-rows: 1

   * - node
     - off
     - held by
   * - pgate
     - 11 mV under vdd_chip
     - M5's diode, so M5, M6 and M7 carry leakage alone
   * - gate, IBIAS
     - 12.6 mV
     - Msw, and Rg to the gate
   * - vcasc, g2
     - VSS
     - Mvc, and Rb2 to g2
   * - ib1, node b
     - VSS
     - Mib, and Rb1 to node b
   * - node d, node c
     - 0 and 51 mV
     - the off channels of Mref2 and Mref1, and of Mbuf2 and Mbuf1
   * - cascode node
     - 1.02 V
     - M2a, whose gate stays on vdd_rf

Layout
------

Msw and the inverter's NMOS sit in the 7 um gap between M1's ring and the
follower's ring, above the mirror block, with their sources on the two
rings. The inverter's PMOS sits in a notch of the mirror's NWell, which
reaches up into the gap and shares the mirror's ntap ring and vdd_chip.
The switch's drain is its middle strip, which runs on Metal3 to the ibias
column, and its two sources are joined over the top on Metal2. en leaves
the core's south edge on Metal4 between ibias and vss. Mvc and Mib sit in
the south-east corner of the follower's ring, under Rb1, with their
sources on that ring and their drains on the vcasc and ib1 columns, which
pass beside them on Metal4 on their way down to the mirror block. en_n
reaches their gates on Metal3 from the inverter's Metal2 column, across the
follower ring's south part.

In the macro, EN leaves the west edge 3 um north of GAIN_HI and runs on
Metal3 down past gain_drv and along the channel. It meets the core's Metal4
stub only through Via3, so that run is not on the inverter's gates while
Metal3 and the layers below are etched. The core's box (8,482.2 um2) and the macro's (167,044 um2)
and its MIM (83,524 um2) are unchanged. The core and the macro pass DRC and
LVS (``signoff run signoff/beilna_core.toml --only drc,lvs`` and the same
for beilna_macro.toml), and the own rows kit_lvs, macro_kit_lvs, antenna,
macro_antenna, rules, macro_rules and macro_footprint are met, each with
``signoff sim signoff/beilna.toml BENCH --corner tt``, at commit 0fd549c.
LU.b still reads 12.0 um on the core and the macro. layout/cdl.py needed
no change, because the PMOS shares the mirror's NWell island and the clamps
sit in the one substrate island. The clamps changed the macro's obstructions,
so lef/beilna_macro.lef was rewritten with ``make lef``.

Off current and wake-up
-----------------------

benches/wakeup.spice starts from an operating point with EN low and IBIAS
driven, with no RF tone. EN rises at 10 ns with a 100 ps edge through its
100 ohm source and bond wire. The off current is the average of the VDD
pin's current from 2 to 9 ns. The wake-up runs from EN crossing half the
supply at beilna's pin to the later of two instants: the supply current
last within 2 percent of its mean over 1200 to 1300 ns, and node a (against
the die's VSS) last within 5 mV of its own mean there. The bench also prints
the current into IBIAS, V(IBIAS) against the die's VSS and their ratio, the
switch's on-resistance with the macro's wiring. A run takes 11 to 13 s of
CPU a corner, against the budget of 1 minute.

The figures below come from ``signoff sim signoff/beilna.toml wakeup --corner
CORNER`` at commit 0fd549c, on the extracted macro in its package. Two own
rows of signoff/beilna.toml hold the off current to 1 uA and the wake-up to
1000 ns at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - off current (uA)
     - IBIAS current (uA)
     - V(IBIAS) (mV)
     - switch (ohm)
     - on current (mA)
     - supply settled (ns)
     - node a settled (ns)
     - wake-up (ns)
   * - tt
     - 0.0112
     - 199.99
     - 12.5
     - 62.7
     - 5.856
     - 148.7
     - 128.9
     - 148.7
   * - ss_cold
     - 0.00022
     - 199.99
     - 13.3
     - 66.3
     - 5.379
     - 208.8
     - 176.5
     - 208.8
   * - ss_hot
     - 0.0219
     - 199.98
     - 15.9
     - 79.5
     - 5.545
     - 173.8
     - 151.9
     - 173.8
   * - ff_cold
     - 0.0098
     - 199.99
     - 10.9
     - 54.6
     - 6.198
     - 119.1
     - 102.7
     - 119.1

The wake-up is set by M1's gate feed, Rg with Cin, Cex and M1's Cgs
(doc/notes/28-slow-wake-up.rst).

Rg was later drawn 1.5 um wide for the tran bench's time (note 36). In the
clean-clone CI run of commit ff18e02 the wakeup bench on the extracted macro
gives 117.1 ns at tt, 158.4 ns at ss_cold, 136.9 ns at ss_hot and 94.8 ns at
ff_cold, with the off currents above unchanged.

The crossings of design/beilna_design.toml lie outside the sign-off
corners, and the hot ones set the off current, because every path left is
subthreshold leakage. The figures at the crossings are listed below. They
come from ``signoff sim design/beilna_design.toml wakeup --corner CROSSING
--schematic`` at commit 0fd549c, on the schematic macro in its package.

.. list-table::
   :header-rows: 1

   * - crossing
     - off current (uA)
     - V(IBIAS) (mV)
     - switch (ohm)
     - on current (mA)
     - wake-up (ns)
   * - ff_hot_low
     - 0.606
     - 14.9
     - 74.4
     - 6.116
     - 164.4
   * - ss_cold_bcs
     - 0.00028
     - 13.3
     - 66.3
     - 5.389
     - 124.3
   * - ff_cold_wcs
     - 0.0110
     - 10.9
     - 54.6
     - 6.188
     - 199.3
   * - sf_hot
     - 0.101
     - 15.5
     - 77.3
     - 5.718
     - 136.0
   * - fs_cold
     - 0.0038
     - 10.9
     - 54.3
     - 6.013
     - 158.0

At ff_hot_low, M1 and M2a leak 0.38 uA in series, M6 0.10 uA into Mib,
Mbuf2 and Mbuf1 0.06 uA and M7 0.02 uA into Mvc. M1's part is set by its
drain at the cascode node, near 0.95 V, which no power-down device
touches. Before the clamps and the second finger of Msw the same run gave
1.90 uA (doc/notes/35-off-leakage-hot-crossing.rst).

With EN high
------------

EN high leaves every existing row where it was. The table compares the rows
of the sparam, step, noise, supply and startup benches at tt and ss_hot,
each run with ``signoff sim signoff/beilna.toml BENCH --corner CORNER
--samples 0`` on the extracted macro, at commit cb24199 (the first cut's
netlists and layout) and at commit f0af91a, before the power-down mode. The
startup bench was not rerun at tt on f0af91a, and README section 1 gives
175 ns, 7.03 mW and 25.8 percent there.

.. list-table::
   :header-rows: 1

   * - row
     - tt, before
     - tt, with EN
     - ss_hot, before
     - ss_hot, with EN
   * - S21, high gain (dB)
     - 14.508
     - 14.508
     - 12.918
     - 12.917
   * - gain step (dB)
     - 12.100
     - 12.100
     - 11.785
     - 11.785
   * - NF, high gain (dB)
     - 2.4421
     - 2.4423
     - 3.3517
     - 3.3519
   * - S11, high and low gain (dB)
     - -18.743, -18.450
     - -18.743, -18.452
     - -16.291, -19.070
     - -16.291, -19.070
   * - S22, high and low gain (dB)
     - -16.216, -16.407
     - -16.216, -16.407
     - -22.802, -22.518
     - -22.802, -22.518
   * - least K, high and low gain
     - 304.2, 2386
     - 304.1, 2390
     - 314.8, 2625
     - 314.8, 2629
   * - supply rejection (dB)
     - 19.391
     - 19.397
     - 20.171
     - 20.177
   * - decap peaking (dB)
     - 0
     - 0
     - 0
     - 0
   * - start-up settling (ns)
     -
     - 175.4
     - 221.6
     - 221.6
   * - power (mW)
     -
     - 7.028
     - 6.321
     - 6.321

The tran bench on beilna_top, with beilna's EN tied to VDDD, gives 14.487 dB
of high gain and a step of 12.083 dB at tt, against 14.487 and 12.086 dB at
commit f0af91a. The model bench at tt gives 14.108 dB, a step of 12.197 dB
and band errors of 0.069 and 0.051 dB, as README section 1 gives (14.11,
12.20 and 0.07 dB). Both ran with ``signoff sim signoff/beilna.toml BENCH
--corner tt`` on the netlists, benches and layout of commit f67d042.

The clamps and the wider switch were checked the same way at tt, on the
extracted macro, with ``signoff sim signoff/beilna.toml BENCH --corner tt``
at commit 46a10d1 (before them) and at commit 0fd549c. The rows are listed
below. The on current of the wakeup bench is unchanged to four significant
digits at every corner and crossing.

.. list-table::
   :header-rows: 1

   * - row
     - tt, 46a10d1
     - tt, 0fd549c
   * - S21, high and low gain (dB)
     - 14.419, 2.315
     - 14.418, 2.314
   * - S11, high and low gain (dB)
     - -19.281, -19.215
     - -19.280, -19.220
   * - S22, high and low gain (dB)
     - -16.213, -16.407
     - -16.215, -16.408
   * - least K, high and low gain
     - 308.2, 2534
     - 307.9, 2525
   * - NF, high and low gain (dB)
     - 2.5194, 9.8235
     - 2.5203, 9.8243

Planted fault
-------------

tests/faults/ibias_switch_left_out.patch leaves Msw out of the drawn core.
On a patched copy of commit 0fd549c, ``signoff sim signoff/beilna.toml
wakeup --corner tt`` gave an off current of 4539 uA with IBIAS at 647 mV, so
the off_current row fails. The clamps still hold the follower off, so the
figure is M1's 4.12 mA and the PMOS mirror's 0.42 mA (an ``op`` of the
schematic without Msw), less than the 5856 uA of the whole macro, and the
wake-up (54.7 ns) is now printed. The other four patches still apply, and
the ring fault still reads 27.1 um for LU.b on a patched copy of the same
commit.

Not run
-------

The whole sign-off was not run for the power-down mode. For its first cut,
the mismatch samples, the tran and model benches at corners other than tt,
the iip3 benches, the crossings and ``make sensitivity`` were not run.
``signoff run signoff/beilna_core.toml`` and ``signoff run
signoff/beilna_macro.toml`` then ended in SIGNOFF PASS (core_step 11.749 dB
and macro_supply_rejection 19.311 dB, both worst at ss_cold). Of the package
variants, the supply bench at tt ran in the coupled_pad_order variant
(26.94 dB, as in doc/notes/15-package-ground.rst) and in common_ground
(6.76 dB, the missed row that variant is for).

For the clamps and the wider switch (commit 0fd549c), only the runs named
above were made. The supply, step, startup, tran, model and iip3 benches,
sparam and noise at corners other than tt, the mismatch samples, and the
core_step and macro_supply_rejection rows of the two drawn-cell
configurations were not rerun.
