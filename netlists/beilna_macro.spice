* ---------------------------------------------------------------------------
* beilna_macro.spice  Drawn macro: core, supply, gain driver, passives
* ---------------------------------------------------------------------------

.include beilna_core.spice
.include supply.spice
.include gain_drv.spice

.subckt beilna_macro RFIN RFOUT VDD VSS IBIAS GAIN_HI EN lg_in gate src vdd_rf drain vdd_chip node_a

Xsupply   VDD vdd_chip vdd_rf dump VSS supply
Xcore     gate src drain dump out node_a steer IBIAS EN vdd_rf vdd_chip VSS beilna_core
Xgain     GAIN_HI steer vdd_rf VSS gain_drv

* DC blocks, top plates on the macro's inner nodes
* 10 pF, its -7 ohm at 2.14 GHz absorbed into Lg
* Each is two plates, because one MIM may not exceed 5625 um2 (MIM.g).
XCin1     lg_in  RFIN   cap_cmim w=57.7u l=57.7u
XCin2     lg_in  RFIN   cap_cmim w=57.7u l=57.7u
* 9 ohm in series with the follower, whose output impedance was lowered for IIP3, so
* S22 and the gain into 50 ohm stay where they were (IIP3 note)
XRout     out    out_rs VSS rppd w=22u l=0.5u
* 10 pF, 7 ohm at 2.14 GHz
XCout1    out_rs RFOUT  cap_cmim w=57.7u l=57.7u
XCout2    out_rs RFOUT  cap_cmim w=57.7u l=57.7u

* drain tank capacitor and damping
* Cd returns to vdd_rf, so supply noise does not reach the drain through Ld
* 24.4 um puts the tank near 2.15 GHz at tt with the extracted core's drain load
XCd       drain  vdd_rf cap_cmim w=24.4u l=24.4u
* 0.56 kohm holds the loaded Q near 5, so the MIM spread costs under 1.5 dB
* drawn 2 um wide for mismatch, at the same 0.56 kohm
XRdamp    vdd_rf drain  VSS rppd w=2u l=3.96u

.ends beilna_macro
