* ---------------------------------------------------------------------------
* bias_mirror.spice  Input-device mirror and follower reference currents
* ---------------------------------------------------------------------------

.subckt bias_mirror ibias ib1 vcasc vdd_chip vss

* input-device reference
* one of M1's 5 um fingers, the largest area that 200 uA can bias, for mismatch
* M1 takes 20 times IBIAS, not 24, because Ls degenerates it and its drain sits lower
XM3    ibias ibias vss   vss  sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* NMOS-PMOS mirror
* two M3 fingers, 410 uA into the PMOS diode, so its own offset adds little to I_b1
XM4    pgate ibias vss   vss  sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* 0.5 um for output resistance, under 1 uA/um so M7 keeps 0.1 V of headroom under the raised vcasc
XM5    pgate pgate vdd_chip vdd_chip sg13_lv_pmos w=450u l=0.5u ng=90 ad=85.5p as=87p pd=484.2u ps=494.8u
* I_b1 source, 28 of M5's 90 fingers for near 130 uA, so I_b2 near 1 mA
XM6    ib1   pgate vdd_chip vdd_chip sg13_lv_pmos w=140u l=0.5u ng=28 ad=26.6p as=28.1p pd=150.64u ps=161.24u
* cascode-reference bias source, a quarter of I_b1
XM7    vcasc pgate vdd_chip vdd_chip sg13_lv_pmos w=35u l=0.5u ng=7 ad=7.4p as=7.4p pd=42.96u ps=42.96u

* cascode-reference bias
* a quarter of Mref2 at a quarter of I_b1, so its Vgs with body effect equals Mref2's
XMcb   vcasc vcasc vd_ref vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
* 8.7 kohm at 31 uA puts V_d near 0.26 V, between Mbuf1's and M7's headroom at ss_cold
XRcb   vd_ref vss vss rppd w=0.5u l=16.4u

.ends bias_mirror
