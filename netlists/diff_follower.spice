* ---------------------------------------------------------------------------
* diff_follower.spice  QFG class-AB follower for one half of beilna_diff
* ---------------------------------------------------------------------------

.subckt diff_follower in out node_a ib1 vcasc vdd_rf vss

* input coupling and follower gate bias
* 1 pF against Rb2 puts the input high-pass near 16 MHz
XCc1   g2     in    cap_cmim w=25.8u l=25.8u
* 10 kohm loads the Ld tank by under 5 percent
XRb2   vcasc  g2    vss  rhigh w=0.5u l=3.7u

* follower and class-AB sink
* beilna's follower at 1.2 mA, so S22 and the gain into 50 ohm stay where they are
XMbuf2 node_a g2    out  vss  sg13_lv_nmos w=100u l=0.13u ng=16 ad=19p as=20.875p pd=106.08u ps=119.18u
* sixteen Mref1 fingers: both halves' references share ib1, so I_b2 = 16 times half of I_b1
XMbuf1 out    node_b vss vss  sg13_lv_nmos w=100u l=0.13u ng=16 ad=19p as=20.875p pd=106.08u ps=119.18u
* 110 ohm sets the loop gain gm1 R_L
XRL    vdd_rf node_a vss  rppd w=4u l=1.42u

* quasi-floating gate
* 1/(2 pi Rb1 Cbat) near 130 MHz, under 200 MHz at the low passive corner
XCbat  node_b node_a cap_cmim w=18.3u l=18.3u
XRb1   ib1    node_b vss rppd w=0.5u l=4.6u

* cascode reference mirror, low-voltage form
* Both halves' stacks sit in parallel on one ib1, so their mismatch moves both
* followers alike and leaves the output balance to Mbuf1 alone.
* half of beilna's Mref2 at half its current
XMref2 ib1    vcasc node_d vss sg13_lv_nmos w=9.375u l=0.13u ng=3 ad=2.25p as=2.25p pd=13.94u ps=13.94u
* one 6.25 um finger, a sixteenth of Mbuf1
XMref1 node_d ib1   vss  vss  sg13_lv_nmos w=6.25u l=0.13u ng=1 ad=2.125p as=2.125p pd=13.18u ps=13.18u

.ends diff_follower
