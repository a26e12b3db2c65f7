beilna_ctrl in the transient bench
==================================

Seen
  The transient bench of the analog macro changed GAIN_HI at 30 ns and read
  the low gain from 90 to 100 ns. With beilna_ctrl ahead of gain_drv, a
  change reaches GAIN_Q two to three clock periods after it happens, and
  after a reset the synchroniser holds low gain for two more edges. In a
  deck of the routed netlist alone, run once in ngspice at tt and not kept,
  GAIN_Q followed GAIN_HI 48.3 ns later, and after the release of RST_N it
  rose on the fifth edge.

Cause
  A gain change now waits for up to 3 T (49 ns at 61.44 MHz) in the logic
  and for about 25 ns in the M2b gate filter. Starting in high gain would
  also have waited for the two-edge reset release.

Fix
  The bench starts in low gain, which the reset forces anyway, releases
  RST_N at 5 ns, reads the low gain from 84 to 94 ns, raises GAIN_HI at
  95 ns (4.7 ns before a clock edge) and reads the high gain from 175 to
  185 ns. Each window opens at least 3 T + 30 ns after its event. The
  run is 185 ns and takes about 3 minutes at each corner, against about 1
  minute before.

Flow
  OpenSTA takes ``set_timing_derate -early`` and ``-late`` as two commands,
  not one. GAIN_HI and RST_N are asynchronous, so they get a 2 ns bound
  with no hold check, and GAIN_Q, which feeds gain_drv with no clock, gets
  the same. The hold repair adds three delay cells. The slack of 1.56 ns
  (slow corner) is that 2 ns bound; the paths between flops have about
  15 ns.
