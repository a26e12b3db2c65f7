* ---------------------------------------------------------------------------
* qfg_follower.spice  Quasi-floating-gate class-AB follower with reference
* ---------------------------------------------------------------------------

.subckt qfg_follower in out node_a ib1 vcasc vdd_rf vss

* input coupling and follower gate bias
* 1 pF against Rb2 puts the input high-pass near 16 MHz
XCc1   g2     in    cap_cmim w=25.8u l=25.8u
* 10 kohm loads the Ld tank by under 5 percent
XRb2   vcasc  g2    vss  rhigh w=0.5u l=3.7u

* follower and class-AB sink
* 100 um at 1.2 mA, the density of the first 80 um at 1 mA, so vcasc and node c keep their
* levels; the lower output impedance is taken up by the series rppd in the macro (IIP3 note)
* 6.25 um fingers, the same as Mref2's, so that the two stay matched side by side
XMbuf2 node_a g2    out  vss  sg13_lv_nmos w=100u l=0.13u ng=16 ad=19p as=20.875p pd=106.08u ps=119.18u
* mirrors Mref1 by 8 at equal length and finger, so I_b2 = 8 I_b1 (1.2 mA at 150 uA)
XMbuf1 out    node_b vss vss  sg13_lv_nmos w=100u l=0.13u ng=16 ad=19p as=20.875p pd=106.08u ps=119.18u
* 110 ohm sets the loop gain gm1 R_L, and drops about 0.13 V at I_b2
XRL    vdd_rf node_a vss  rppd w=4u l=1.42u

* quasi-floating gate
* 1/(2 pi Rb1 Cbat) near 130 MHz, under 200 MHz at the low passive corner
XCbat  node_b node_a cap_cmim w=18.3u l=18.3u
XRb1   ib1    node_b vss rppd w=0.5u l=4.6u

* cascode reference mirror, low-voltage form
* Mref2 runs at two thirds of Mbuf2's current density, because its low V_ds (DIBL) would
* otherwise hold node d 16 mV under node c and leave Mref1 under 0.1 V at ss_cold
* 1.5 times an eighth of Mbuf2, which keeps 8 uA/um at the larger I_b1
XMref2 ib1    vcasc node_d vss sg13_lv_nmos w=18.75u l=0.13u ng=3 ad=4.5p as=4.5p pd=26.44u ps=26.44u
* one of Mbuf1's eight units, two 6.25 um fingers, for the required ratio of 8
XMref1 node_d ib1   vss  vss  sg13_lv_nmos w=12.5u l=0.13u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u

.ends qfg_follower
