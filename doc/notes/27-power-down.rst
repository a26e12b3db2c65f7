Power-down mode
===============

EN (1 on) turns the whole analog macro off. With EN low, an inverter on
vdd_chip drives the gate of an NMOS switch, Msw, from IBIAS to VSS. The
board's 200 uA reference keeps running and returns to VSS through Msw, which
holds IBIAS, the gate of the M3 diode, near 25 mV. M1 then loses its gate
bias through Rg, M4 stops feeding the PMOS mirror, and the follower and the
cascode reference lose I_b1 and Mcb's current with it. Neither device sits in
a stack or on an RF node. The block is netlists/power_down.spice, instanced
in beilna_core, and EN is the eighth port of beilna, after GAIN_HI.

Sizes
-----

The devices and the reason for each size are listed below.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - Msw
     - 5 by 0.13 um, one finger
     - 110 to 162 ohm over the corners, so IBIAS stays near 22 to 32 mV,
       against the 500 ohm and 0.1 V of the plan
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
without a DC path. The operating point at tt with EN low (schematic, the
wakeup bench's deck with an ``op``) is listed below.

.. list-table::
   :header-rows: 1

   * - node
     - off
     - held by
   * - pgate
     - 12 mV under vdd_chip
     - M5's diode, so M5, M6 and M7 carry leakage alone
   * - gate, IBIAS
     - 25 mV
     - Msw, and Rg to the gate
   * - ib1, vcasc, g2
     - 114 mV
     - the off channels of M6, Mref2 and Mcb, Rb2 to g2
   * - node d, node c
     - 29 and 53 mV
     - the off channels of Mref1, Mbuf1 and Mbuf2
   * - cascode node
     - 1.01 V
     - M2a, whose gate stays on vdd_rf

Layout
------

Msw and the inverter's NMOS sit in the 7 um gap between M1's ring and the
follower's ring, above the mirror block, with their sources on the two
rings. The inverter's PMOS sits in a notch of the mirror's NWell, which
reaches up into the gap and shares the mirror's ntap ring and vdd_chip.
The switch's drain runs on Metal3 to the ibias column, and en leaves the
core's south edge on Metal4 between ibias and vss. In the macro, EN leaves
the west edge 3 um north of GAIN_HI and runs on Metal3 down past gain_drv
and along the channel. It meets the core's Metal4 stub only through Via3,
so that run is not on the inverter's gates while Metal3 and the layers
below are etched. The core's box (8,482.2 um2) and the macro's (167,044 um2)
and its MIM (83,524 um2) are unchanged. The core and the macro pass DRC and
LVS (``signoff run signoff/beilna_core.toml --only drc,lvs`` and the same
for beilna_macro.toml), and the own rows kit_lvs, macro_kit_lvs, antenna,
macro_antenna, rules, macro_rules and macro_footprint are met, each with
``signoff sim signoff/beilna.toml BENCH --corner tt``. layout/cdl.py needed
no change, because the PMOS shares the mirror's NWell island.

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
CORNER`` at commit ef2d916, on the extracted macro in its package. Two own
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
     - 0.0327
     - 199.97
     - 25.3
     - 126.7
     - 5.856
     - 264.8
     - 204.1
     - 264.8
   * - ss_cold
     - 0.00068
     - 199.97
     - 26.9
     - 134.7
     - 5.379
     - 392.0
     - 294.7
     - 392.0
   * - ss_hot
     - 0.117
     - 199.97
     - 32.4
     - 161.9
     - 5.545
     - 309.7
     - 239.3
     - 309.7
   * - ff_cold
     - 0.0237
     - 199.98
     - 22.0
     - 109.8
     - 6.198
     - 208.4
     - 161.5
     - 208.4

The wake-up is set by M1's gate feed, Rg with Cin, Cex and M1's Cgs, and is
slower than the tran bench's budget wants (doc/notes/28-slow-wake-up.rst).

At the ff_hot_low crossing of design/beilna_design.toml (ff, 85 C, 1.14 V),
outside the sign-off corners, the off current is 1.90 uA on the schematic
(``signoff sim design/beilna_design.toml wakeup --corner ff_hot_low
--schematic``). Mbuf2 leaks 1.19 uA, with its gate held near vcasc by M7's
leakage into Mcb, and M1 0.54 uA.

With EN high
------------

EN high leaves every existing row where it was. The table compares the rows
of the sparam, step, noise, supply and startup benches at tt and ss_hot,
each run with ``signoff sim signoff/beilna.toml BENCH --corner CORNER
--samples 0`` on the extracted macro, at commit cb24199 (the netlists and
layout as now) and at commit f0af91a, before the power-down mode. The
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

Planted fault
-------------

tests/faults/ibias_switch_left_out.patch leaves Msw out of the drawn core.
On a patched copy, ``signoff sim signoff/beilna.toml wakeup --corner tt``
gave an off current of 5856 uA, the whole on current, with IBIAS at 647 mV,
so the off_current row fails, and the wake-up was not printed. The other
four patches still apply, and the ring fault still reads 27.1 um for LU.b.

Not run
-------

The whole sign-off, the mismatch samples, the tran and model benches at
corners other than tt, the iip3 benches, the crossings and ``make
sensitivity`` were not run for this change. ``signoff run
signoff/beilna_core.toml`` and ``signoff run signoff/beilna_macro.toml``
ended in SIGNOFF PASS (core_step 11.749 dB and macro_supply_rejection
19.311 dB, both worst at ss_cold). Of the package variants, the supply bench at tt ran in the
coupled_pad_order variant (26.94 dB, as in doc/notes/15-package-ground.rst)
and in common_ground (6.76 dB, the missed row that variant is for).
