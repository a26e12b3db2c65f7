* ---------------------------------------------------------------------------
* power_down.spice  EN inverter and the IBIAS switch to VSS
* ---------------------------------------------------------------------------

.subckt power_down en ibias vdd_chip vss

* EN inverter
* on vdd_chip beside the mirror, whose own supply it is, so its edges stay off vdd_rf
* 0.39 um2 of gate, so the EN wire's metal stays inside the kit's antenna ratio
XMn    en_n  en    vss      vss      sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp    en_n  en    vdd_chip vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* IBIAS switch
* one 5 um finger, 162 ohm at ss_hot, so the 200 uA reference holds IBIAS near 32 mV
XMsw   ibias en_n  vss      vss      sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

.ends power_down
