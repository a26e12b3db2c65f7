Headroom at ss_cold
===================

Seen
  The first operating point at ss_cold (1.14 V, -20 C) left three stacks
  short of the 0.1 V margin over V_dsat: M1 had 0.067 V, Mbuf1 0.061 V, and
  M7, the PMOS source of the cascode-reference bias, was in triode
  (-0.019 V). Run: ``signoff sim signoff/beilna.toml margins --corner ss_cold
  --schematic``.

Cause
  M2a (48 um) needed a large Vgs at 4 mA, which pulled the cascode node down
  to 0.38 V. V_d (0.22 V at ss_cold) was under Mbuf1's V_dsat plus 0.1 V.
  Mref2's Vgs with body effect plus V_d left M7 only its own V_dsat.

Fix
  M2a and M2b were widened to 72 and 216 um. The PMOS mirror was widened
  ten times at L = 0.5 um, Mbuf2, Mref2 and Mcb were doubled to lower
  Mref2's Vgs, and Mbuf1 with Mref1 were doubled to lower their V_dsat. Rcb
  sets V_d near 0.26 V. The margins below come from the same run on the
  netlists as committed, after the follower current was raised for IIP3
  (note 07).

.. list-table::
   :header-rows: 1

   * - stack
     - device
     - V_ds less V_dsat at ss_cold
   * - cascode
     - M1
     - 0.111 V
   * - cascode
     - M2a
     - 0.530 V
   * - follower output
     - Mbuf2
     - 0.585 V
   * - follower output
     - Mbuf1
     - 0.111 V
   * - follower reference
     - M6 (I_b1 source)
     - 0.366 V
   * - follower reference
     - Mref1, Mref2
     - 0.096 V, 0.232 V
   * - cascode-reference bias
     - M7
     - 0.101 V

The series drops at ss_cold are 10.8 mV in Rs and 26.0 mV in Rf, 37 mV ahead
of the cascode gate against a budget of 50 mV. Ld drops 26 mV, which only
lowers M2a's drain, where the margin is 0.53 V. Node c sits at 0.263 V and
node d at 0.248 V. Mref1 is 4 mV short of 0.1 V, but it is the reference
side of Mbuf1 at the same drain voltage, not a stack of its own.
