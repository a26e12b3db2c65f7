* ---------------------------------------------------------------------------
* power_down.spice  EN inverter, IBIAS switch and follower bias clamps
* ---------------------------------------------------------------------------

.subckt power_down en ibias vcasc ib1 vdd_chip vss

* EN inverter
* on vdd_chip beside the mirror, whose own supply it is, so its edges stay off vdd_rf
* 0.39 um2 of gate, so the EN wire's metal stays inside the kit's antenna ratio
XMn    en_n  en    vss      vss      sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp    en_n  en    vdd_chip vdd_chip sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* IBIAS switch
* two 5 um fingers, 80 ohm at ss_hot, so the 200 uA reference holds IBIAS near 16 mV and M1
* leaks 0.38 uA rather than 0.54 uA at ff_hot_low; the drain is the middle strip, for less junction
XMsw   ibias en_n  vss      vss      sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* follower bias clamps
* Without them vcasc and ib1 sit near 0.12 V on the PMOS mirror's leakage, and Mbuf2 and Mbuf1
* leak 1.2 uA in series at ff_hot_low. vcasc alone is not enough, because M6's leakage then lifts
* ib1, and Mbuf1's gate with it, to vdd_chip and Mbuf2 still leaks 0.28 uA.
* one 1 um finger sinks M7's 20 nA of leakage at ff_hot_low with under 1 mV left
XMvc   vcasc en_n  vss      vss      sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* the same finger for M6's 0.1 uA
XMib   ib1   en_n  vss      vss      sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends power_down
