High-gain S21 under mismatch
============================

The s21_mismatch row holds each of the 30 fixed-seed mismatch samples of the
step bench within 11 to 18 dB at tt, ss_cold, ss_hot and ff_cold. The design
aims at a spread (sigma) of at most 0.35 dB at tt and at every sample at least
1 dB inside the row, that is 12 to 17 dB. As committed before this note the
spread was 0.670 dB at tt and the lowest sample 11.62 dB at ss_hot. Every
figure below is from the schematic netlists. Unless another command is named,
it comes from ``signoff sim signoff/beilna.toml step --corner tt --schematic``
(30 samples), run in a scratch copy of the project holding the change stated.

1. Splitting the spread
-----------------------

Each instance in turn was given ``mm_ok=0``, and its share of the variance was
taken as the full sigma squared less the sigma with that instance's mismatch
off.

An instance with ``mm_ok=0`` draws no random numbers, so every instance
netlisted after it receives another instance's draw and the samples are no
longer the same samples. For each instance turned off, a copy of it with
mismatch on and every terminal on vss was therefore placed on the next line,
where it takes the same draws. With Cd turned off this way the 30 samples
repeat the full run to the last printed digit, whereas ``mm_ok=0`` alone on Cd
moved the lowest sample from 13.16 to 13.30 dB.

The table below holds the sigma of gain_hg at tt with each instance's mismatch
off, and the share, for the circuit as committed before this note and for the
circuit after the change of section 2.

.. list-table::
   :header-rows: 1

   * - mismatch off
     - sigma before (dB)
     - share before (dB²)
     - sigma after (dB)
     - share after (dB²)
   * - none (full run)
     - 0.670
     -
     - 0.397
     -
   * - M3
     - 0.439
     - 0.256
     - 0.262
     - 0.089
   * - M4
     - 0.567
     - 0.128
     - 0.361
     - 0.027
   * - Mref1
     - 0.610
     - 0.077
     - 0.328
     - 0.050
   * - Rdamp
     - 0.620
     - 0.065
     - 0.392
     - 0.004
   * - Mbuf1
     - 0.639
     - 0.041
     - 0.359
     - 0.029
   * - Mref2
     - 0.668
     - 0.002
     - 0.394
     - 0.003
   * - M5, M6
     - 0.671, 0.671
     - -0.002, -0.002
     - 0.398, 0.398
     - -0.001, -0.001
   * - M7, Mcb, Rcb
     - 0.670, 0.669, 0.670
     - 0.000, 0.001, 0.000
     - 0.397, 0.397, 0.397
     - 0.000, 0.000, 0.000
   * - Mbuf2, Rb1, Rb2, R_L, Cc1, Cbat
     - 0.669 to 0.670
     - 0.001 or less
     - 0.396 to 0.398
     - 0.001 or less
   * - M1, M2a, M2b, Rg, Cex
     - 0.669 to 0.670
     - 0.001 or less
     - 0.396 to 0.397
     - 0.001 or less
   * - Cd, Cin, Cout
     - 0.670
     - 0.000
     - 0.397
     - 0.000
   * - M3 and M4
     - 0.258
     - 0.382
     - 0.215
     - 0.112
   * - M3, M4 and Rdamp
     - 0.220
     - 0.400
     - 0.215
     - 0.111
   * - M4 and Rdamp
     - 0.526
     - 0.173
     - 0.357
     - 0.030
   * - M3, M4, Rdamp, Mref1 and Mbuf1
     - 0.047
     - 0.447
     - 0.043
     - 0.156
   * - every instance in this table
     - 0.000
     - 0.449
     - 0.000
     - 0.158

The shares of M3 and M4 add up (0.256 and 0.128 against 0.382 together). The
single shares add to more than the total because 30 samples leave cross terms
between independent draws, Rdamp's among them. With the five main
contributors off, 0.047 dB remains, and with every listed instance off
nothing remains, so the supply, the gain driver and the other passives add
nothing measurable.

