Gain driver too slow, and its polarity
======================================

Seen
  The tran bench read a gain step of 11.7 dB against 12.4 dB from the step
  bench at tt (schematic). The M2b gate was still at 0.87 V 15 ns after
  GAIN_HI fell.

Cause
  The output inverter (1 um PMOS) drove the 4 pF gate filter through about
  10 kohm, a time constant near 40 ns.

Fix
  The driver was widened (2 um NMOS, 4 um PMOS), the filter capacitor lowered
  to 2 pF behind 1 kohm, and the tran bench changes GAIN_HI at 30 ns and
  measures low gain from 90 to 100 ns. The two benches now agree within
  0.2 dB (12.30 against 12.44 dB at tt, schematic).

Polarity
  Two inverters in series leave the M2b gate in phase with GAIN_HI, which
  would steer current away in high gain. gain_drv therefore uses three
  inverters (input, restoring and driver), all on VDD_rf.
