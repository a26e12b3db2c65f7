IIP3 under the stretch row
==========================

The stretch row asks for an IIP3 of at least -10 dBm at tt. The iip3 bench
applies two tones at 2.13 and 2.15 GHz and takes the worst of the two IM3
products. It runs at tt at -40 and -35 dBm available per tone, and a second
deck, iip3_large, at -30 dBm, so that the two run side by side. The locked
figure is taken at -40 dBm, the IM3 slope from -40 to -35 dBm is held
between 2.9 and 3.1 by an own row, and the two-tone figure at -30 dBm is
reported as the large-signal IIP3.

1. Schematic attempts
---------------------

The first attempts ran on the schematic at tt with tones of -30 dBm
(``signoff sim signoff/beilna.toml iip3 --corner tt``, before the macro was
drawn). They are listed below.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - IIP3 at -30 dBm
     - side effect
   * - 0
     - first cut, I_b2 near 0.85 mA, S21 15.5 dB
     - -11.40 dBm
     -
   * - 1
     - tank damping lowered from 0.7 to 0.56 kohm, S21 14.5 dB
     - -10.11 dBm
     - S21 12.7 dB at ss_hot
   * - 2
     - I_b1 raised from 100 to 125 uA, so I_b2 near 1.06 mA
     - -9.62 dBm
     - Z_out fell under 50 ohm, S22 -10.5 dB at ff_cold
   * - 3
     - R_L lowered from 150 to 110 ohm to bring Z_out back up
     - -9.83 dBm
     - S22 -12.3 dB at ff_cold

At -30 dBm per tone the drain carries 0.14 V per tone, and the follower
swings about 1.2 mA per tone into 50 ohm. IM3 was 54.5 dB under the tones
at the drain and 37.2 dB under them at the output, so the class-AB
follower sets the figure.

2. Level of the measurement
---------------------------

On the extracted macro the figure depends on the tone level. Run outside
the project on the first drawn macro at tt, it read -9.72 dBm at -45 and
-40 dBm per tone, -9.75 dBm at -35, -10.20 dBm at -30 and -11.43 dBm at
-25, with IM3 slopes of 3.00, 3.02, 3.17 and 3.36 dB/dB over those steps.
Fifth-order terms add to the third-order products above -35 dBm and lower
the extrapolated figure, so -30 dBm is past the weakly non-linear region
and the figure is now taken at -40 dBm.

The three transients take about 12 minutes together on this machine
(3.8 to 4.2 minutes of CPU each, ``signoff sim`` of commit 3779525). The
table below gives the single-transient checks that were made to shorten
them, each on the extracted macro at tt, run outside the project from the
bench's own deck. Only KLU kept the figure within 0.02 dB, and it is used.
A coarser step or a shorter settling time moved the figure by more than
that, so both stay as they were.

.. list-table::
   :header-rows: 1

   * - change to one transient
     - level
     - IIP3 moved by
     - CPU time
   * - none (1 ps step, 20 ns settling, default solver)
     - -40 dBm
     - reference, -9.790 dBm
     - 4.2 min
   * - KLU solver
     - -40 dBm
     - 0.00001 dB
     - 3.8 min
   * - 2 ps step
     - -35 dBm
     - +0.045 dB
     - 2.1 min
   * - 2 ps step
     - -30 dBm
     - +0.040 dB
     - 2.2 min
   * - 15 ns settling
     - -40 dBm
     - +0.030 dB
     - 3.9 min

On the schematic at tt, run the same way, the -40 dBm figure moved by
0.17 dB when the settling time was cut from 20 to 10 ns (at a 2 ps step),
and by 0.015 dB when it was raised to 40 ns. The 6 minutes asked for the
three transients are therefore not reached on this machine.

3. Attempts on the drawn macro
------------------------------

Every attempt is measured on the extracted macro in its package with
``signoff sim signoff/beilna.toml BENCH --corner CORNER`` at the corner
named beside each figure, on the commit in the first column. S21 is the
least of the 30 fixed-seed mismatch samples of the step bench over the
four corners, S22 the worst in band over high and low gain and the four
corners of the sparam bench, NF the worst high-gain figure of the noise
bench over the four corners, and power the startup bench's figure at tt,
which counts the feed's drop. The headroom comes from ``make margins`` on
the schematic at ss_cold. The attempts are listed below.

.. list-table::
   :header-rows: 1

   * - attempt, commit
     - change
     - IIP3 at -40 dBm, tt
     - IIP3 at -30 dBm, tt
     - IM3 slope, tt
     - S21, least sample
     - S22
     - NF
     - power, tt
   * - 0, 3779525
     - drawn macro after the headroom change of note 05 (design of dca00c7)
     - -9.79 dBm
     - -10.32 dBm
     - 3.008
     - 12.77 dB at ss_hot
     - -12.48 dB at ff_cold
     - 3.38 dB at ss_hot
     - 6.67 mW
   * - 1, 29a8a1c
     - I_b2 from 8 to 10 times I_b1 (Mbuf1 and Mbuf2 from 80 to 100 um),
       9 ohm rppd between the core's out and Cout
     - -8.40 dBm
     - -9.07 dBm
     - 3.048
     - 12.33 dB at ss_hot
     - -13.04 dB at ff_cold
     - 3.38 dB at ss_hot
     - 6.99 mW

