* ---------------------------------------------------------------------------
* bias_mirror.spice  Input-device mirror and follower reference currents
* ---------------------------------------------------------------------------

.subckt bias_mirror ibias ib1 vcasc vdd_chip vss

* input-device reference
* one of M1's 5 um fingers, the largest area that 200 uA can bias, for mismatch
* M1 takes 20 times IBIAS, not 24, because Ls degenerates it and its drain sits lower
XM3    ibias ibias vss   vss  sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* NMOS-PMOS mirror
* one M3 finger, 195 uA into the PMOS diode, which halves the PMOS current density
XM4    pgate ibias vss   vss  sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* 0.5 um for output resistance; 0.43 uA/um, which takes 15 mV off M7's V_dsat at ss_cold
XM5    pgate pgate vdd_chip vdd_chip sg13_lv_pmos w=450u l=0.5u ng=90 ad=85.5p as=87p pd=484.2u ps=494.8u
* I_b1 source, 70 of M5's 90 fingers for near 150 uA, so I_b2 = 8 I_b1 near 1.2 mA
* junctions for the four drawn pieces of 18, 17, 17 and 18 fingers
XM6    ib1   pgate vdd_chip vdd_chip sg13_lv_pmos w=350u l=0.5u ng=70 ad=68p as=71p pd=387.2u ps=408.4u
* cascode-reference bias source, a fifth of I_b1
XM7    vcasc pgate vdd_chip vdd_chip sg13_lv_pmos w=70u l=0.5u ng=14 ad=14.8p as=14.8p pd=85.92u ps=85.92u

* cascode-reference bias
* Mbuf2's current density at M7's current, so its Vgs with body effect equals Mbuf2's
XMcb   vcasc vcasc vd_ref vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
* 28 uA in 15.4 um puts V_d near 0.25 V at ss_cold, which splits the headroom between
* Mbuf1 and M7 so that M7 keeps 0.1 V with 22 mV more drop in the feed
XRcb   vd_ref vss vss rppd w=0.5u l=15.4u

.ends bias_mirror
