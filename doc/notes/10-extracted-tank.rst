Drain tank detuned by the extracted core
========================================

Seen
  With the core drawn and extracted, high-gain S21 at ss_hot fell from
  13.26 dB on the schematic to 12.66 dB, and the lowest of its 30 mismatch
  samples to 11.93 dB, under the 12 dB that the design keeps as a 1 dB guard.
  The response peaked at 2.04 GHz at ss_hot and 2.12 GHz at tt. Runs:
  ``signoff sim signoff/beilna.toml sparam --corner CORNER`` and ``step``
  (extracted core, with the supply network, gain_drv and the inductors from
  their SPICE netlists).

Cause
  Extraction puts 54 fF on the drain against the 30 fF that the schematic
  estimated, and 172 fF on the cascode node, most of it between the
  interleaved source and drain strips of the steering row (82 fF to dump,
  29 fF to the drain). The tank sat low at tt, and the cap corner moved it
  further at ss_hot.

Fix
  Vias now cover only the half of each finger nearer its bus, which shortens
  the facing Metal2 strips (S21 at ss_hot 12.66 dB, up from 12.55 dB with
  full strips). Cd was then cut from 24.9 to 24.4 um a side, which puts the
  tank near 2.15 GHz at tt. Sides of 24.3, 23.8 and 23.3 um were run at ss_hot,
  tt and ff_cold, and the table below lists the figures that decided it.

.. list-table::
   :header-rows: 1

   * - Cd side
     - S21 at ss_hot
     - S21 at tt
     - S21 at ff_cold
     - worst S22 at ff_cold
   * - 24.9 um
     - 12.66 dB
     - 14.45 dB
     - 14.77 dB
     - -12.5 dB
   * - 24.4 um (kept)
     - 13.14 dB
     - 14.45 dB
     - 14.44 dB
     - -12.2 dB
   * - 24.3 um
     - 13.21 dB
     - 14.43 dB
     - 14.36 dB
     - -12.1 dB
   * - 23.8 um
     - 13.46 dB
     - 14.23 dB
     - 13.95 dB
     - -11.9 dB
   * - 23.3 um
     - 13.49 dB
     - 13.89 dB
     - 13.49 dB
     - -11.8 dB

A smaller Cd raises S21 at ss_hot further but costs S22 at ff_cold, which the
design keeps under -12 dB. With 24.4 um the 30 samples at ss_hot lie between
12.57 and 13.88 dB (``signoff sim signoff/beilna.toml step --corner ss_hot``,
extracted).