M3 sets both M1's current and, through M4 and the PMOS mirror, I_b1 and so
I_b2. Both paths raise the gain together, so M3's offset counts twice. On the
nominal circuit as committed (``--samples 0``), M3 10 percent wider lowered
gain_hg by 0.65 dB, M4 10 percent wider raised it by 0.38 dB and M6 10
percent wider by 0.32 dB. The follower current thus weighs more than M1's
current.

2. Change
---------

M3 was widened to one of M1's 5 um fingers. The reference current that
biases it is limited to 200 uA, and one finger at 200 uA is the largest M3
that keeps M1's current density. M1 then carries 3.98 mA at tt, 20 times
IBIAS rather than 24, because Ls degenerates M1 and its drain sits lower than
M3's. M4 was made two M3 fingers, and the PMOS mirror was scaled to the
410 uA of M4 at a density under 1 uA/um, which holds M7's headroom at
ss_cold. I_b1 is 132 uA at tt, against 130 uA before. Rdamp was redrawn at 20 times its area for the same
resistance. The devices before and after are listed below.

.. list-table::
   :header-rows: 1

   * - device
     - before
     - after
   * - IBIAS (benches/surroundings.spice)
     - 50 uA
     - 200 uA
   * - M3
     - 1.5 um, one finger, L 0.13 um
     - 5 um, one finger, L 0.13 um
   * - M4
     - 1.5 um, one finger
     - 10 um, two fingers
   * - M5
     - 40 um, 8 fingers, L 0.5 um
     - 450 um, 90 fingers, L 0.5 um
   * - M6
     - 100 um, 20 fingers
     - 140 um, 28 fingers
   * - M7
     - 25 um, 5 fingers
     - 35 um, 7 fingers
   * - Rdamp (rppd)
     - 0.5 by 0.8 um
     - 2 by 3.96 um

3. Attempts
-----------

The target of 0.35 dB at tt was not reached. Each attempt is listed below with
its spread at tt and the corner figure that decided it.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - sigma at tt
     - other figures
   * - 0
     - as committed before this note
     - 0.670 dB
     - lowest sample 11.62 dB at ss_hot
   * - 1
     - M3 and M4 one 5 um finger each, IBIAS 166.7 uA, M5:M6:M7 = 32:24:6 fingers
     - 0.480 dB
     - M1 at 3.39 mA, nominal S21 14.35 dB at tt
   * - 2
     - IBIAS 200 uA, M3 and M4 one finger each, M5:M6:M7 = 32:20:5, Rdamp 2 by 3.96 um
     - 0.416 dB
     - nominal S21 14.77 dB at tt
   * - 3
     - as 2 with M4 two fingers, M5 64 fingers
     - 0.398 dB
     - M7 margin 0.095 V at ss_cold (margins bench)
   * - 4
     - as 2 with M4 four fingers, M5 128 fingers
     - 0.389 dB
     - 820 uA in M4 for 0.009 dB
   * - 5
     - as 3 with M5:M6:M7 = 78:24:6
     - 0.400 dB
     - margins met, false operating point in step sample 25 at fs_cold (note 09)
   * - 6
     - as 3 with M5:M6:M7 = 90:28:7 (kept)
     - 0.397 dB
     - every sample 12.40 to 15.75 dB over four corners

With the kept sizes and the mismatch of M4 and Rdamp off, the spread is still
0.357 dB. M3 cannot grow further at 200 uA, and Mref1 and Mbuf1 (0.050 and
0.029 dB²) sit in qfg_follower.spice, so the bias mirror alone cannot reach
0.35 dB. The following trials outside the bias mirror were run on the kept
sizes and are not applied.

.. list-table::
   :header-rows: 1

   * - trial
     - sigma at tt
     - sigma at ss_cold, ss_hot, ff_cold
   * - Mref1 and Mref2 20 um in four fingers, M6 56 fingers for twice I_b1 (power 6.92 mW at tt)
     - 0.376 dB
     - 0.394, 0.348, 0.378 dB
   * - IBIAS 400 uA with M3 two fingers
     - 0.352 dB
     - 0.371, 0.328, 0.353 dB
   * - both of the above
     - 0.329 dB
     - 0.346, 0.305, 0.332 dB

