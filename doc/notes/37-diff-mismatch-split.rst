Balance of beilna_diff under mismatch
=====================================

beilna_diff shares one bias_mirror between its halves, and both followers'
reference stacks (Mref2 and Mref1) sit in parallel on its one ib1 node. A
mismatch in either stack therefore moves I_b2 in both followers alike and
leaves the balance alone. One half's gain is set on its own by M1 against the
shared M3, by the follower's Mbuf1 and Mbuf2, and by the half's passives. No
device was enlarged for the high-gain balance. Mbuf1 and Mbuf2 keep beilna's
100 um in 16 fingers, and M1 is 95 um in 19 fingers. In low gain the split of
the steering pair sets a half's gain as well, and that pair was later drawn
at twice its length for the low-gain imbalance, which this split does not
cover (doc/notes/38-differential-variant.rst, section 2).

The output's imbalance must stay within 0.5 dB and 3 degrees on every one of
the 30 fixed-seed samples. The imbalance is budgeted at a sigma of 0.17 dB,
which leaves at most 0.014 dB² of variance in each half beyond what the shared
mirror gives both. Every figure below is from the schematic netlists of commit
f9b047b, at tt, in high gain and at 2.14 GHz. Unless another command is named,
it comes from ``signoff sim signoff/beilna_diff.toml balance --corner tt
--samples 30``, run in a scratch copy of the project holding the change stated.

1. Figures
----------

With ports 1 to 4 on RFIN_P, RFIN_N, RFOUT_P and RFOUT_N, the imbalance of a
sample is r = -b_P / b_N, where b_P = S31 - S32 and b_N = S41 - S42. The
amplitude imbalance is 20 log10 \|r\| and keeps its sign, and the phase
imbalance is the angle of r. Sdd21 is the mixed-mode gain in dB. Variances are
taken about the mean of the samples.

Every run ended with an import error, because the post script of the balance
bench (beilna_meas.post_diff) was not yet in place. The figures were read from
the hg.dat file that the deck writes in each sample's folder.

The full run gives the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - variance
     - sigma
     - samples
   * - amplitude imbalance
     - 0.0067 dB²
     - 0.082 dB
     - largest 0.21 dB
   * - phase imbalance
     - 0.087 deg²
     - 0.29 deg
     - largest 0.60 deg
   * - Sdd21
     - 0.086 dB²
     - 0.294 dB
     - 13.92 to 15.16 dB

2. Method
---------

Each instance in turn was given ``mm_ok=0``, and a copy of it was placed on the
next line with its mismatch on and every terminal on vss, as in note 08
(High-gain S21 under mismatch). The copy takes the draws that the instance
would have taken, so every later instance keeps its own and the samples stay
the same samples. diff_follower is
placed twice, so the scratch copy gave Xfollow_p a subcircuit of its own name
with the same contents, and only that one was edited. With the renamed
subcircuit alone the 30 samples repeat the full run byte for byte.

The copy was checked on the expanded netlist (ngspice ``listing e``) of all 30
samples, for M1p, Cd_p, Rdamp_p, Rgp, M3 and the P follower's Mref1 and Cc1.
Every other instance's drawn w, l, delvto, factuo, capacitor scale and resistor
nsmm values equal those of the full run, and the copy's equal those of the
instance in the full run. With the instance and its copy swapped, so that the
copy carries the real nodes, the S-parameters repeat the full run to 2e-7
relative, which is the solver's rounding for another device order. With
``mm_ok=0`` alone on Cd_p, every later passive of the top level took other
draws and the imbalance variance read 0.0085 dB² in place of 0.0067 dB².

The kit's cap_cmim takes its nominal area with ``mm_ok=0``. rppd and rhigh
draw nsmm_rsh, nsmm_w and nsmm_l, each a number of standard deviations, as
gauss(1, 1, 1). Their mean is therefore 1 rather than 0, and ``mm_ok=0`` sets
all three to exactly 1. A resistor turned off
therefore sits at the mean of its own draws. No element draws a random number
with ``mm_ok=0``.

