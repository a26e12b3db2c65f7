Crossings of the ranges
=======================

The four sign-off corners pair slow devices with the low supply and fast
devices with the high one. The crossings below pair them the other way, and
set the passives against the transistors. Each block's shortest bench was run
at each crossing by ``make crossings`` (sparam, step, noise, supply, startup
and follower_step, through ``signoff sim design/beilna_design.toml BENCH
--corner CROSSING``), on the schematic netlists with the bias mirror of note
08. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - temperature
     - supply
     - passives
   * - ff_hot_low
     - ff
     - 85 C
     - 1.14 V
     - wcs
   * - ss_cold_bcs
     - ss
     - -20 C
     - 1.14 V
     - bcs
   * - ff_cold_wcs
     - ff
     - -20 C
     - 1.26 V
     - wcs
   * - sf_hot
     - sf
     - 85 C
     - 1.14 V
     - typical
   * - fs_cold
     - fs
     - -20 C
     - 1.26 V
     - typical

1. Results
----------

Every row was met at every crossing. The table below holds each figure that
the benches printed, against the specification's limit. Low-gain S21 has no
limit of its own and is held through the gain step.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
     - sf_hot
     - fs_cold
   * - S21, high gain
     - 11 to 18 dB
     - 13.86 dB
     - 13.98 dB
     - 15.53 dB
     - 13.77 dB
     - 15.59 dB
   * - S21, low gain
     -
     - 1.72 dB
     - 2.23 dB
     - 3.43 dB
     - 1.67 dB
     - 3.40 dB
   * - gain step
     - 9 to 15 dB
     - 12.14 dB
     - 11.75 dB
     - 12.11 dB
     - 12.09 dB
     - 12.19 dB
   * - gain step, 30 samples
     - 9 to 15 dB
     - 11.96 to 12.42 dB
     - 11.53 to 12.11 dB
     - 11.84 to 12.52 dB
     - 11.93 to 12.36 dB
     - 11.93 to 12.60 dB
   * - S21 high gain, 30 samples
     - 11 to 18 dB
     - 13.04 to 14.54 dB
     - 13.00 to 14.78 dB
     - 14.54 to 16.36 dB
     - 12.94 to 14.45 dB
     - 14.58 to 16.43 dB
   * - sigma of the above
     -
     - 0.355 dB
     - 0.409 dB
     - 0.405 dB
     - 0.362 dB
     - 0.415 dB
   * - NF, high gain
     - at most 4.5 dB
     - 3.25 dB
     - 2.18 dB
     - 2.22 dB
     - 3.19 dB
     - 2.10 dB
   * - NF, low gain
     -
     - 11.07 dB
     - 9.10 dB
     - 9.16 dB
     - 11.01 dB
     - 8.97 dB
   * - NF pad check
     - at most 0.02 dB
     - 1.4e-6 dB
     - 1.3e-6 dB
     - 1.3e-6 dB
     - 1.4e-6 dB
     - 1.3e-6 dB
   * - worst S11, high gain
     - at most -8 dB
     - -20.50 dB
     - -16.68 dB
     - -27.43 dB
     - -19.02 dB
     - -21.59 dB
   * - worst S11, low gain
     - at most -8 dB
     - -24.03 dB
     - -15.39 dB
     - -25.64 dB
     - -19.69 dB
     - -19.06 dB
   * - worst S22, high gain
     - at most -10 dB
     - -16.98 dB
     - -14.52 dB
     - -13.31 dB
     - -17.14 dB
     - -13.20 dB
   * - worst S22, low gain
     - at most -10 dB
     - -16.55 dB
     - -14.57 dB
     - -13.05 dB
     - -17.19 dB
     - -13.22 dB
   * - least K, high gain
     - above 1
     - 255
     - 285
     - 283
     - 297
     - 288
   * - least K, low gain
     - above 1
     - 3441
     - 3845
     - 2518
     - 4065
     - 3013
   * - supply rejection
     - at least 15 dB
     - 47.9 dB
     - 42.3 dB
     - 45.3 dB
     - 45.9 dB
     - 43.6 dB
   * - decap peaking
     - at most 1 dB
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB
   * - start-up settling
     - at most 1000 ns
     - 207 ns
     - 125 ns
     - 286 ns
     - 145 ns
     - 199 ns
   * - idle output, peak to peak
     - at most 1 mV
     - 1.1e-9 mV
     - 5.7e-11 mV
     - 5.0e-8 mV
     - 6.8e-11 mV
     - 4.0e-10 mV
   * - power
     - at most 12 mW (tt)
     - 6.71 mW
     - 5.92 mW
     - 7.48 mW
     - 6.29 mW
     - 7.28 mW
   * - follower share
     -
     - 22.1 %
     - 21.0 %
     - 21.8 %
     - 22.0 %
     - 21.3 %
   * - follower step overshoot
     - at most 25 %
     - 1.22 %
     - 1.45 %
     - 1.10 %
     - 1.38 %
     - 1.24 %

