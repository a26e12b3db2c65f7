Wake-up slower than the tran bench wants
========================================

Seen
  The wakeup bench on the extracted macro gives 264.8 ns at tt, 392.0 ns at
  ss_cold, 309.7 ns at ss_hot and 208.4 ns at ff_cold (doc/notes/27-power-down.rst).
  The own row of 1000 ns is met at every corner. The tran bench on beilna_top
  must open its windows after the synchronised EN, which rises about 83 ns
  after the reset release, plus the wake-up and a margin, and end by 500 ns,
  so a wake-up near 200 ns was wanted. At ss_cold, 83 + 392 ns leaves 25 ns
  for the margin and both windows.

Cause
  M1's gate reaches its bias through Rg, which charges Cin, Cex and M1's Cgs
  (about 11 pF) from IBIAS. IBIAS itself sags while Rg draws part of the
  200 uA, which adds M3's 1/gm to Rg. The gate settles with a time constant
  near 50 ns at tt, and the supply current is within 2 percent only once the
  gate is within about 3 mV, some 5.3 time constants. Rg is rhigh, which
  reads 3.88 kohm at tt and 5.31 kohm at ss_cold (an operating point of the
  resistor alone at each corner's model and temperature), so ss_cold is the
  slowest corner. The PMOS mirror's gate is not the cause: it comes within
  0.1 V of its level about 10 ns after EN rises and then follows IBIAS.

  The schematic deck of the wakeup bench at ss_cold was rerun in its run
  folder with an ideal resistor in place of Rg, outside the project, to see
  what is left without it. The wake-up there is listed below.

  .. list-table::
     :header-rows: 1

     * - Rg
       - wake-up at ss_cold, schematic (ns)
     * - rhigh as drawn (5.31 kohm)
       - 389.5
     * - 4 kohm
       - 305.1
     * - 3 kohm
       - 241.4
     * - 1.5 kohm
       - 151.0
     * - 1 ohm
       - 117.1, set by node a

Fix
  Rg, which belongs to the input match and the noise figure, was first left
  alone, and the tran bench could not fit. Rg was then drawn twice as wide
  (rhigh 1 by 1.1 um, near 2 kohm at tt), still 40 times the source, in
  commit 46a10d1. On the schematic at ss_hot that cost 0.07 dB of NF (3.16
  to 3.24 dB) and 0.07 dB of S21 (13.98 to 13.91 dB). The wakeup bench on
  the extracted macro then gives the figures below (``signoff sim
  signoff/beilna.toml wakeup --corner CORNER``). With the clamps of note 35
  added later, each grew by about 1 ns.

  .. list-table::
     :header-rows: 1

     * - corner
       - wake-up, Rg 0.5 um wide (ns)
       - wake-up, Rg 1 um wide (ns)
     * - tt
       - 264.8
       - 147.8
     * - ss_cold
       - 392.0
       - 207.8
     * - ss_hot
       - 309.7
       - 172.6
     * - ff_cold
       - 208.4
       - 118.5

  The synchronised EN reaches beilna about 84 ns after the reset release,
  so the tran bench opens its low-gain window at 340 ns, about 50 ns after
  the slowest corner has woken.
