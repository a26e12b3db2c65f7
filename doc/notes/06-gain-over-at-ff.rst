High-gain S21 over the limit at ff_cold
=======================================

Seen
  After the follower devices were doubled for headroom (note 05), S21 rose by
  about 1.3 dB and reached 18.19 dB at ff_cold, over the specification's
  18 dB (schematic, ``signoff sim signoff/beilna.toml sparam --corner
  ff_cold``). The tank had also moved to 2.09 GHz at tt.

Cause
  Wider Mbuf2 and Mbuf1 raised the follower's gain and added gate capacitance
  on the drain node.

Fix
  Cd was cut to 0.93 pF to centre the tank again, and the damping resistor
  lowered to about 0.7 kohm. S21 is now 15.5 dB at tt, 13.6 dB at ss_hot and
  15.7 dB at ff_cold (sparam deck run directly in ngspice, schematic).