With 300 samples (``signoff sim design/beilna_design.toml step --corner tt
--samples 300``) the spread at tt is 0.586 dB as committed before this note
and 0.348 dB with the kept sizes, so the fixed 30-sample set reads high.

4. Results
----------

The table below holds gain_hg of the 30 samples at each corner, from
``signoff sim signoff/beilna.toml step --corner CORNER --schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - sigma before
     - lowest, highest before
     - sigma after
     - lowest, highest after
   * - tt
     - 0.670 dB
     - 13.16, 16.02 dB
     - 0.397 dB
     - 13.85, 15.59 dB
   * - ss_cold
     - 0.700 dB
     - 12.86, 15.86 dB
     - 0.418 dB
     - 13.64, 15.46 dB
   * - ss_hot
     - 0.622 dB
     - 11.62, 14.19 dB
     - 0.370 dB
     - 12.40, 13.93 dB
   * - ff_cold
     - 0.666 dB
     - 13.40, 16.33 dB
     - 0.398 dB
     - 13.96, 15.75 dB

Every row stays met on the schematic at the four corners after the change
(sparam, step, noise, supply, startup, follower_step and tran benches, each
``signoff sim signoff/beilna.toml BENCH --corner CORNER --schematic``). The
table below compares the rows that moved, as the worst over the four corners.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - S21, high gain
     - 13.17 dB (ss_hot)
     - 13.26 dB (ss_hot)
   * - NF, high gain
     - 3.43 dB (ss_hot)
     - 3.47 dB (ss_hot)
   * - worst S22, high and low gain
     - -12.18 dB (ff_cold)
     - -12.06 dB (ff_cold)
   * - start-up settling
     - 455 ns (ss_cold)
     - 301 ns (ss_cold)
   * - power at tt
     - 6.46 mW
     - 6.76 mW
   * - IIP3 at tt (iip3 bench)
     - -9.67 dBm
     - -9.38 dBm

The headroom at ss_cold comes from ``signoff sim design/beilna_design.toml
margins --corner ss_cold --schematic`` and is listed below.

.. list-table::
   :header-rows: 1

   * - device
     - V_ds less V_dsat before
     - after
   * - M1
     - 0.111 V
     - 0.122 V
   * - M2a
     - 0.530 V
     - 0.529 V
   * - Mbuf2
     - 0.585 V
     - 0.576 V
   * - Mbuf1
     - 0.111 V
     - 0.116 V
   * - Mref2
     - 0.232 V
     - 0.227 V
   * - Mref1
     - 0.096 V
     - 0.100 V
   * - M6
     - 0.366 V
     - 0.373 V
   * - M7
     - 0.101 V
     - 0.103 V

5. On the extracted core
------------------------

Once the core was drawn, each finger of the extracted netlist is an instance
of its own and draws its own offsets, and the tank was centred again for the
extracted drain load (note 10). The table below holds high-gain S21 of the 30
samples from ``signoff run signoff/beilna.toml`` (row s21_mismatch, extracted
core).

.. list-table::
   :header-rows: 1

   * - corner
     - sigma
     - lowest, highest
   * - tt
     - 0.353 dB
     - 13.88, 15.26 dB
   * - ss_cold
     - 0.372 dB
     - 13.97, 15.42 dB
   * - ss_hot
     - 0.332 dB
     - 12.57, 13.88 dB
   * - ff_cold
     - 0.350 dB
     - 13.88, 15.24 dB

The spread at tt stays 0.003 dB over the 0.35 dB aimed at, after the six
attempts of section 3, while every sample lies at least 1.5 dB inside the
row. The remaining variance sits in Mref1 and Mbuf1, whose ratio of 8 is fixed
by the follower, and in M3, which cannot grow at the largest IBIAS of 200 uA.
