* ---------------------------------------------------------------------------
* gain_drv.spice  Gain pin buffer driving the M2b gate
* ---------------------------------------------------------------------------

.subckt gain_drv gain_hi steer vdd_rf vss

* input inverter, minimum size to keep the pin load small
XMn1   gain_n  gain_hi vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp1   gain_n  gain_hi vdd_rf vdd_rf sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* restoring inverter
XMn2   gain_p  gain_n  vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp2   gain_p  gain_n  vdd_rf vdd_rf sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gate driver, low in high gain
* about 1 kohm on either edge, so the gate filter settles in about 25 ns
XMn3   drive   gain_p  vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMp3   drive   gain_p  vdd_rf vdd_rf sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* gate filter, 1 kohm and 2 pF hold the M2b gate at AC ground
XRg    drive   steer   vss    rppd w=0.5u l=1.65u
XCg    steer   vss     cap_cmim w=36.5u l=36.5u

.ends gain_drv
