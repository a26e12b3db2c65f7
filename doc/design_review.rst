=====================================
beilna design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part
in it, working from the requirements and the plan alone. The table below
keeps each finding, its severity, the change it caused and the test or run
that covers it. Findings 9 and 10 came from a second reading of the plan, findings 11
to 15 from a review of the first circuit and of the plan for the drawn
core, the model and the logic, and findings 16 to 25 from a review of the
signed-off macro and of the plan for drawing all of it in its package.
Findings 19, 21 and 22 belong to the model and power-down work that followed
the lean macro. Findings 26 to 30 came from a review of the plan for the
differential variant, beilna_diff, which is built as a schematic. Findings 31 to 40 came from a review of the drawn macro and of the
plan for a lean macro, and one (40) from running the iip3 deck at four more
tone levels.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The follower with a PMOS diode load and two stacked reference diodes
       needs about 1.37 V at tt and 1.5 V at ss_cold, so Mbuf2 leaves
       saturation and I_b2 collapses.
     - high
     - R_L is an rppd and the cascode reference mirror is in its
       low-voltage form, with node c at V_d near 0.26 V. Headroom is closed
       at ss_cold with short devices.
     - margins bench at ss_cold (doc/notes/05-headroom-ss-cold.rst); rows
       s21, s22 and function at ss_cold
   * - 2
     - The planned decap (158 pF, C_bulk = 4 C_hf) peaks 3.8 dB with the
       bond wire, 4.7 dB at the worst passive corner.
     - high
     - A series rppd of about 2 ohm ahead of 200 pF, a third of it behind
       R_d, damps the resonance.
     - rows decap_peaking and supply_rejection, every corner (supply bench)
   * - 3
     - VDD_chip reaches RFOUT through Ld, the cascode gate and R_L at up to
       +1.6 dB, which leaves 15 to 18 dB of rejection.
     - high
     - Cd returns to VDD_rf, and a second RC section (Rf, C_f) feeds Ld, Cd,
       the cascode gate and R_L.
     - row supply_rejection, every corner, worst of both modes
   * - 4
     - Driving qfg_follower alone through Cc1 into 50 ohm decays to 0 V, so
       overshoot against the final value is undefined, and a bench I_b1
       hides finding 1.
     - medium
     - follower_step runs on beilna_core with its own bias, steps the tank
       top by 10 mV with a 20 ps edge and loads node c with 50 ohm through
       1 nF.
     - row follower_stability, every corner
   * - 5
     - scikit-rf loads a Touchstone file cut at a line boundary, and
       np.interp holds its last point.
     - medium
     - The measurement code demands the deck's exact grid and never
       interpolates.
     - tests/test_touchstone.py: cut rows, cut mid-line, header only
   * - 6
     - Sizing the follower from equation 9 gives Z_out near 26 ohm and S22
       of -9.1 dB at ff_cold.
     - medium
     - Sized from equation 8 with g_m2, g_mb and C_gs kept.
     - rows s22 and s22_lg, every corner
   * - 7
     - In low gain M2b dumps 3 mA of RF current into VDD_chip and moves the
       step by up to 1.2 dB.
     - medium
     - M2b's drain has its own dump node (R_dump from VDD_chip, C_dump to
       VSS).
     - rows gain_step, gain_step_mismatch and function_step
   * - 8
     - The cascode headroom condition was written as
       V_gs(M1) + V_dsat(M2a) <= VDD.
     - low
     - It is VDD_rf - V_gs(M2a) >= V_dsat(M1) + 0.1 V.
     - margins bench at ss_cold (M1 margin)
   * - 9
     - The noise figure had no reference temperature. With the source
       resistor at 85 C, total noise over the source's own noise divides by
       a source 1.235 times noisier, so an amplifier of 4.8 dB would read
       4.2 dB at ss_hot.
     - high
     - The noise bench takes the source resistor's own noise out of the
       total and refers the rest to 4kT0Rs at 290 K.
     - rows nf and nf_reference (a matched 6 dB pad at the corner's
       temperature must read 1 + 7 T/290 within 0.02 dB), every corner
   * - 10
     - The drain rings at 2.14 GHz against its own capacitance, so a
       reference taken 0.2 ns after the edge sits near the ring's first
       peak, and a follower with 40 percent overshoot would read 4 percent.
     - medium
     - follower_step divides node c's change by the drain's change at the
       same instant and takes peak and reference on that ratio.
     - row follower_stability, every corner
   * - 11
     - High-gain S21 spreads with a sigma of 0.67 dB over 30 mismatch
       samples at tt, and the lowest sample at ss_hot is 11.6 dB. M3, a
       1.5 um reference for the 1:80 mirror into M1, holds half the
       variance, and M4, which sets I_b1, most of the rest.
     - medium
     - The variance is split instance by instance with the kit's mm_ok.
       M3 and M4 are widened on M1's finger, with IBIAS raised to 200 uA.
     - row s21_mismatch (high-gain S21 of every sample, every corner, on
       the extracted core); doc/notes/08-mismatch-split.rst
   * - 12
     - Once the core is extracted, a probe of
       v(xdut.xcore.xfollower.node_a) no longer exists, so the startup
       bench fails at every corner.
     - high
     - node_a is a port of beilna_core and a net of beilna. The startup
       bench reads R_L from a replica of its own, and margins runs from a
       design configuration on the schematic only.
     - rows power, startup, quiet and follower_share on the extracted
       core, every corner
   * - 13
     - With the gain logic inside the macro, a bench that starts from an
       operating point cannot clock its flops, so the step reads 0 dB.
     - high
     - netlists/beilna.spice stays the analog macro with a static GAIN_HI,
       which every small-signal bench drives. The routed beilna_ctrl joins
       it in netlists/beilna_top.spice, which the transient bench alone
       uses.
     - rows gain_step, core_step and s21 on beilna; rows function_tt,
       function and function_step on beilna_top, every corner
   * - 14
     - The logic adds two to three clock periods and the gate filter about
       25 ns, so the transient windows would read mid-transition.
     - high
     - The transient bench first released RST_N at 5 ns, raised GAIN_HI
       at 95 ns and read its windows at 84 to 94 ns and 175 to 185 ns,
       each at least 3 T + 30 ns after its event. With the power-down mode
       it releases RST_N at 1 ns, waits for EN and the wake-up, and reads
       its windows at 250 to 260 ns and 300 to 310 ns, the second 80 ns
       after GAIN_HI rises (finding 21).
     - rows function_tt, function and function_step on beilna_top, every
       corner; doc/notes/14-logic-timing.rst
   * - 15
     - The kit's cap_cmim takes its top plate as its first pin and LVS
       keeps the plates apart, while the first schematic named node a first
       for Cbat and the drain first for Cc1.
     - medium
     - Each cap_cmim instance names its top-plate net first (node b for
       Cbat, the Mbuf2 gate for Cc1, the gate for Cex), as drawn.
     - LVS of signoff/beilna_core.toml
   * - 16
     - Every bench tied VSS to an ideal ground. With 0.25 nH and 0.125 ohm
       in a common ground, S21 at ss_hot fell from 13.14 to 12.36 dB and the
       least K from 257 to 4.07, and one 1 nH wire gave K 1.86 at ff_cold.
     - high
     - benches/surroundings.spice puts every pad on a 1 nH, 0.5 ohm bond
       wire, Ls's return on its own pad, and the die's VSS on six wires.
       Every bench, the model bench included, uses it.
     - every row in the package at every corner; the sensitivity runs of
       doc/notes/15-package-ground.rst (``make sensitivity``)
   * - 17
     - In the package the decap's return current moves the die's VSS, and
       with a common ground and both ports on the board supply rejection
       at tt falls to 6.6 dB.
     - high
     - RFOUT's load sits on the die's VSS and RFIN's source on the board,
       decap peaking is read across the decap, and the die's VSS has six
       ground wires, because three left 13.3 dB on the extracted macro.
     - rows supply_rejection and decap_peaking, and macro_supply_rejection
       of signoff/beilna_macro.toml, every corner
   * - 18
     - With the macro one extracted cell, probes below its pins break the
       supply and startup benches, and follower_step would fall back to a
       schematic core.
     - high
     - vdd_chip and node_a are pins of beilna_macro, and beilna_core stays
       listed with its layout key beside it.
     - rows of the supply and startup benches on the extracted macro;
       follower_stability and core_area on the extracted core
   * - 19
     - The model is exact at 2.14 GHz only, and wrong over frequency, supply
       ripple, drive and mode.
     - medium
     - model/beilna.va takes the circuit's structure: a series R, L and C
       input, a transconductance into a parallel RLC tank, the tanh where
       the transistors compress, the follower's resistance with Cout, the
       VDD pin network, a supply path to the output, a supply current per
       mode and drive, and EN's off state. The model bench fits it at each
       corner from block runs on the extracted macro in its package, and
       compression against a small-signal transient at the same step
       (doc/notes/30-model-structure.rst).
     - the model's own rows over 1.5 to 3 GHz, S11 and S22 in band, supply
       to output over 10 MHz to 10 GHz, input P1dB and supply current, at
       every corner in each mode
   * - 20
     - The area figure covered the core alone, about 8 percent of the macro,
       and the nets around it carried no wire or plate parasitics.
     - medium
     - layout/macro.py draws the whole macro less its inductors, signoff
       extracts it, and its area is reported beside the core's. The kit's
       MIM limits moved Cin and Cout to plate pairs and C_hf to thirteen
       plates (doc/notes/17-macro-mim-limits.rst).
     - every macro row on the extracted macro; row macro_area; DRC and LVS
       of signoff/beilna_macro.toml
   * - 21
     - Opening the tran windows after a wake-up of up to 1 us would stretch
       the tran bench about sixfold.
     - medium
     - The wakeup bench measures the wake-up on beilna without an RF tone.
       Rg was halved to about 2 kohm, so the slowest corner wakes in about
       210 ns, and the tran bench on beilna_top opens its windows at fixed
       times after that with about 50 ns to spare and stops at 430 ns.
     - rows off_current and wakeup at every corner; the tran rows; the CI
       wall time of the clean-clone run (README section 1)
   * - 22
     - A planted fault that leaves out the PMOS pull-up is invisible, and an
       off row on VDD alone hides the reference current.
     - medium
     - Msw, from IBIAS to VSS, is the switch that acts, and no pull-up was
       needed. Two small clamps hold vcasc and ib1 at VSS, because their
       leakage kept the follower's devices conducting at the hot crossing
       (doc/notes/35-off-leakage-hot-crossing.rst). The off current is read at the VDD pin with the 200 uA
       reference still driven, and the bench also prints the current
       through Msw and its on-resistance. The datasheet states that the
       reference returns to VSS through Msw.
     - row off_current at every corner; the fault ibias_switch_left_out,
       caught by it
   * - 23
     - The plan put Cin's bottom plate on RFIN while the schematic named
       RFIN first, which is the top plate.
     - medium
     - Each MIM of netlists/beilna_macro.spice names its top-plate net first
       (lg_in for Cin, out_rs behind the output resistor for Cout, drain for
       Cd), as drawn.
     - LVS of signoff/beilna_macro.toml and signoff/beilna.toml
   * - 24
     - M3 was a lone finger without dummies, the PMOS row had a dummy on one
       side of M5 only, and 63 percent of the core's box was empty.
     - low
     - M3 sits in M1's row between dummies, and the PMOS mirror is two rows
       in one NWell with dummies on both sides of M5. The core went from
       15,407 to 8,482 um2.
     - rows s21_mismatch and core_area; doc/notes/18-core-repairs.rst
   * - 25
     - The README claimed every mismatch sample at least 1.5 dB inside the
       S21 row, which 100 seeds that CI does not use contradict.
     - low
     - The README and datasheet give each spread with the run and seeds that
       made it, and no wider claim.
     - the README and datasheet
   * - 26
     - Each half at two thirds of beilna's current, with M1 and the steering
       pair scaled and C_T kept, gives Sdd21 10.46 dB at ss_hot, under the
       11 dB row, because C_T was kept while g_m fell.
     - high
     - Each half near five sixths of beilna's current (M1 95 um), Cex 21 um
       and Lg 4.6 nH so that C_T shrinks with g_m. beilna's supply and Rf are
       kept, because every stack holds 0.1 V at ss_cold with 62.7 mV of drop.
     - rows sdd21, nf and power of signoff/beilna_diff.toml at every corner
       (13.00 dB, 3.59 dB at ss_hot, 11.28 mW at tt); make diff-margins;
       doc/notes/38-differential-variant.rst
   * - 27
     - A 0.5 dB imbalance row on every sample fails with beilna's spread: an
       imbalance sigma of 0.32 dB passes all of 30 samples in about 3 percent
       of runs.
     - high
     - The two followers' reference stacks share one ib1, so only Mbuf1
       against Mbuf1 unbalances them, and the steering pair is drawn at
       0.26 um, which halved the low-gain imbalance. The variance of one half
       is split instance by instance with mm_ok.
     - rows amplitude_imbalance, phase_imbalance and mode_conversion (both
       modes) on 30 fixed-seed samples at every corner;
       doc/notes/37-diff-mismatch-split.rst and
       doc/notes/38-differential-variant.rst
   * - 28
     - The differential current never passes through the LS_RTN wire, so the
       1 nH that beilna counts as part of Ls is missing in differential
       mode, and the common-mode input loop resonates near the band.
     - high
     - Ls_p and Ls_n hold all of the differential degeneration (1.5 nH, Q
       10), and the LS_RTN wire carries the common-mode current alone.
     - rows sdd11, sdd11_lg, k_differential and k_common (both modes) at
       every corner; the common-mode K is least at 1.95 GHz at tt and
       1.87 GHz at ss_hot (sparam bench on commit 2ba2f11, schematic)
   * - 29
     - Identical halves give Scd21 of exactly zero and no imbalance, and a
       differential noise figure that counts one source resistor is off by
       the other's noise.
     - medium
     - The balance and supply rows read the mismatch samples, Scd21 is
       floored 100 dB below Sdd21, the imbalance is printed as a magnitude,
       and the noise bench refers both source resistors to 4 k T0 (100 ohm).
     - tests/test_fourport.py (balanced thru, balanced pad, known imbalance
       in both orders, swapped P and N ports, cut and wrong-port files); row
       nf_reference on a balanced pair of matched 6 dB pads
   * - 30
     - The plan reused beilna's blocks and resized them as well, which cannot
       both hold, and a listed parent would hide a leaf's later layout.
     - medium
     - The differential stage and the follower are files of their own
       (diff_stage, diff_follower), and beilna's netlists are unchanged.
       signoff/beilna_diff.toml lists leaf cells alone.
     - beilna's three configurations rerun unchanged in CI; the cell list of
       signoff/beilna_diff.toml
   * - 31
     - The macro held 172,330 um2 of MIM, 98.6 percent of the kit's
       recommended total for a whole chip (MIM.gR), while in the package the
       supply rejection is set by the ground bounce, not by the decap.
     - high
     - The decap was resized for damping alone: 12 plates (2 C_hf, 4 C_bulk,
       5 C_f, 1 C_dump), and the macro redrawn around them.
     - rows macro_mim_area (at most 87,400 um2) and macro_area (at most
       180,000 um2); supply_rejection and decap_peaking at every corner;
       doc/notes/25-supply-for-the-package.rst
   * - 32
     - IIP3 fell to -10.20 dBm at tt once the macro was extracted, with no
       attempt on the drawn macro and 5 mW of the power budget unused.
     - medium
     - Three recorded attempts on the follower, with the other rows'
       margins named.
     - row iip3; doc/notes/07-iip3-stretch.rst
   * - 33
     - The input match holds the RFIN and LS_RTN wires, and S11 moved by up
       to 6 dB when the wires were varied, but no pad order was given.
     - medium
     - The pad order (a VSS pad between RFIN and LS_RTN, VDD beside a VSS
       pad) with its reason in the README's package table.
     - ``make sensitivity``; doc/notes/15-package-ground.rst
   * - 34
     - The die's VSS pad count was chosen with the 2 ohm feed and not
       counted again.
     - low
     - The count was taken again on the resized feed.
     - ``make sensitivity`` pad-count variants; supply rows at every corner
   * - 35
     - Rs three times as long drops 50.8 mV with Rf at 5.4 mA and takes M7
       and M1 under 0.1 V over V_dsat at ss_cold.
     - high
     - Rs and Rf sized from their drop at ss_cold at 7.5 mA (9 mW), and
       M7's margin restored before Rs grew.
     - ``make margins`` at ss_cold; doc/notes/05-headroom-ss-cold.rst
   * - 36
     - The split first checked (3, 5, 3 and 1 plates) gave C_bulk 1.67
       times C_hf, and three C_hf plates at twice take 13 plates.
     - medium
     - The split 2, 4, 5 and 1.
     - ``make supply-sweep``; row macro_mim_area
   * - 37
     - With the smaller decap the vdd_rf path comes within a few dB of the
       bounce term, and in phase the two give 14.4 dB by a lumped estimate.
     - medium
     - The supply bench prints the bounce term (bounce_db) and the vdd_rf
       term (rf_supply_db) beside the rejection, and the target of 18 dB is
       taken on the extracted macro.
     - rows supply_rejection and macro_supply_rejection at every corner
   * - 38
     - Limits of 12.5 dB on every S21 sample and 3.4 dB on NF for the
       linearity attempts could fail on the decap change alone.
     - medium
     - Every sample at least 12 dB and NF at most 3.5 dB.
     - rows s21_mismatch and nf; doc/notes/07-iip3-stretch.rst
   * - 39
     - Sensitivity runs that scale every wire together keep the VSS to VDD
       ratio, skip the corners where the rejection is lowest and have no
       coupling.
     - medium
     - Opposite VDD and VSS variants, coupled wires in both pad orders, the
       supply bench at the four corners.
     - ``make sensitivity``; doc/notes/15-package-ground.rst
   * - 40
     - At -30 dBm per tone the iip3 bench is past the follower's weakly
       non-linear region (IM3 slope 3.17), and its comment had the sign of
       the fifth-order terms wrong.
     - medium
     - IIP3 taken at -40 dBm per tone, the slope against a level 5 dB
       higher held within 0.1 of 3, the -30 dBm figure reported.
     - rows iip3, iip3_slope and iip3_large

2. Run-time estimate
====================

The budget reviewer estimated about 200 bench runs per sign-off, most of them
the 120 mismatch samples of the step bench, from assumed step costs. The
measured CI time is given in the README.
