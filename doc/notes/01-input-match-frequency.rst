Input match tuned high
======================

Seen
  The first cut (Lg = 2.9 nH, Cin = 5 pF, Cex = 1 pF) matched at 2.66 GHz.
  At 2.14 GHz Z_in was 42 - j27 ohm and the worst in-band S11 was -10.2 dB
  (schematic, tt, sparam deck run directly in ngspice).

Cause
  C_T = Cgs + Cex came out near 1.05 pF, not the 1.2 pF assumed, and the 5 pF
  DC block added -15 ohm of reactance that the first Lg did not absorb.

Fix
  Cin was raised to 10 pF (-7 ohm) and Lg to 3.9 nH. Z_in became 44 - j4.5 ohm
  and S11 -20 dB at tt (same run).