2. Headroom
-----------

The margins bench is not part of ``make crossings``. Run at the crossings
(``signoff sim design/beilna_design.toml margins --corner CROSSING
--schematic``), it shows stacks under the 0.1 V kept at ss_cold, although no
row moves. The figures before the change of note 08 are within 4 mV of these.

.. list-table::
   :header-rows: 1

   * - crossing
     - device under 0.1 V
     - V_ds less V_dsat
   * - ff_hot_low
     - Mref2, Mref1
     - -0.016 V, 0.099 V
   * - ss_cold_bcs
     - Mbuf1, Mref1
     - 0.075 V, 0.060 V
   * - ff_cold_wcs
     - Mref2
     - 0.066 V
   * - sf_hot
     - Mbuf1, Mref1
     - 0.098 V, 0.073 V
   * - fs_cold
     - Mref1
     - 0.096 V

Mref2 leaves saturation at ff_hot_low, where the wcs rppd raises V_d across
Rcb to 0.31 V while Mref1's V_gs falls to 0.48 V. Mbuf1 and Mref1 run short
at ss_cold_bcs, where the bcs rppd lowers V_d to 0.21 V. Rcb sets both ends,
so a change there trades one crossing against the other.

3. False operating point at fs_cold
-----------------------------------

With the PMOS mirror at 78:24:6 fingers (note 08, attempt 5), step sample 25
at fs_cold read a low-gain S21 of -349.7 dB, and the gain_step_mismatch row
was missed. The low-gain operating point of that sample had vcasc at -3.9 V
and the follower gate g2 near -1e15 V, which is no solution of the circuit,
yet ngspice reported no error. The high-gain point of the same sample had
needed gmin stepping.

The hazard is not new. With 300 samples at fs_cold (``signoff sim
design/beilna_design.toml step --corner fs_cold --samples 300``) one sample
in 300 gives such a point, for the circuit as committed before note 08
(sample 260), with the 78:24:6 mirror (sample 25) and with the kept 90:28:7
mirror (sample 206, in high gain). No such sample appeared in 300 at tt or at
ss_cold_bcs. Either ``.nodeset v(xdut.xcore.vcasc)=0.85`` or ``.option
rshunt=1e12``, added to the stored decks of samples 25 and 206 and run in
ngspice directly, gave the normal operating point (step 12.32 and 12.25 dB).

4. On the extracted core
------------------------

