Off current over 1 uA at the hot crossing
=========================================

Seen
  At the ff_hot_low crossing of design/beilna_design.toml (ff, 85 C,
  1.14 V, wcs passives), outside the sign-off corners, ``signoff sim
  design/beilna_design.toml wakeup --corner ff_hot_low --schematic`` at
  commit 46a10d1 gave an off current of 1.90 uA against the 1 uA of the
  off_current row. sf_hot gave 0.62 uA. The four sign-off corners gave at
  most 0.117 uA (ss_hot, extracted macro).

Cause
  An ``op`` of the same deck in its run folder split the current. Mbuf2 and
  Mbuf1 leaked 1.19 uA in series, M1 and M2a 0.54 uA, and the PMOS mirror
  most of the rest. With EN low, vcasc and ib1 lose their bias currents and
  are held by leakage alone. M7 leaks into the Mcb diode, which is about 40
  times narrower than Mbuf2, and M6 leaks into Mref2 and Mref1, so both
  nodes sat near 0.12 V, and the follower's gates with them (g2 through Rb2,
  node b through Rb1). M1's gate sat at V(IBIAS), 30 mV, where M1 still
  leaks 0.54 uA with its drain near 0.94 V.

Fix
  Two 1 um NMOS clamps, Mvc and Mib, pull vcasc and ib1 to VSS from the EN
  inverter's output, and Msw takes a second 5 um finger, which halves
  V(IBIAS). The attempts are listed below. Each is an ``op`` of the wakeup
  deck at ff_hot_low with the schematic cells edited in the run folder,
  outside the project.

  .. list-table::
     :header-rows: 1

     * - change
       - off current (uA)
       - note
     * - none (commit 46a10d1)
       - 1.904
       - Mbuf2 1.19 uA, M1 0.54 uA
     * - clamp on vcasc alone
       - 0.946
       - Mref2 turns off, M6's leakage lifts ib1 to 1.11 V, Mbuf1 turns
         on and Mbuf2 leaks 0.28 uA with its source at VSS
     * - clamps on vcasc and ib1
       - 0.775
       - Mbuf2 and Mbuf1 0.06 uA, M1 0.54 uA
     * - clamps, Msw with two fingers
       - 0.606
       - V(IBIAS) 14.9 mV, M1 0.38 uA (kept)
     * - clamps, Msw with three fingers
       - 0.562
       - V(IBIAS) 9.9 mV, M1 0.34 uA

  The third finger was not kept, because it gains only 0.04 uA more.
  At sf_hot the clamp on vcasc alone gave 0.087 uA and both clamps 0.115
  uA, because Mib then sinks M6's leakage, and the kept change gives 0.101
  uA. In the full deck at ff_hot_low the clamps alone lengthened the
  wake-up by 0.1 ns and the second finger by another 1.1 ns, with IBIAS and
  M1's gate starting 15 mV lower.

  The figures before (commit 46a10d1) and after (commit 0fd549c) are listed
  below. The corners ran with ``signoff sim signoff/beilna.toml wakeup
  --corner CORNER`` on the extracted macro, and the crossings with
  ``signoff sim design/beilna_design.toml wakeup --corner CROSSING
  --schematic`` on the schematic.

  .. list-table::
     :header-rows: 1

     * - corner or crossing
       - view
       - off current before (uA)
       - off current after (uA)
       - wake-up before (ns)
       - wake-up after (ns)
     * - tt
       - extracted
       - 0.0327
       - 0.0112
       - 147.8
       - 148.7
     * - ss_cold
       - extracted
       - 0.00068
       - 0.00022
       - 207.8
       - 208.8
     * - ss_hot
       - extracted
       - 0.117
       - 0.0219
       - 172.6
       - 173.8
     * - ff_cold
       - extracted
       - 0.0237
       - 0.0098
       - 118.5
       - 119.1
     * - ff_hot_low
       - schematic
       - 1.904
       - 0.606
       - 163.2
       - 164.4
     * - ss_cold_bcs
       - schematic
       - 0.00091
       - 0.00028
       - 123.5
       - 124.3
     * - ff_cold_wcs
       - schematic
       - 0.0286
       - 0.0110
       - 198.4
       - 199.3
     * - sf_hot
       - schematic
       - 0.623
       - 0.101
       - 135.0
       - 136.0
     * - fs_cold
       - schematic
       - 0.0065
       - 0.0038
       - 157.3
       - 158.0

  The extracted macro was not run at the crossings. The sizes, the
  operating point with EN low and the on-state comparison are in
  doc/notes/27-power-down.rst.
