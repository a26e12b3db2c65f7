Ground of the package
=====================

Seen
  With every pad on a 1 nH, 0.5 ohm bond wire and the die's VSS on three
  wires in parallel, as first planned, the supply bench missed its 15 dB row
  on the extracted macro: 13.33 dB at tt and 13.05 dB at ss_cold. On the
  extracted core with the rest as schematic it had given 15.87 and 15.26 dB,
  with too little margin to survive the drawn supply.

Cause
  The decap's return current flows through the ground wires, so a supply
  tone moves the die's VSS against the input loop, which is referenced to
  the board. M1's bulk, the bias feed through Rg and the follower's
  references all see that bounce.

Fix
  The die's VSS has six ground pads and wires in parallel (0.17 nH,
  0.08 ohm), and Ls returns through a seventh of its own. On the extracted
  macro the supply bench then gives 18.58 dB at tt, 18.25 dB at ss_cold,
  19.24 dB at ss_hot and 19.18 dB at ff_cold (``signoff sim
  signoff/beilna_macro.toml supply --corner CORNER``). With the rest of the
  macro as schematic, four wires gave 17.7 dB at ss_cold, five 19.3 dB, six
  20.7 dB and eight 23.0 dB.

Sensitivity runs
  ``make sensitivity`` copies the project into build/sensitivity/VARIANT,
  puts the package of design/package/VARIANT in place of the benches' own,
  and runs each bench at the corners that the Makefile lists for its group,
  on the extracted macro and core. In the common-ground and one-wire
  variants the die's VSS and Ls's own wire share one ground, and both ports
  are referenced to the board. The three-wire
  variant is the planned package with three VSS wires. The figures below
  are from that run on the macro of this note, in high gain unless the row
  says otherwise.

  The first table gives the supply rejection.

  .. list-table::
     :header-rows: 1

     * - package
       - tt
       - ss_cold
     * - six VSS wires (the design)
       - 18.58 dB
       - 18.25 dB
     * - three VSS wires
       - 13.33 dB
       - 13.05 dB
     * - common ground, 0.25 nH and 0.125 ohm
       - 6.49 dB
       - 7.03 dB
     * - one 1 nH ground wire
       - -0.34 dB
       - -0.15 dB

  The second table gives S21 and the least K of the sparam bench, and the
  lowest S21 of the 30 fixed-seed mismatch samples of the step bench at
  ss_hot (signoff's default seeds, as in CI).

  .. list-table::
     :header-rows: 1

     * - package
       - S21 ss_hot
       - K ss_hot
       - S21 ff_cold
       - K ff_cold
       - lowest sample ss_hot
     * - three VSS wires
       - 13.08 dB
       - 305
       - 14.74 dB
       - 257
       - 12.46 dB
     * - common ground
       - 12.39 dB
       - 3.81
       - 13.54 dB
       - 3.25
       - 11.83 dB
     * - one ground wire
       - 11.42 dB
       - 1.83
       - 11.83 dB
       - 1.52
       - 10.94 dB

  With one ground wire the high-gain step at ss_hot falls to 10.36 dB and
  one mismatch sample falls out of the S21 row. The six-wire package of the
  design gives S21 13.08 dB and K 316 at ss_hot, and a lowest sample of
  12.46 dB (``signoff sim signoff/beilna.toml sparam`` and ``step
  --samples 30``, same macro), so the extra ground wires matter to the
  supply rejection alone.

Pad order, wire length and VSS count
------------------------------------

The figures below were made by ``make sensitivity`` at commit e74986c, on
the lean macro (the supply network of doc/notes/25-supply-for-the-package.rst
and the follower of doc/notes/07-iip3-stretch.rst), extracted by Magic
(capacitance only) in its package, with the inductors from their SPICE
netlist. Each variant is a package file under design/package/, typed out by
design/package/make_variants.py, and six_wires holds the same netlist as the
benches' package. A rejection is the lower of the two gain modes, S11 the
worse of both modes over the band, S22 the worst of both modes and both
corners, and K the least of both modes and both corners. The same runs on
the macro of commit ac0fc24, before the decap was resized, moved the same
figures by similar amounts.

The supply bench gave the rejection below at each corner.

.. list-table::
   :header-rows: 1

   * - package
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - largest peaking
   * - six VSS wires (the design)
     - 19.39 dB
     - 19.31 dB
     - 20.17 dB
     - 19.73 dB
     - 0 dB
   * - every wire 20 percent shorter
     - 19.30 dB
     - 19.28 dB
     - 20.16 dB
     - 19.50 dB
     - 0 dB
   * - every wire 20 percent longer
     - 19.53 dB
     - 19.40 dB
     - 20.25 dB
     - 19.97 dB
     - 0.12 dB
   * - VDD wire shorter, VSS wires longer
     - 16.28 dB
     - 16.21 dB
     - 17.07 dB
     - 16.65 dB
     - 0 dB
   * - VDD wire longer, VSS wires shorter
     - 22.77 dB
     - 22.69 dB
     - 23.56 dB
     - 23.03 dB
     - 0.07 dB
   * - coupled, README pad order
     - 26.94 dB
     - 29.07 dB
     - 30.17 dB
     - 24.99 dB
     - 0 dB
   * - coupled, RFIN beside LS_RTN
     - 24.88 dB
     - 25.85 dB
     - 26.81 dB
     - 23.79 dB
     - 0 dB
   * - coupled, VDD two pads from LS_RTN
     - 11.92 dB
     - 12.09 dB
     - 13.45 dB
     - 11.83 dB
     - 0 dB

The sparam bench gave the figures below in the same run.

.. list-table::
   :header-rows: 1

   * - package
     - S21 ss_hot
     - S21 ff_cold
     - S11 ss_hot
     - S11 ff_cold
     - S22
     - least K
   * - six VSS wires (the design)
     - 12.92 dB
     - 14.70 dB
     - -16.29 dB
     - -14.56 dB
     - -12.90 dB
     - 295
   * - every wire 20 percent shorter
     - 13.31 dB
     - 15.16 dB
     - -13.27 dB
     - -13.23 dB
     - -12.90 dB
     - 301
   * - every wire 20 percent longer
     - 12.53 dB
     - 14.25 dB
     - -18.68 dB
     - -14.94 dB
     - -12.91 dB
     - 290
   * - VDD wire shorter, VSS wires longer
     - 12.92 dB
     - 14.70 dB
     - -16.25 dB
     - -14.50 dB
     - -12.90 dB
     - 292
   * - VDD wire longer, VSS wires shorter
     - 12.91 dB
     - 14.70 dB
     - -16.33 dB
     - -14.63 dB
     - -12.91 dB
     - 295
   * - coupled, README pad order
     - 13.06 dB
     - 14.88 dB
     - -15.20 dB
     - -14.51 dB
     - -12.89 dB
     - 239
   * - coupled, RFIN beside LS_RTN
     - 13.61 dB
     - 15.55 dB
     - -10.48 dB
     - -10.52 dB
     - -12.90 dB
     - 226
   * - coupled, VDD two pads from LS_RTN
     - 13.05 dB
     - 14.87 dB
     - -15.22 dB
     - -14.45 dB
     - -12.98 dB
     - 167

Scaling every wire together moves S11 by up to 3.0 dB and S21 by about
0.4 dB, and the rejection by less than 0.3 dB, because the ratio of the VSS
wires to the VDD wire is kept. Scaling VDD against VSS moves the rejection by
3.1 to 3.4 dB either way and leaves the S-parameters within 0.1 dB. Coupling
of 0.3 between neighbouring wires in the README's order raises the rejection
by 5 to 10 dB and costs 1.1 dB of S11 at ss_hot. With RFIN beside LS_RTN the
same coupling takes S11 to -10.48 dB at ss_hot and -10.52 dB at ff_cold, and
raises S21 by up to 0.85 dB. With VDD two pads from LS_RTN, so that one VSS
wire neighbours both, the rejection falls to 11.83 dB and misses its 15 dB
row at every corner. In a supply run at ss_cold with the wires' currents
printed, made outside the target on the macro of commit ac0fc24, the two VSS
wires beside VDD carried 66 of the 89 mA per volt in the VDD wire at
2.14 GHz, and LS_RTN's wire carried 0.29 mA in the README's order against
2.39 mA with VDD two pads from LS_RTN. The model couples neighbours alone, so
the rejection gained by coupling is not counted on.

The supply bench gave the rejection below with each count of VSS wires and
no coupling, against the lean macro's budget of at least 18 dB and at most
0.5 dB of decap peaking at every corner (``make pad-count`` prints the same
table).

.. list-table::
   :header-rows: 1

   * - VSS wires
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - largest peaking
     - budget
   * - 3
     - 13.84 dB
     - 13.75 dB
     - 14.62 dB
     - 14.27 dB
     - 0.07 dB
     - missed
   * - 4
     - 16.04 dB
     - 15.95 dB
     - 16.81 dB
     - 16.45 dB
     - 0 dB
     - missed
   * - 5
     - 17.85 dB
     - 17.76 dB
     - 18.62 dB
     - 18.23 dB
     - 0 dB
     - missed
   * - 6
     - 19.39 dB
     - 19.31 dB
     - 20.17 dB
     - 19.73 dB
     - 0 dB
     - held

Six wires are the fewest that hold the budget, as with the supply network
before the resize. Five leave 17.76 dB at ss_cold, three miss the 15 dB row
at every corner, and four meet it by 0.95 dB at ss_cold.

The ground variants of the section above gave the figures below in the same
run, where the lowest sample is the lowest high-gain S21 of the step bench's
30 fixed-seed mismatch samples at ss_hot.

.. list-table::
   :header-rows: 1

   * - package
     - rejection tt
     - rejection ss_cold
     - peaking
     - S21 ss_hot
     - least K
     - lowest sample
     - step ss_hot
   * - three VSS wires
     - 13.84 dB
     - 13.75 dB
     - 0 dB
     - 12.92 dB
     - 266.57
     - 12.34 dB
     - 11.79 dB
   * - common ground
     - 6.77 dB
     - 7.41 dB
     - 0 dB
     - 12.28 dB
     - 3.28
     - 11.76 dB
     - 11.19 dB
   * - one ground wire
     - -0.29 dB
     - -0.06 dB
     - 3.38 dB
     - 11.43 dB
     - 1.50
     - 10.98 dB
     - 10.46 dB

Across every variant of these runs, the locked rows that are missed are the
supply rejection (three VSS wires, VDD two pads from LS_RTN, common ground
and one ground wire), the decap peaking (one ground wire) and, with one
ground wire, the S21 row on one mismatch sample at ss_hot (10.98 dB). S11,
S22, K and the gain step stay inside their rows in every variant. The
closest are S11 at -10.48 dB with RFIN beside LS_RTN and the least K of 1.50
with one ground wire.
