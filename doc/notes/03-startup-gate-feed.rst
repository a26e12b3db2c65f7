Slow start-up through the gate feed
===================================

Seen
  The startup bench gave settle_ns = 779 ns at tt (schematic,
  ``signoff sim signoff/beilna.toml startup --corner tt``), close to the
  specification's 1000 ns.

Cause
  M1's gate reaches its bias through Rg (10 kohm), which charges Cin and Cex
  (about 11 pF), a time constant near 110 ns.

Fix
  Rg was lowered to 3 kohm, still 60 times the source resistance. settle_ns
  fell to 319 ns and the noise figure rose from 2.37 to 2.41 dB at tt (same
  benches, schematic).
