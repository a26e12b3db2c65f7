The supply network resized for the package
==========================================

Seen
  The macro held 172,330 um2 of MIM (28 decap plates of 8.3 pF, Cin, Cout,
  Cd and the core's MIMs), 98.6 percent of the kit's recommended total for a
  whole chip (MIM.gR). Its decap had been sized to hold vdd_chip 25 dB below
  the supply source at 2.14 GHz, yet dropping plates did not move the supply
  rejection.

Cause
  In the package the decap's return current flows through the die's VSS
  wires, and the die's VSS moves about 16.3 dB below the source at 2.14 GHz
  whatever the decap. That bounce, not vdd_chip, sets the rejection at the
  output. The supply bench now prints it as bounce_db (the die's VSS against
  the source) beside rf_supply_db (vdd_rf against the die's VSS).

Fix
  The decap is sized for damping alone. Twelve plates hold the whole
  supply: C_hf of 2 plates (16.6 pF) on vdd_chip, C_bulk of 4 behind
  R_d = 8 ohm (near sqrt(L/C_hf) = 7.8 ohm), C_f of 5 behind Rf = 4 ohm, and
  C_dump of 1. The bond wire's resonance with the whole decap lies near
  0.53 GHz, below the band, and Rs = 2.9 ohm damps it. Rs and Rf drop 37 mV
  together at ss_cold at today's 5.7 mA, and 21.8 + 27.6 = 49.4 mV at 7.5 mA,
  the 9 mW that the linearity work may draw.

Sweep
  ``make supply-sweep`` (design/supply/sweep.py) runs the supply bench at the
  four corners and the margins bench at ss_cold for each network, on the
  schematic supply around the extracted core of commit ac0fc24, each in its
  own copy of the project. The drawn macro reads about 2.2 dB under these
  figures (section 8.7 of the plan), so a network was kept only if it left
  at least 20.2 dB here. The figures below come from that run at commit
  796eaad, with the core of commit ac0fc24, before its own repair for the
  larger drop (doc/notes/05-headroom-ss-cold.rst).

.. list-table::
   :header-rows: 1

   * - plates (C_hf, C_bulk, C_f, C_dump)
     - Rs, R_d, Rf (ohm)
     - rejection at tt, ss_cold, ss_hot, ff_cold (dB)
     - worst peaking (dB)
     - drop in Rs and Rf at ss_cold (mV)
   * - 13, 8, 6, 1 (as drawn before)
     - 2, 4, 5
     - 21.09, 20.42, 21.27, 22.10
     - 0.08
     - 37.1
   * - 2, 4, 5, 1 (kept)
     - 2.9, 8, 4
     - 21.78, 21.24, 22.06, 22.42
     - 0.00
     - 37.0
   * - 2, 4, 5, 1
     - 2, 8, 4
     - 21.63, 21.07, 21.90, 22.27
     - 0.87
     - 32.0
   * - 2, 4, 5, 1
     - 1.5, 8, 4
     - 21.55, 21.00, 21.83, 22.21
     - 1.67
     - 29.2
   * - 2, 4, 5, 1
     - 2.9, 4, 4
     - 21.66, 21.11, 21.93, 22.39
     - 0.17
     - 37.0
   * - 2, 4, 5, 1
     - 2.9, 12, 4
     - 21.87, 21.30, 22.12, 22.49
     - 0.00
     - 37.0
   * - 2, 4, 5, 1
     - 2.9, 8, 5
     - 21.85, 21.16, 21.99, 22.68
     - 0.00
     - 42.1
   * - 3, 5, 3, 1
     - 2.9, 8, 4
     - 21.62, 21.31, 22.12, 21.91
     - 0.00
     - 37.0
   * - 2, 2, 5, 1
     - 2.9, 8, 4
     - 21.84, 21.25, 22.07, 22.57
     - 0.41
     - 37.0
   * - 2, 4, 2, 1
     - 2.9, 8, 4
     - 20.51, 20.81, 21.63, 20.19
     - 0.39
     - 37.0
   * - 1, 2, 3, 1
     - 2.9, 8, 4
     - 21.05, 21.11, 21.93, 20.96
     - 1.11
     - 37.0

  The rejection moves by less than 1 dB across every network, as the bounce
  term predicts. Peaking is what sizes the decap: the old 2 ohm feed peaks by
  0.87 dB at ff_cold with 12 plates, and seven plates peak by 1.11 dB even
  with 2.9 ohm. Rf of 4 ohm instead of 5 ohm costs under 0.3 dB and keeps the
  drop at 7.5 mA under 50 mV.

On the drawn macro
  layout/supply.py draws the twelve plates in two rows of six
  (doc/notes/24-lean-supply-layout.rst). The clean-clone CI run of commit
  0040fdd, on the extracted macro in its package, gives the figures below.
  The drop comes from ``make margins`` on the schematic at commit e74986c,
  and the drop at 7.5 mA is worked from the two resistances, not simulated.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - supply rejection, worse gain mode
     - 19.39 dB
     - 19.31 dB
     - 20.17 dB
     - 19.73 dB
   * - bounce_db, high gain
     - 16.29 dB
     - 16.32 dB
     - 16.31 dB
     - 16.26 dB
   * - rf_supply_db, high gain
     - 26.83 dB
     - 28.01 dB
     - 27.94 dB
     - 25.62 dB
   * - decap peaking
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB

  The rejection is 1.1 dB better at ss_cold than with the 28 plates before
  (18.2 dB). The vdd_rf term stays 9 to 12 dB below the bounce term, so the
  bounce still sets the rejection with the smaller C_f. Rs and Rf drop
  38.3 mV together at ss_cold, and would drop 2.9 x 7.5 + 4 x 6.9 = 49.4 mV
  at 7.5 mA. The macro holds 83,524 um2 of MIM (row macro_mim_area) in a box
  of 167,044 um2 (row macro_area).