Two figures are given for each instance. The share, as in note 08, is the full
variance less the variance with the instance off. The own term is the variance
over the samples of the change that turning the instance off makes. The share
also holds twice the covariance of that change with every other draw, and in
30 samples this cross term is large for the imbalance. The two halves enter
the imbalance with opposite signs, and in these 30 samples the delvto draws of
the two Mbuf1 correlate by 0.26, so the share of the whole P half reads
negative while its own term is 0.0065 dB². The own term is free of cross terms
and is the figure held against the budget.

3. Split of the P half
----------------------

The table below holds each instance of the P half, in dB² (phase in deg²),
rounded to 0.0001.

.. list-table::
   :header-rows: 1

   * - mismatch off
     - imbalance share
     - imbalance own
     - phase own
     - Sdd21 share
     - Sdd21 own
   * - none (full run, variance)
     - 0.0067
     -
     - 0.0866
     - 0.0862
     -
   * - Mbuf1
     - -0.0017
     - 0.0070
     - 0.0187
     - 0.0087
     - 0.0017
   * - Rdamp_p
     - -0.0007
     - 0.0006
     - 0.0000
     - 0.0023
     - 0.0001
   * - M1p
     - 0.0005
     - 0.0005
     - 0.0037
     - -0.0022
     - 0.0002
   * - RL
     - -0.0004
     - 0.0001
     - 0.0008
     - 0.0000
     - 0.0000
   * - Rb2
     - -0.0001
     - 0.0001
     - 0.0000
     - -0.0004
     - 0.0000
   * - Rgp
     - -0.0002
     - 0.0000
     - 0.0001
     - 0.0001
     - 0.0001
   * - Rout_p
     - -0.0002
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
   * - Mbuf2
     - 0.0001
     - 0.0000
     - 0.0150
     - -0.0001
     - 0.0000
   * - Cd_p
     - 0.0000
     - 0.0000
     - 0.0069
     - 0.0000
     - 0.0000
   * - M2ap
     - 0.0000
     - 0.0000
     - 0.0021
     - 0.0000
     - 0.0000
   * - Cexp
     - 0.0000
     - 0.0000
     - 0.0002
     - -0.0001
     - 0.0000
   * - Mref1
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0186
     - 0.0069
   * - Mref2
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0003
     - 0.0000
   * - M2bp, Cc1, Cbat, Rb1, Cin_p1, Cin_p2, Cout_p1, Cout_p2
     - 0.0000 each
     - 0.0000 each
     - 0.0001 or less
     - 0.0000 each
     - 0.0000 each
   * - sum of the P half's instances
     - -0.0028
     - 0.0083
     - 0.0476
     - 0.0272
     - 0.0092
   * - every instance of the P half at once
     - -0.0009
     - 0.0065
     - 0.0283
     - 0.0272
     - 0.0093

Mbuf1 carries most of the half's imbalance. Mref1 and Mref2 carry none of it,
although Mref1 holds 0.0069 dB² of Sdd21's variance, because both references
move the shared ib1. The phase comes from Mbuf1, Mbuf2, the tank's Cd and the
input stage. The single own terms add to 0.0083 dB², more than the half's
0.0065 dB², because the draws within one half also cross in 30 samples.

4. The N half and the shared mirror
-----------------------------------

Every instance of the N half and of bias_mirror was split the same way. The
table below holds the N half's main instances, bias_mirror and the sums.

