* ---------------------------------------------------------------------------
* bias_mirror.spice  Input-device mirror and follower reference currents
* ---------------------------------------------------------------------------

.subckt bias_mirror ibias ib1 vcasc vdd_chip vss

* input-device reference
* 1/80 of M1 at equal length, so 50 uA in IBIAS sets 4 mA in M1
XM3    ibias ibias vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* NMOS-PMOS mirror
* equal to M3, 50 uA into the PMOS diode
XM4    pgate ibias vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 0.5 um for output resistance, wide for a Vdsat near 0.1 V under the raised vcasc
XM5    pgate pgate vdd_chip vdd_chip sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* I_b1 source, 2.5 times M5 for 125 uA, so I_b2 near 1 mA
XM6    ib1   pgate vdd_chip vdd_chip sg13_lv_pmos w=100u l=0.5u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
* cascode-reference bias source, a quarter of I_b1
XM7    vcasc pgate vdd_chip vdd_chip sg13_lv_pmos w=25u l=0.5u ng=5 ad=5.5p as=5.5p pd=32.2u ps=32.2u

* cascode-reference bias
* a quarter of Mref2 at a quarter of I_b1, so its Vgs with body effect equals Mref2's
XMcb   vcasc vcasc vd_ref vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
* 8.7 kohm at 31 uA puts V_d near 0.26 V, between Mbuf1's and M7's headroom at ss_cold
XRcb   vd_ref vss vss rppd w=0.5u l=16.4u

.ends bias_mirror
