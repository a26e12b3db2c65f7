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
XMbuf2 node_a g2    out  vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
* mirrors Mref1 by 10 at equal length, so I_b2 = 10 I_b1, wide for a Vdsat under V_d - 0.1 V
XMbuf1 out    node_b vss vss  sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
* 110 ohm sets the loop gain gm1 R_L, and drops about 0.15 V at I_b2
XRL    vdd_rf node_a vss  rppd w=4u l=1.42u

* quasi-floating gate
* 1/(2 pi Rb1 Cbat) near 130 MHz, under 200 MHz at the low passive corner
XCbat  node_b node_a cap_cmim w=18.3u l=18.3u
XRb1   ib1    node_b vss rppd w=0.5u l=4.6u

* cascode reference mirror, low-voltage form
* Mref2 runs at two thirds of Mbuf2's current density, because its low V_ds (DIBL) would
* otherwise hold node d 16 mV under node c and leave Mref1 under 0.1 V at ss_cold
XMref2 ib1    vcasc node_d vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
* one tenth of Mbuf1
XMref1 node_d ib1   vss  vss  sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

.ends qfg_follower
