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

The figures below were made by ``make sensitivity`` on branch package-order
at commit 8f00a26, on the extracted macro (Magic, capacitance only) in its
package, with the inductors from their SPICE netlist. The supply network was
the one of commit ac0fc24. Each variant is a package file under
design/package/, typed out by design/package/make_variants.py, and
six_wires holds the same netlist as the benches' package. A rejection is
the lower of the two gain modes, S11 the worse of both modes over the band,
S22 the worst of both modes and both corners, and K the least of both modes
and both corners.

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
     - 18.58 dB
     - 18.25 dB
     - 19.24 dB
     - 19.18 dB
     - 0.07 dB
   * - every wire 20 percent shorter
     - 18.34 dB
     - 18.02 dB
     - 19.03 dB
     - 18.90 dB
     - 0 dB
   * - every wire 20 percent longer
     - 18.81 dB
     - 18.45 dB
     - 19.42 dB
     - 19.44 dB
     - 0.24 dB
   * - VDD wire shorter, VSS wires longer
     - 15.55 dB
     - 15.24 dB
     - 16.23 dB
     - 16.12 dB
     - 0 dB
   * - VDD wire longer, VSS wires shorter
     - 21.84 dB
     - 21.47 dB
     - 22.46 dB
     - 22.47 dB
     - 0.19 dB
   * - coupled, README pad order
     - 30.14 dB
     - 30.10 dB
     - 31.12 dB
     - 30.16 dB
     - 0 dB
   * - coupled, RFIN beside LS_RTN
     - 24.82 dB
     - 24.56 dB
     - 25.58 dB
     - 25.26 dB
     - 0 dB
   * - coupled, VDD two pads from LS_RTN
     - 11.16 dB
     - 11.34 dB
     - 12.82 dB
     - 10.90 dB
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
     - 13.08 dB
     - 14.74 dB
     - -16.01 dB
     - -14.69 dB
     - -12.41 dB
     - 268
   * - every wire 20 percent shorter
     - 13.47 dB
     - 15.21 dB
     - -13.09 dB
     - -13.29 dB
     - -12.41 dB
     - 260
   * - every wire 20 percent longer
     - 12.70 dB
     - 14.30 dB
     - -18.32 dB
     - -15.14 dB
     - -12.42 dB
     - 268
   * - VDD wire shorter, VSS wires longer
     - 13.08 dB
     - 14.74 dB
     - -15.98 dB
     - -14.64 dB
     - -12.41 dB
     - 264
   * - VDD wire longer, VSS wires shorter
     - 13.08 dB
     - 14.74 dB
     - -16.05 dB
     - -14.76 dB
     - -12.42 dB
     - 263
   * - coupled, README pad order
     - 13.22 dB
     - 14.92 dB
     - -14.97 dB
     - -14.62 dB
     - -12.41 dB
     - 254
   * - coupled, RFIN beside LS_RTN
     - 13.77 dB
     - 15.59 dB
     - -10.36 dB
     - -10.50 dB
     - -12.41 dB
     - 230
   * - coupled, VDD two pads from LS_RTN
     - 13.22 dB
     - 14.92 dB
     - -14.95 dB
     - -14.62 dB
     - -12.44 dB
     - 241

Scaling every wire together moves S11 by up to 2.9 dB and S21 by 0.4 to
0.5 dB, and the rejection by less than 0.3 dB, because the ratio of the VSS
wires to the VDD wire is kept. Scaling VDD against VSS moves the rejection by
3.0 to 3.3 dB either way and leaves the S-parameters within 0.07 dB. Coupling of 0.3
between neighbouring wires in the README's order raises the rejection by
11 to 12 dB and costs 1 dB of S11 at ss_hot. With RFIN beside LS_RTN the same
coupling costs 5.6 dB of S11 at ss_hot and 4.2 dB at ff_cold, and raises S21
by up to 0.85 dB. With VDD two pads from LS_RTN, so that one VSS wire
neighbours both, the rejection falls to 10.90 dB and misses its 15 dB row at
every corner. In a supply run at ss_cold with the wires' currents printed,
made outside the target on the same package files and macro, the two VSS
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
     - 13.33 dB
     - 13.05 dB
     - 14.04 dB
     - 13.86 dB
     - 0.20 dB
     - missed
   * - 4
     - 15.43 dB
     - 15.13 dB
     - 16.12 dB
     - 15.98 dB
     - 0.14 dB
     - missed
   * - 5
     - 17.13 dB
     - 16.82 dB
     - 17.81 dB
     - 17.71 dB
     - 0.10 dB
     - missed
   * - 6
     - 18.58 dB
     - 18.25 dB
     - 19.24 dB
     - 19.18 dB
     - 0.07 dB
     - held

With this supply network six wires are the fewest that hold the budget.
Three miss the 15 dB row at every corner, and four meet it by 0.13 dB at
ss_cold. The count is taken again on the resized supply network.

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
     - 13.33 dB
     - 13.05 dB
     - 0 dB
     - 13.08 dB
     - 257
     - 12.55 dB
     - 11.87 dB
   * - common ground
     - 6.49 dB
     - 7.04 dB
     - 0 dB
     - 12.39 dB
     - 3.25
     - 11.91 dB
     - 11.23 dB
   * - one ground wire
     - -0.33 dB
     - -0.14 dB
     - 3.38 dB
     - 11.43 dB
     - 1.52
     - 11.01 dB
     - 10.36 dB

The lowest samples lie 0.07 to 0.09 dB above those of the earlier section,
so with one ground wire every sample now stays inside the S21 row, by
0.01 dB. That variant also misses the 1 dB peaking row.

Across every variant of these runs, the locked rows that are missed are the
supply rejection (three VSS wires, VDD two pads from LS_RTN, common ground
and one ground wire) and the decap peaking (one ground wire). S11, S22, K,
S21, the gain step and the mismatch samples stay inside their rows. The
closest are S11 at -10.36 dB with RFIN beside LS_RTN and the least K of 1.52
with one ground wire.