.. list-table::
   :header-rows: 1

   * - mismatch off
     - imbalance share
     - imbalance own
     - phase own
     - Sdd21 share
     - Sdd21 own
   * - Mbuf1 (N follower)
     - 0.0002
     - 0.0061
     - 0.0161
     - 0.0055
     - 0.0014
   * - Rdamp_n
     - -0.0008
     - 0.0007
     - 0.0000
     - 0.0013
     - 0.0002
   * - M1n
     - 0.0007
     - 0.0007
     - 0.0029
     - -0.0006
     - 0.0003
   * - Mbuf2 (N follower)
     - 0.0000
     - 0.0000
     - 0.0168
     - 0.0002
     - 0.0000
   * - Cd_n
     - 0.0000
     - 0.0000
     - 0.0075
     - 0.0000
     - 0.0000
   * - Mref1 (N follower)
     - -0.0001
     - 0.0000
     - 0.0000
     - 0.0044
     - 0.0040
   * - sum of the N half's instances
     - 0.0001
     - 0.0077
     - 0.0465
     - 0.0111
     - 0.0061
   * - every instance of the N half at once
     - 0.0003
     - 0.0075
     - 0.0449
     - 0.0114
     - 0.0056
   * - M3
     - 0.0001
     - 0.0000
     - 0.0001
     - 0.0507
     - 0.0338
   * - M4
     - -0.0002
     - 0.0000
     - 0.0000
     - 0.0198
     - 0.0152
   * - M5, M6, M7, Mcb, Rcb
     - 0.0000 each
     - 0.0000 each
     - 0.0000 each
     - -0.0007 to 0.0012
     - 0.0002 or less
   * - every instance of bias_mirror at once
     - -0.0001
     - 0.0000
     - 0.0001
     - 0.0664
     - 0.0541
   * - both halves at once
     - 0.0067
     - 0.0067
     - 0.0866
     - 0.0332
     - 0.0202
   * - both halves and bias_mirror at once
     - 0.0067
     - 0.0067
     - 0.0866
     - 0.0862
     - 0.0862

With both halves off no imbalance remains, so the shared mirror, the supply
network, power_down and gain_drv give none. With bias_mirror off as well no
Sdd21 spread remains. M3 and M4 set most of Sdd21's spread and none of the
balance.

5. With 300 samples
-------------------

The 30-sample set reads the imbalance low, because of the cross term between
the halves. The main figures were therefore repeated with ``signoff sim
signoff/beilna_diff.toml balance --corner tt --samples 300``, whose first 30
samples are those above, and are listed below.

.. list-table::
   :header-rows: 1

   * - mismatch off
     - imbalance variance
     - imbalance own
     - Sdd21 own
   * - none (full run)
     - 0.0124
     -
     -
   * - every instance of the P half
     - 0.0074
     - 0.0059
     - 0.0078
   * - every instance of the N half
     - 0.0059
     - 0.0074
     - 0.0070
   * - Mbuf1 (P follower)
     - 0.0085
     - 0.0048
     - 0.0011
   * - Rdamp_p
     - 0.0116
     - 0.0007
     - 0.0002
   * - M1p
     - 0.0122
     - 0.0005
     - 0.0003
   * - every instance of bias_mirror
     - 0.0125
     - 0.0000
     - 0.0503

Over the 300 samples the amplitude imbalance has a sigma of 0.111 dB and
reaches 0.30 dB, the phase imbalance reaches 0.89 deg, and Sdd21 has a sigma
of 0.265 dB.

6. Budget
---------

Each half's own term is 0.0065 and 0.0075 dB² on the 30 samples and 0.0059 and
0.0074 dB² on the 300, against 0.014 dB². The shared mirror adds nothing to
the imbalance. No device needs more area to hold the budget, and the fourfold
area proposed for M1, Mref1, Mbuf1, Mref2 and Mbuf2 is not needed. Sharing
the reference takes Mref1 and Mref2 out of the balance. Mbuf1, at beilna's own
size, carries 0.0048 of the P half's 0.0059 dB² over the 300 samples, and M1
and Rdamp about a tenth each.

The split was run at tt in high gain on the schematic only. The other corners,
low gain and a drawn core were not run.
