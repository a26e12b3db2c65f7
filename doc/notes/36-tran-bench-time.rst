Tran bench over its time budget
===============================

Seen
  With the macro off through reset, the tran bench on beilna_top must wait
  for the synchronised EN and the wake-up before its first window. With Rg
  near 2 kohm (note 28) and the windows at 340 and 420 ns, the bench ran
  430 ns and took 10 min 38 s of CPU at ss_cold on the extracted macro,
  against a budget of 8 minutes a corner. The attempts are listed below,
  each ``signoff sim signoff/beilna.toml tran --corner ss_cold`` on the
  extracted macro, with other runs sharing the machine.

  .. list-table::
     :header-rows: 1

     * - change
       - stop (ns)
       - CPU
       - gain, high (dB)
       - step (dB)
     * - 5 ps step, windows at 340 and 420 ns
       - 430
       - 10 min 38 s
       - 14.157
       - 11.724
     * - 10 ps step
       - 430
       - 10 min 10 s
       - 14.028
       - 11.706
     * - 20 ps step
       - 430
       - 8 min 36 s
       - 13.791
       - 11.622
     * - 10 ps step, tone from 250 ns
       - 430
       - 8 min 36 s
       - 14.029
       - 11.702
     * - 7 ps step, windows at 320 and 400 ns
       - 410
       - 8 min 39 s
       - 14.114
       - 11.722
     * - 7 ps step, Rg near 1.3 kohm, RST_N released at 1 ns, windows at 250 and 300 ns
       - 310
       - 7 min 13 s
       - 14.050
       - 11.694

Cause
  The run took about 1.4 s of CPU for each simulated nanosecond at every
  step size tried, because the local truncation error, not the step limit,
  sets most steps, and the clock and the tone keep it small. A longer step
  limit saved little and lost gain to Gear's damping (0.37 dB at 20 ps), and
  a tone held back until 250 ns saved only the cost of the quiet part.

Fix
  The simulated time was cut. Rg was drawn 1.5 um wide (near 1.3 kohm at
  tt), so the slowest corner wakes in 158 ns instead of 209 ns, at a cost of
  about 0.13 dB of NF and S21 at ss_hot on the schematic. RST_N is released
  at 1 ns, before the first clock edge, so EN reaches beilna on the fifth
  edge at 67 ns. GAIN_HI rises at 220 ns, during the wake-up, timed so that
  the logic passes it at 262.4 ns, just after the low-gain window (250 to
  260 ns) closes. The high-gain window opens at 300 ns, 80 ns after GAIN_HI
  rose. The step limit is 7 ps, which takes 0.04 dB off the gain against
  5 ps. The bench now stops at 310 ns.
