* ---------------------------------------------------------------------------
* beilna.spice  Whole LNA macro with passives and supply network
* ---------------------------------------------------------------------------

.include beilna_core.spice
.include supply.spice
.include inductor_q10.spice
.include gain_drv.spice

* ===========================================================================
* Input network
* ===========================================================================

.subckt input_match rfin gate src vss
* 10 pF DC block, its -7 ohm absorbed into Lg
XCin      rfin   rf_in  cap_cmim w=81.6u l=81.6u
XLg       rf_in  gate   inductor_q10 l=3.9n
* gm Ls / C_T near 45 ohm, the inductors' own loss makes up the rest of 50 ohm
XLs       src    vss    inductor_q10 l=1.5n
.ends input_match

* ===========================================================================
* Drain tank
* ===========================================================================

.subckt drain_tank top drain vss
* 5 nH, so MIM is under 80 percent of the tank's 1.1 pF and the cap corner moves it less
XLd       top    drain  inductor_q10 l=5n
* Cd returns to the tank top (vdd_rf), so supply noise does not reach the drain through Ld
* 24.4 um puts the tank near 2.15 GHz at tt with the extracted core's drain load
XCd       top    drain  cap_cmim w=24.4u l=24.4u
* tank damping, 0.56 kohm holds the loaded Q near 5, so the MIM spread costs under 1.5 dB
* drawn 2 um wide for mismatch, at the same 0.56 kohm
XRdamp    top    drain  vss rppd w=2u l=3.96u
.ends drain_tank

* ===========================================================================
* Macro
* ===========================================================================

.subckt beilna RFIN RFOUT VDD VSS IBIAS GAIN_HI

Xsupply   VDD vdd_chip vdd_rf dump VSS supply
Xcore     gate src drain dump out node_a steer IBIAS vdd_rf vdd_chip VSS beilna_core
Xgain     GAIN_HI steer vdd_rf VSS gain_drv
Xinput    RFIN gate src VSS input_match
Xtank     vdd_rf drain VSS drain_tank

* output DC block
* 10 pF, 7 ohm at 2.14 GHz
XCout     out   RFOUT cap_cmim w=81.6u l=81.6u

.ends beilna
