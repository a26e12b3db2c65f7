Differential variant
====================

beilna_diff (netlists/beilna_diff.spice) places two mirrored halves of the
input stage and steering pair (netlists/diff_stage.spice), two followers
(netlists/diff_follower.spice), and beilna's bias_mirror, power_down, supply
and gain_drv, each once. Lg and Ls are lumped per half and Ld is two 5 nH
halves on vdd_rf with Cd and Rdamp across each. Every figure below is from
the schematic with estimated wire loads, in the package of
benches/diff/surroundings.spice, and names its run.

1. Sizing
---------

Each half runs near five sixths of beilna's current. The sizes that differ
from beilna are listed below.

.. list-table::
   :header-rows: 1

   * - device
     - beilna
     - each half of beilna_diff
     - reason
   * - M1
     - 120 um, 24 fingers
     - 95 um, 19 fingers
     - 2.94 mA at ss_cold and 3.15 mA at tt, 11.28 mW in all at tt
   * - Cex
     - 26 by 26 um
     - 21 by 21 um
     - C_T shrinks with g_m, so g_m Ls / C_T stays near 50 ohm
   * - Lg
     - 2.9 nH
     - 4.6 nH
     - tunes the smaller C_T at 2.14 GHz
   * - Ls
     - 0.5 nH and the 1 nH LS_RTN wire
     - 1.5 nH to LS_RTN
     - the differential current never reaches the LS_RTN wire
   * - M2a, M2b
     - 72 and 216 um at 0.13 um
     - 60 and 180 um at 0.26 um
     - section 2
   * - Mref1, Mref2
     - 12.5 and 18.75 um
     - 6.25 and 9.375 um
     - both halves' references share one ib1 (section 3)

The wire loads are the wire capacitance of the same nets in beilna's
extracted macro (extracted at the ff_cold_wcs crossing of commit 8c3ed0b),
taken per half, and half again for the shared nets dump, ib1 and steer.

beilna's supply is kept. The plan resized Rf for the larger current, but
with Rf at 4 ohm the drops at ss_cold are 27.0 mV in Rs and 35.7 mV in Rf
and every stack keeps more than 0.1 V over V_dsat (``make diff-margins``
on commit 2ba2f11): M1 0.154, Mbuf1 0.108, Mref1 0.104, M7 0.111, M2a
0.458 V. Beilna's own figures at ss_cold are 0.118, 0.112, 0.120 and
0.121 V.

2. Steering pair and the low-gain imbalance
-------------------------------------------

In low gain the split of the cascode current between M2a and M2b sets a
half's gain, and the two halves' pairs do not share it. With both devices
at 0.13 um, ``signoff run signoff/beilna_diff.toml`` on commit 5c35e26 read
a low-gain amplitude imbalance of 0.43 dB at ss_cold (sample 10), against
0.21 dB in high gain and the 0.5 dB allowed. The runs that followed are
listed below. Each is ``signoff sim signoff/beilna_diff.toml balance
--samples 30`` on a scratch copy holding the change.

.. list-table::
   :header-rows: 1

   * - change
     - low-gain imbalance, worst of 30 (dB)
     - Sdd21 at ss_hot (dB)
     - NF at ss_hot (dB)
   * - none, 0.13 um
     - 0.43 (ss_cold)
     - 13.24
     - 3.51
   * - mismatch off on the four steering devices
     - 0.19 (ss_cold)
     -
     -
   * - each device as 30 um unit instances, two for M2a and six for M2b
     - 0.52 (ss_cold)
     -
     -
   * - 120 and 360 um at 0.26 um, four times the area
     - 0.25 (ss_cold)
     - 12.75
     - 3.59
   * - 60 and 180 um at 0.26 um, twice the area
     - 0.25 (ss_cold)
     - 13.00
     - 3.59

Splitting into unit instances averages only the kit's length and width
offsets, which are not the larger part here, and it also moves every later
instance's draw, so its samples are other samples. The last row is
committed (335a38a). On 100 samples of other seeds (``--samples 100 --seed
3``, commit 2ba2f11) the worst amplitude imbalance is 0.40 dB in low gain
and 0.36 dB in high gain at tt and ss_cold, and the worst phase 1.04
degrees.

3. Shared follower reference
----------------------------

The bias_mirror gives one I_b1 of about 150 uA. Each follower's Mref2 and
Mref1 stack sits on that one ib1 node, so each carries half of it and
Mbuf1, sixteen times Mref1, runs at 1.2 mA as in beilna. Both Mbuf1 gates
see the same ib1 through their own Rb1, so the reference devices' mismatch
moves both followers alike and only Mbuf1 against Mbuf1 unbalances the
output. The plan instead gave the follower's four devices about four times
beilna's area. beilna's bias_mirror and power_down are placed unchanged,
and the differential RF currents through the two Rb1 cancel at ib1. The
split of the remaining variance is in
doc/notes/37-diff-mismatch-split.rst.

4. Crossings
------------

``make diff-crossings`` on commit 2ba2f11 ran sparam, noise, startup and
wakeup at the five crossings of doc/notes/09-crossings.rst, and balance
and supply on 30 mismatch samples at each. Every row held but power, which
is set at tt. The least margins are listed below.

.. list-table::
   :header-rows: 1

   * - row
     - worst at a crossing
     - crossing
   * - Sdd21, nominal and on the samples
     - 13.27 and 12.72 dB
     - sf_hot
   * - Sdd11 low gain, Sdd22
     - -14.24, -14.09 dB
     - ss_cold_bcs, fs_cold
   * - NF
     - 3.51 dB
     - sf_hot
   * - least K, common mode
     - 188
     - ss_cold_bcs
   * - amplitude and phase imbalance
     - 0.256 dB, 0.73 degrees
     - fs_cold, ff_hot_low
   * - mode conversion
     - 36.2 dB
     - ff_cold_wcs
   * - supply tone at the differential output
     - 49.8 dB
     - fs_cold
   * - off current
     - 0.91 uA
     - ff_hot_low
   * - wake-up
     - 204 ns
     - ff_cold_wcs
   * - power
     - 12.50 mW (12.16 mW at fs_cold)
     - ff_cold_wcs

Power exceeds 12 mW only at 1.26 V with fast NMOS. The row is set at tt,
where it reads 11.28 mW, and nothing was changed for it. The off current
at ff_hot_low is 0.91 uA of the 1 uA allowed. beilna's one M1 of 120 um
leaks 0.38 uA there with its gate at the 15 mV left on IBIAS
(doc/notes/27-power-down.rst), and beilna_diff has two of 95 um. The
current was not split by device.