Once the core was drawn, the same benches were run again at the crossings on
its extracted netlist, with the tank of note 10 (``signoff sim
design/beilna_design.toml BENCH --corner CROSSING``, the commands of ``make
crossings``, the corners run side by side). Every row was met, and the table
below lists the figures.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
     - sf_hot
     - fs_cold
   * - S21, high gain
     - 11 to 18 dB
     - 13.80 dB
     - 13.48 dB
     - 15.53 dB
     - 13.40 dB
     - 15.27 dB
   * - S21, low gain
     -
     - 1.61 dB
     - 1.85 dB
     - 3.35 dB
     - 1.37 dB
     - 3.12 dB
   * - gain step
     - 9 to 15 dB
     - 12.19 dB
     - 11.63 dB
     - 12.18 dB
     - 12.03 dB
     - 12.14 dB
   * - NF, high gain
     - at most 4.5 dB
     - 3.28 dB
     - 2.22 dB
     - 2.23 dB
     - 3.24 dB
     - 2.13 dB
   * - worst S11, high and low gain
     - at most -8 dB
     - -20.3 dB
     - -15.4 dB
     - -25.6 dB
     - -19.1 dB
     - -19.0 dB
   * - worst S22, high and low gain
     - at most -10 dB
     - -16.6 dB
     - -14.7 dB
     - -13.0 dB
     - -17.2 dB
     - -13.1 dB
   * - least K, both modes
     - above 1
     - 242
     - 270
     - 292
     - 304
     - 290
   * - supply rejection
     - at least 15 dB
     - 47.3 dB
     - 42.4 dB
     - 44.8 dB
     - 45.8 dB
     - 43.3 dB
   * - decap peaking
     - at most 1 dB
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB
   * - start-up settling
     - at most 1000 ns
     - 207 ns
     - 125 ns
     - 286 ns
     - 145 ns
     - 199 ns
   * - idle output, peak to peak
     - at most 1 mV
     - 3.5e-9 mV
     - 2.8e-10 mV
     - 5.9e-8 mV
     - 2.6e-10 mV
     - 1.0e-9 mV
   * - power
     -
     - 6.71 mW
     - 5.92 mW
     - 7.48 mW
     - 6.29 mW
     - 7.28 mW
   * - follower step overshoot
     - at most 25 %
     - 0.68 %
     - 0.73 %
     - 0.56 %
     - 0.75 %
     - 0.62 %

The step bench ran its nominal sample alone at the crossings, so the false
operating point of section 3 was not met again here. It stays listed as a
hazard of the simulation at fs_cold, one sample in 300, outside every corner
that CI runs.

5. With the logic and the model
-------------------------------

Once beilna_ctrl joined the transient bench and the model bench was built,
both were run once at the five crossings on the extracted core (``signoff
sim design/beilna_design.toml tran --corner CROSSING`` and the same for
model, now part of ``make crossings``). Every row held, and the figures are
listed below. The model's S21 at 2.14 GHz matches the transistors' by the
way it is fitted, so its band error is the figure that tells.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
     - sf_hot
     - fs_cold
   * - transient gain, high gain
     - 11 to 18 dB
     - 13.75 dB
     - 13.49 dB
     - 15.47 dB
     - 13.39 dB
     - 15.25 dB
   * - transient gain step
     - 9 to 15 dB
     - 12.17 dB
     - 11.62 dB
     - 12.16 dB
     - 12.02 dB
     - 12.13 dB
   * - model S21, high gain
     - 11 to 18 dB
     - 13.80 dB
     - 13.48 dB
     - 15.53 dB
     - 13.40 dB
     - 15.27 dB
   * - model gain step
     - 9 to 15 dB
     - 12.19 dB
     - 11.63 dB
     - 12.18 dB
     - 12.03 dB
     - 12.14 dB
   * - model band error, high gain
     - at most 1 dB
     - 0.39 dB
     - 0.35 dB
     - 0.38 dB
     - 0.12 dB
     - 0.14 dB
   * - model band error, low gain
     - at most 1 dB
     - 0.29 dB
     - 0.30 dB
     - 0.30 dB
     - 0.10 dB
     - 0.10 dB

6. In the package, on the extracted macro
-----------------------------------------

