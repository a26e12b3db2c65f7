Drain tank detuned by the MIM corner
====================================

S21 fell under the specification's 11 dB at ss_hot. Each attempt is listed
below with the run that measured it (schematic, sparam deck run directly in ngspice).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - S21 at 2.14 GHz, high gain
   * - 1
     - Ld = 3 nH (Q = 10) with Cd = 1.7 pF of MIM
     - 15.0 dB at tt, 10.1 dB at ss_hot (miss), 14.6 dB at ff_cold
   * - 2
     - Ld = 5 nH, Cd = 0.98 pF, a 1.3 kohm rppd across the tank
     - 15.8 dB at tt, 12.9 dB at ss_hot, 16.0 dB at ff_cold

Cause
  The cap corner moves cap_cmim by 10 percent. With 90 percent of the tank's
  capacitance in MIM and a loaded Q near 10, the tank moved to 2.04 GHz at ss
  and 2.24 GHz at ff, and the detuning took 2.7 dB at ss_hot, where gm is also
  lowest.

Fix
  A larger Ld leaves a smaller share of the tank in MIM, and the damping
  resistor holds the loaded Q near 6, so the same shift costs about 1 dB. The
  tank's noise stays that of the same parallel resistance.