Attempt 0 is the reference and counts as no attempt. Its S21, S22 and NF
come from the runs of note 05 on commit dca00c7 at ss_hot and ff_cold, the
corners where each was worst in the clean-clone run of commit bbe518b.
Attempt 1 was run at all four corners.

Attempt 1 meets both targets, at least -9 dBm at -40 dBm per tone and at
least -10 dBm at -30 dBm, and holds every constraint, so it is kept. The
follower current rises by 25 percent at the same current density, which
keeps vcasc, node c and every margin at ss_cold where they were (the
least is Mbuf1 at 0.107 V, and M7 keeps 0.125 V). The larger Mbuf2 and
Mbuf1 lower the follower's output impedance, and the series rppd (22 by
0.5 um, about 9 ohm) brings the impedance seen from RFOUT back, so S22
improved at ff_cold while the gain into 50 ohm fell by 0.25 dB at ss_hot.
The follower then swings a smaller share of its quiescent current per
tone, and IM3 at the output fell by 2.9 dB at -40 dBm. The gain step stays
between 11.59 dB (ss_cold) and 12.33 dB (tt) over every sample, the
follower_step overshoot is at most 0.87 percent (ff_cold), and the supply
rejection is at least 18.6 dB (ss_cold), each on the same commit. The
change was chosen from single transients on the schematic at tt, run
outside the project with an ideal 9 ohm resistor. Those read about 0.9 dB
higher at -40 dBm than the extracted macro, but moved by nearly the same
amount (1.35 against 1.39 dB).

Attempt 1 set I_b2 to ten times I_b1 and so broke the follower's required
I_b2/I_b1 = 8. Commit ac29425 corrects it without a new attempt, at the
same current and current densities. Mbuf1 and Mbuf2 stay at 100 um but
are drawn as 16 fingers of 6.25 um, Mref1 is one unit of two such fingers
(12.5 um, exactly an eighth of Mbuf1), Mref2 is 18.75 um in three
fingers, and M6 grows from 56 to 70 fingers, which raises I_b1 from about
120 to 150 uA. An operating point of the margins deck at ss_cold on the
schematic, run outside the project, gives I_b1 151.5 uA and I_b2 1.203 mA
against 121.1 uA and 1.201 mA with the ratio of 10. The figures of that
commit on the extracted macro are listed below, each from ``signoff sim
signoff/beilna.toml BENCH --corner CORNER --out build/run/NAME``
(NAME is the bench and corner, and iip3_ratio8 and iip3_large_ratio8 for
the two-tone pair, run side by side).

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - attempt 1, 29a8a1c
     - commit ac29425
   * - IIP3 at -40 dBm
     - tt
     - -8.40 dBm
     - -8.28 dBm
   * - IIP3 at -30 dBm
     - tt
     - -9.07 dBm
     - -8.96 dBm
   * - IM3 slope
     - tt
     - 3.048
     - 3.048
   * - S21, least of 30 samples
     - ss_hot
     - 12.33 dB
     - 12.34 dB
   * - worst S22 in band
     - ff_cold
     - -13.04 dB
     - -12.90 dB
   * - NF, high gain
     - ss_hot
     - 3.38 dB
     - 3.35 dB
   * - power
     - tt
     - 6.99 mW
     - 7.03 mW
   * - gain step over every sample
     - ss_cold, tt
     - 11.59 dB, 12.33 dB
     - 11.57 dB, 12.30 dB
   * - follower_step overshoot
     - ff_cold
     - 0.87 percent
     - 0.83 percent

The attempt 1 column repeats the table above, whose runs came before the
supply feed was resized (section 4), while commit ac29425 includes the
resized feed. The least S21 sample at the other corners is 13.94 dB (tt),
13.65 dB (ss_cold) and 14.15 dB (ff_cold). The power rises by the 30 uA
added to I_b1. The headroom at ss_cold is in note 05, where Mbuf1 keeps
0.112 V. The supply rejection was not rerun.

4. What is left
---------------

One attempt on the drawn macro met both targets, so no second was made,
and the stretch row is met. The least S21 sample at ss_hot lies 0.34 dB
above the 12 dB that the attempts had to keep, on signoff's default seeds
alone, which says nothing of other seeds. Splitting the -30 dBm level into
its own deck (commit 3b02cb3) keeps the longest bench near 9 minutes of CPU
instead of 12. The figures of the clean-clone CI run are in the README.
