Verilog-A model from the circuit's structure
============================================

model/beilna.va replaces the two-port of note 13, which matched the
transistors at 2.14 GHz alone, with the circuit's own parts. It is fitted at
each corner by the model bench (beilna_meas/model_bench.py) from block runs
on the extracted macro in its package, and then simulated in the same
fixture, so that every row compares the model with the extracted macro of
the same run.

1. Structure
------------

The model's parts are listed below. In each gain mode the signal path is
the PCSNIM input, a transconductance into the drain tank, and the follower.

.. list-table::
   :header-rows: 1
   :widths: 16 46 38

   * - part
     - model
     - stands for
   * - input
     - r_in, l_in and c_in in series from RFIN to LS_RTN
     - Cin, Lg, Cex with Cgs, and the degeneration that Ls adds
   * - gain
     - gm times V(c_in), from the tank to LS_RTN, and gm_dump times
       V(c_in), from VSS to LS_RTN
     - M1 and the steering pair, whose current returns through Ls and its
       pad; in low gain three quarters of it come from the dump's decap
   * - tank
     - r_t, l_t and c_t in parallel to VSS, l_t held at Ld's 5 nH
     - Ld, Cd, Rdamp and the drain's load
   * - follower
     - v_lim tanh(V(tank) / v_lim) plus the supply path, behind r_out and
       c_out in series, with tau_f dI_out/dt drawn from the tank
     - the QFG follower, Rout and Cout, and the follower's Cgs, which lets
       the output current pull its gate
   * - VDD pin
     - r_s, then c_hf, r_d with c_bulk, and r_f with c_f, each to VSS
     - Rs, the damped decap and the RF filter section
   * - supply path
     - four second-order sections from V(chip) to the follower, their
       poles shared by the modes
     - vdd_rf through the tank and Cc1, and the die's ground bounce acting
       on M1, as they reach the output
   * - supply current
     - idd, k_drive times the mean square of V(tank), k_swing times that of
       the limited swing, and g_dd (V(chip) - v_chip0), drawn from the chip
       node to VSS
     - the mirror, cascode and follower currents, the input stage's and the
       class-AB follower's rise under drive, and the supply's slope
   * - IBIAS
     - r_bias, or r_switch (250 ohm) with EN low
     - the M3 diode, or the IBIAS switch of the power-down mode

GAIN_HI and EN each set a weight from a tanh of the pin's voltage against
vdd0 / 2. GAIN_HI blends the two parameter sets, the series capacitors by
their elastance. With EN low the gain, the supply path and the supply
current go to zero, the VDD pin draws i_off, and IBIAS sees r_switch to
VSS. The bench takes both from an operating point of the transistors with
EN low and the reference driven (11.2 nA and 62.6 ohm at tt), and prints
the off current of the transistors and of the model. EN is the 8th pin of
model/beilna_model.spice, and tests/cases/model_off.spice checks the off
state on the model alone: no gain and the card's i_off.

M1's current returns through LS_RTN, so it flows through the LS_RTN wire
and degenerates the input there, as in the transistors. With the tank
current returned to VSS instead, the model matched S11 and S21 at the die's
pads, but its transient gain from the board's 50 ohm source sat about
0.4 dB under the transistors' in high gain at tt, because the degeneration
of the VSS wires was then in r_in for that drive too. With the tank's share
alone on LS_RTN, the low-gain gain from the board sat 0.39 dB under the
transistors' at tt, and with the dump's share added it sits 0.21 dB under.
The output current's pull on the tank is the subject of note 32, and the
form of every reactive term is the subject of note 31.

2. Fit
------

The bench runs the decks below at each corner, each on one ngspice thread.
The transistor runs use the extracted macro through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with benches/surroundings.spice around it.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - deck
     - on
     - runs
   * - fit_small
     - transistors
     - operating point, .sp from 1 to 4 GHz in 10 MHz steps in each mode,
       ports on the die's RFIN and RFOUT against VSS
   * - fit_supply
     - transistors
     - .ac from the supply source, 10 MHz to 10 GHz at 50 points a decade,
       RFIN's 50 ohm on the board, in each mode: the output, the VDD pad's
       voltage and its current
   * - fit_drive
     - transistors
     - a 2.14 GHz tone from the board's 50 ohm, quiet for 8 ns, then each
       level held 16 ns (-40, -27 to -6 dBm in 3 dB steps in high gain;
       -40, -15 to 0 dBm in low gain), at most T/64 a step; each level's
       output and mean supply current are taken over its last 8 periods
   * - first_small, first_supply
     - model, first card
     - the same .sp and .ac on a card without gain, which give the
       package's return path from LS_RTN and the model's on-chip supply
   * - model_small, model_supply, model_drive
     - model
     - the three transistor runs on the fitted card

The parameters come from those runs in the order below.

1. The VDD pin's network is fitted to the pin's impedance in both modes at
   once, on the log of the impedance, with g_dd per mode (the card takes
   their mean). It lies within 0.21 dB of the transistors at every corner.
