Headroom at ss_cold
===================

Seen
  The first operating point at ss_cold (1.14 V, -20 C) left three stacks
  short of the 0.1 V margin over V_dsat: M1 had 0.067 V, Mbuf1 0.061 V, and
  M7, the PMOS source of the cascode-reference bias, was in triode
  (-0.019 V). Run: ``signoff sim signoff/beilna.toml margins --corner ss_cold
  --schematic``.

Cause
  M2a (48 um) needed a large Vgs at 4 mA, which pulled the cascode node down
  to 0.38 V. V_d (0.22 V at ss_cold) was under Mbuf1's V_dsat plus 0.1 V.
  Mref2's Vgs with body effect plus V_d left M7 only its own V_dsat.

Fix
  M2a and M2b were widened to 72 and 216 um. The PMOS mirror was widened
  ten times at L = 0.5 um, Mbuf2, Mref2 and Mcb were doubled to lower
  Mref2's Vgs, and Mbuf1 with Mref1 were doubled to lower their V_dsat. Rcb
  sets V_d near 0.26 V. That left M1 at 0.119 V, Mbuf1 at 0.115 V, Mref1
  at 0.0998 V and M7 at 0.102 V, with 11.4 mV dropped in Rs and 25.7 mV in
  Rf.

Larger feed drop
  The supply feed is resized with Rs near 2.9 ohm and for up to 7.5 mA,
  which drops VDD_chip by up to 22 mV more at ss_cold. M7's source is on
  VDD_chip and its drain on vcasc, which is referred to ground, so M7
  needed 20 mV more margin. M1's source is referred to VDD_rf, behind Rs
  and Rf, and needs 0.1 V with 50 mV dropped in both (13 mV more than
  today). The other stacks are referred to ground.

Cause of the tight split
  Node c sits at vcasc less Mbuf2's Vgs, and M7 spans VDD_chip less vcasc,
  so M7's and Mbuf1's margins add up to VDD_chip less Mbuf2's Vgs and both
  V_dsat, which was 0.217 V. Moving V_d only shifts margin from one to the
  other. M5, M6 and M7 share one gate and so one current density, which
  sets M7's V_dsat. Lowering Mbuf2's Vgs by widening it lowers the
  follower's output impedance and took S22 at ff_cold from -11.6 to
  -10.3 dB on the schematic, so the follower was left alone.

Fix for the larger drop
  M4 was cut to one finger, which halves the current into M5 (195 uA),
  and M6 and M7 were doubled to 56 and 14 fingers to keep I_b1 and M7's
  current. The PMOS density falls to 0.43 uA/um and M7's V_dsat by 15 mV,
  and the mirror draws 0.19 mA less. Rcb was shortened from 16.4 to
  15.4 um, which lowers V_d by 15 mV and gives that to M7. Mref2 was
  widened from 10 to 15 um, because its V_ds is 0.34 V under Mbuf2's and
  DIBL held node d 16 mV under node c, which left Mref1 short. The PMOS
  rows were lengthened to the west under the input ring, so the core's
  outline (8,482 um2) did not change. The S21, S22, NF and gain-step
  figures on the extracted macro at ss_hot and ff_cold are in the second
  table.

The margins below come from ``make margins`` on the schematic at ss_cold
(``signoff sim design/beilna_design.toml margins --corner ss_cold
--schematic``), on commit dca00c7. The column after it comes from the same
deck with VDD lowered by 22 mV (1.118 V), run outside the project, which
lowers VDD_rf by 22 mV too, so it overstates the drop that M1 sees. The
last column is the same ``make margins`` run (build/margins) on commit
ac29425, which restores the follower's mirror ratio of 8 (see below).

.. list-table::
   :header-rows: 1

   * - stack
     - device
     - before
     - commit dca00c7
     - VDD 22 mV lower
     - commit ac29425
   * - cascode
     - M1
     - 0.119 V
     - 0.119 V
     - 0.101 V
     - 0.118 V
   * - cascode
     - M2a
     - 0.530 V
     - 0.530 V
     - 0.528 V
     - 0.529 V
   * - follower output
     - Mbuf2
     - 0.576 V
     - 0.583 V
     - 0.568 V
     - 0.550 V
   * - follower output
     - Mbuf1
     - 0.115 V
     - 0.109 V
     - 0.105 V
     - 0.112 V
   * - follower reference
     - M6 (I_b1 source)
     - 0.373 V
     - 0.388 V
     - 0.367 V
     - 0.388 V
   * - follower reference
     - Mref1, Mref2
     - 0.100 V, 0.227 V
     - 0.116 V, 0.223 V
     - 0.113 V, 0.227 V
     - 0.120 V, 0.214 V
   * - cascode-reference bias
     - M7
     - 0.102 V
     - 0.125 V
     - 0.108 V
     - 0.121 V

At commit dca00c7 the series drops at ss_cold are 11.0 mV in Rs and
25.6 mV in Rf, 37 mV ahead of the cascode gate against a budget of 50 mV.
With VDD 13 mV lower, the rest of that budget, the same deck gives M1
0.108 V. Ld drops 25 mV, which only lowers M2a's drain. Node c sits at
0.262 V and node d at 0.270 V.

The RF figures after the change were taken on the extracted macro in its
package with ``signoff sim signoff/beilna.toml BENCH --corner CORNER`` on
commit dca00c7. The step bench also runs the 30 fixed-seed mismatch
samples of the s21_mismatch row. The before column is the clean-clone run
of commit bbe518b in the README.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - before
     - commit dca00c7
   * - S21, high gain
     - ss_hot
     - 13.08 dB
     - 13.07 dB
   * - S21, least of 30 mismatch samples
     - ss_hot
     - 12.54 dB
     - 12.77 dB
   * - gain step
     - ss_hot, ff_cold
     -
     - 11.87 dB, 12.03 dB
   * - NF, high gain
     - ss_hot
     - 3.38 dB
     - 3.38 dB
   * - worst S22 in band, high gain
     - ff_cold
     - -12.4 dB
     - -12.48 dB
   * - S21, high gain
     - ff_cold
     -
     - 14.72 dB
   * - NF, high gain
     - ff_cold
     -
     - 1.91 dB

The IIP3 change of note 07 (commit 29a8a1c) raised the follower current
by 25 percent at the same current density. The same ``make margins`` run
on that commit gives M1 0.117 V, Mbuf1 0.107 V, Mref1 0.116 V and M7
0.125 V, with 11.5 mV dropped in Rs and 26.9 mV in Rf (38.4 mV). With VDD
22 mV lower in the same deck, run outside the project, M7 keeps 0.108 V
and Mbuf1 0.103 V, and with VDD 13 mV lower M1 keeps 0.107 V.

Commit ac29425 restores I_b2/I_b1 = 8, which the IIP3 change had set to
10, at the same current densities. Mbuf1 and Mbuf2 stay at 100 um as 16
fingers of 6.25 um, Mref1 is one unit of two such fingers (12.5 um),
Mref2 is 18.75 um in three fingers, and M6 has 70 fingers, so I_b1 rises
to about 150 uA and I_b2 stays near 1.2 mA. The ``make margins`` run on
that commit gives the last column of the first table, with 16.8 mV
dropped in Rs and 21.5 mV in Rf (38.3 mV), node c at 0.264 V and node d
at 0.273 V. The same deck with the sizing of commit 3b02cb3 put back
(ratio 10, run outside the project) gives Mbuf1 0.107 V and Mref1
0.116 V with the other stacks within 1 mV, so the correction gains 5 and
4 mV there and every stack keeps at least 0.1 V.