Once the whole macro was drawn and put in its package, ``make crossings``
was run once more on the extracted macro, with follower_step on the
extracted core (the five crossings side by side, each as ``make crossings
CROSSINGS=NAME``). Every row held at every crossing, and the table below
lists the figures. The mismatch rows cover signoff's default seeds 1 to 30.
The lowest supply rejection, 17.5 dB at ff_cold_wcs, is the figure closest
to its row, 2.5 dB inside it.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
     - sf_hot
     - fs_cold
   * - S21, high gain
     - 11 to 18 dB
     - 13.76 dB
     - 13.76 dB
     - 15.52 dB
     - 13.52 dB
     - 15.43 dB
   * - gain step
     - 9 to 15 dB
     - 12.17 dB
     - 11.67 dB
     - 12.17 dB
     - 12.04 dB
     - 12.17 dB
   * - gain step, 30 samples
     - 9 to 15 dB
     - 12.01 to 12.26 dB
     - 11.49 to 11.80 dB
     - 11.99 to 12.28 dB
     - 11.89 to 12.14 dB
     - 11.99 to 12.28 dB
   * - S21 high gain, 30 samples
     - 11 to 18 dB
     - 13.25 to 14.30 dB
     - 13.16 to 14.34 dB
     - 14.91 to 16.11 dB
     - 13.02 to 14.07 dB
     - 14.83 to 16.03 dB
   * - NF, high gain
     - at most 4.5 dB
     - 3.14 dB
     - 2.10 dB
     - 2.11 dB
     - 3.11 dB
     - 2.01 dB
   * - worst S11, high and low gain
     - at most -8 dB
     - -17.7 dB
     - -15.1 dB
     - -22.3 dB
     - -16.6 dB
     - -18.4 dB
   * - worst S22, high and low gain
     - at most -10 dB
     - -17.9 dB
     - -15.0 dB
     - -13.9 dB
     - -18.3 dB
     - -13.8 dB
   * - least K, both modes
     - above 1
     - 233
     - 279
     - 279
     - 291
     - 293
   * - supply rejection
     - at least 15 dB
     - 18.6 dB
     - 20.0 dB
     - 17.5 dB
     - 19.2 dB
     - 18.0 dB
   * - decap peaking
     - at most 1 dB
     - 0.00 dB
     - 0.08 dB
     - 0.00 dB
     - 0.00 dB
     - 0.00 dB
   * - start-up settling
     - at most 1000 ns
     - 210 ns
     - 128 ns
     - 291 ns
     - 147 ns
     - 202 ns
   * - idle output, peak to peak
     - at most 1 mV
     - 5.5e-09 mV
     - 1.2e-10 mV
     - 6.1e-08 mV
     - 2.2e-10 mV
     - 6.1e-09 mV
   * - follower step overshoot (core)
     - at most 25 %
     - 0.98 %
     - 0.95 %
     - 0.78 %
     - 1.05 %
     - 0.85 %
   * - transient gain, with beilna_ctrl
     - 11 to 18 dB
     - 13.70 dB
     - 13.77 dB
     - 15.45 dB
     - 13.51 dB
     - 15.41 dB
   * - transient gain step
     - 9 to 15 dB
     - 12.14 dB
     - 11.66 dB
     - 12.14 dB
     - 12.03 dB
     - 12.15 dB
   * - model band error, high gain
     - at most 1 dB
     - 0.42 dB
     - 0.36 dB
     - 0.41 dB
     - 0.10 dB
     - 0.10 dB
   * - model band error, low gain
     - at most 1 dB
     - 0.31 dB
     - 0.30 dB
     - 0.32 dB
     - 0.08 dB
     - 0.08 dB

7. On the lean macro
--------------------