2. The input, tank and output are fitted in four passes. The input's R, L
   and C are fitted over 1.5 to 3 GHz to the pad's impedance less the
   return path, which carries M1's current as well, (gm + gm_dump) / (j w
   c_in) times the input's. The tank's gm / c_in, centre and Q are fitted
   to |S21| over 1 to 4 GHz with the model's own port impedances. r_out,
   c_out and tau_f come from S22 over 1.5 to 3 GHz with that tank. M1 is
   the same in both modes and all of its current reaches the tank in high
   gain, so gm_dump is zero there, and in low gain it makes up high gain's
   (gm + gm_dump) / c_in.
3. The supply path is a vector fit with eight poles shared by the modes,
   to the transistors' output over the model's on-chip supply and output
   divider, each point weighted by its inverse magnitude. The poles are
   held within 30 GHz.
4. v_lim is set so that the tanh compresses by 1 dB at the transistors'
   input P1dB, interpolated between levels. The tank's swing at a level is
   the -40 dBm level's output scaled by the EMF, over the output divider,
   so the transient's time-step error cancels.
5. idd is the quiet start's current. k_drive and k_swing are fitted,
   neither below zero, to the extra current at the level nearest 1 dB of
   compression among those of 0.5 dB or more, and at the top level, the
   first weighing 30 times the second.

3. Attempts
-----------

The attempts at rows that the model missed while it was built are listed
below. Each was fitted from the extracted macro's block runs of ``signoff
sim signoff/beilna.toml model --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - change
     - row
     - corner
     - figure
   * - v_lim fitted at the level nearest 1 dB of compression among those of
       0.5 dB or more (low gain: -9 dBm, 0.62 dB), tank current to VSS
     - model_p1db_lg
     - tt
     - 1.34 dB (at most 1), missed
   * - v_lim set for 1 dB at the transistors' interpolated P1dB
     - model_p1db_lg
     - tt
     - 0.22 dB, met
   * - output as a series R, L and C over 2.0 to 2.3 GHz
     - every row (no fit)
     - ss_hot
     - bench stopped, note 32
   * - output as r_out and c_out with the tank's pull, tau_f
     - model_s22
     - ss_hot
     - 0.038, met

4. Figures
----------

The figures of the model rows at each corner are listed below, high gain
first, then low gain. Each is the difference between the model and the
extracted macro of the same run, from ``signoff sim signoff/beilna.toml
model --corner CORNER`` at commit 2cff29e.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S21 at 2.14 GHz (dB)
     - at most 1 dB
     - 0.172, 0.117
     - 0.018, 0.077
     - 0.013, 0.062
     - 0.263, 0.289
   * - S21, 2.11-2.17 GHz (dB)
     - at most 1 dB
     - 0.24, 0.20
     - 0.10, 0.15
     - 0.10, 0.14
     - 0.29, 0.34
   * - S21, 1.5-3 GHz (dB)
     - at most 1 dB
     - 0.34, 0.42
     - 0.37, 0.40
     - 0.40, 0.42
     - 0.30, 0.43
   * - S11, 2.11-2.17 GHz
     - at most 0.1
     - 0.031, 0.016
     - 0.027, 0.017
     - 0.029, 0.018
     - 0.027, 0.013
   * - S22, 2.11-2.17 GHz
     - at most 0.1
     - 0.034, 0.035
     - 0.037, 0.037
     - 0.038, 0.036
     - 0.029, 0.032
   * - supply to output (dB)
     - at most 3 dB
     - 0.48, 0.37
     - 0.46, 0.31
     - 0.46, 0.29
     - 0.45, 0.41
   * - input P1dB (dB)
     - at most 1 dB
     - 0.08, 0.10
     - 0.15, 0.12
     - 0.02, 0.18
     - 0.03, 0.03
   * - current at rest (%)
     - at most 5 %
     - 0.02, 0.07
     - 0.02, 0.07
     - 0.02, 0.08
     - 0.02, 0.05
   * - current under drive (%)
     - at most 5 %
     - 0.41, 0.96
     - 0.12, 0.31
     - 0.11, 0.44
     - 0.54, 1.60

The model's own rows in the same runs are listed below.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - model S21, high gain (dB)
     - 11 to 18
     - 13.94
     - 13.99
     - 12.66
     - 13.92
   * - gain step (dB)
     - 9 to 15
     - 12.14
     - 11.77
     - 11.84
     - 12.10

The whole ``signoff sim`` of the model bench, extraction included, took
188, 202, 171 and 163 s of CPU at tt, ss_cold, ss_hot and ff_cold on this
machine while other benches ran beside it, within the 5 minutes a corner of
the bench's budget. The transistors' stepped drive takes most of it.

In a copy of the project with tests/faults/damping_resistor_not_rescaled.patch
applied and the GDS rebuilt, the same bench at tt fitted the model to the
extracted macro's 5.88 dB and printed 5.79 dB for the model's own S21, so
model_gain (at least 11 dB) catches the fault. Every other model row held
in that run.

5. What the model leaves out
----------------------------

The model makes no noise, and its S12 is zero. Its compression is one tanh
per mode, so the transistors' sharper knee shows above P1dB (in high gain
at tt the model's gain at -6 dBm is 2 dB above the transistors'). The
supply current follows two mean squares, so its rise is right at the two
fitted levels and only near them elsewhere. The supply reaches the output
through the fitted path alone, which holds for the package of
benches/surroundings.spice. The input impedance does not change with EN,
and the model has no wake-up. All of its DC current returns through VSS,
where M1's returns through LS_RTN in the transistors.