After the supply network was resized, M7's headroom restored and the
follower's current raised for IIP3, ``make crossings`` was run once more, one
crossing after another, on the extracted macro of commit e74986c in its
package (follower_step on the extracted core), in about 40 minutes. Every row
held at every crossing, and the table below lists the figures. The mismatch
rows cover signoff's default seeds 1 to 30. The lowest supply rejection,
18.6 dB at ff_cold_wcs, is the figure closest to its row, 3.6 dB inside it,
and the least S21 sample, 12.95 dB at ff_hot_low, lies 1.95 dB inside.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
     - sf_hot
     - fs_cold
   * - S21, high gain
     - 11 to 18 dB
     - 13.48 dB
     - 13.84 dB
     - 15.11 dB
     - 13.51 dB
     - 15.27 dB
   * - gain step
     - 9 to 15 dB
     - 12.07 dB
     - 11.64 dB
     - 12.08 dB
     - 11.99 dB
     - 12.11 dB
   * - gain step, 30 samples
     - 9 to 15 dB
     - 11.94 to 12.25 dB
     - 11.48 to 11.85 dB
     - 11.92 to 12.28 dB
     - 11.85 to 12.17 dB
     - 11.95 to 12.32 dB
   * - S21 high gain, 30 samples
     - 11 to 18 dB
     - 12.95 to 14.02 dB
     - 13.24 to 14.42 dB
     - 14.53 to 15.72 dB
     - 12.97 to 14.04 dB
     - 14.69 to 15.90 dB
   * - NF, high gain
     - at most 4.5 dB
     - 3.12 dB
     - 2.07 dB
     - 2.10 dB
     - 3.07 dB
     - 1.99 dB
   * - worst S11, high and low gain
     - at most -8 dB
     - -18.1 dB
     - -15.0 dB
     - -22.8 dB
     - -16.9 dB
     - -18.3 dB
   * - worst S22, high and low gain
     - at most -10 dB
     - -19.2 dB
     - -14.9 dB
     - -15.6 dB
     - -18.3 dB
     - -14.7 dB
   * - least K, both modes
     - above 1
     - 230
     - 320
     - 299
     - 292
     - 315
   * - supply rejection
     - at least 15 dB
     - 19.5 dB
     - 20.5 dB
     - 18.6 dB
     - 20.0 dB
     - 18.9 dB
   * - decap peaking
     - at most 1 dB
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB
   * - start-up settling
     - at most 1000 ns
     - 209 ns
     - 127 ns
     - 289 ns
     - 146 ns
     - 201 ns
   * - follower step overshoot
     - at most 25 %
     - 0.80 %
     - 0.70 %
     - 0.60 %
     - 0.83 %
     - 0.62 %
   * - transient gain, with beilna_ctrl
     - 11 to 18 dB
     - 13.42 dB
     - 13.85 dB
     - 15.05 dB
     - 13.48 dB
     - 15.25 dB
   * - transient gain step, with beilna_ctrl
     - 9 to 15 dB
     - 12.05 dB
     - 11.63 dB
     - 12.05 dB
     - 11.98 dB
     - 12.10 dB
   * - model band error, high gain
     - at most 1 dB
     - 0.45 dB
     - 0.34 dB
     - 0.44 dB
     - 0.07 dB
     - 0.07 dB
   * - model band error, low gain
     - at most 1 dB
     - 0.34 dB
     - 0.29 dB
     - 0.35 dB
     - 0.05 dB
     - 0.05 dB


With the power-down mode
------------------------

The benches were run again at every crossing on the extracted macro of
commit 8c3ed0b, with EN, the IBIAS switch and its clamps, and Rg near
1.3 kohm, the wakeup bench added to the list (``signoff sim
design/beilna_design.toml BENCH --corner CROSSING``, up to eight at a time,
each in its own folder). Every row that was measured held. The figures that
moved most, against the least of the four sign-off corners, are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
     - sf_hot
     - fs_cold
   * - S21 under mismatch, least of 30
     - 11 to 18 dB
     - 12.77 dB
     - 12.97 dB
     - 14.30 dB
     - 12.77 dB
     - 14.43 dB
   * - gain step under mismatch, least of 30
     - 9 to 15 dB
     - 11.92 dB
     - 11.46 dB
     - 11.89 dB
     - 11.83 dB
     - 11.93 dB
   * - NF, high gain
     - at most 4.5 dB
     - 3.26 dB
     - 2.21 dB
     - 2.20 dB
     - 3.23 dB
     - 2.11 dB
   * - supply rejection
     - at least 15 dB
     - 19.21 dB
     - 19.83 dB
     - 18.31 dB
     - 19.48 dB
     - 18.47 dB
   * - transient gain step, with beilna_ctrl
     - 9 to 15 dB
     - 12.05 dB
     - 11.64 dB
     - 12.05 dB
     - 11.98 dB
     - 12.10 dB
   * - VDD current with EN low
     - at most 1 uA
     - 0.604 uA
     - 0.0002 uA
     - 0.0098 uA
     - 0.100 uA
     - 0.0035 uA
   * - wake-up
     - at most 1000 ns
     - 128.9 ns
     - 101.5 ns
     - 150.7 ns
     - 110.5 ns
     - 122.9 ns

The model bench stopped at ff_hot_low. The transistors' first operating point
there prints ngspice's "singular matrix" warning at node out_rs (between Rout
and Cout) before gmin stepping finds the point, and the model bench refuses
any run whose log holds that warning. The sparam, step and noise benches
print the same warning at ff_hot_low and go on, with their rows met. The
schematic macro gives no warning there, and the extracted macro of commit
f0af91a, before the power-down mode, gave none in the sparam bench. The
cause was not found. The model rows were therefore not measured at
ff_hot_low, and at the other four crossings they held (model S21 within
0.35 dB at 2.14 GHz and 0.49 dB over 1.5 to 3 GHz in either mode, supply
path within 0.65 dB).
