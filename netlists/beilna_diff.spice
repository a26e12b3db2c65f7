* ---------------------------------------------------------------------------
* beilna_diff.spice  Differential LNA with its lumped inductors
* ---------------------------------------------------------------------------

.include diff_stage.spice
.include bias_mirror.spice
.include diff_follower.spice
.include power_down.spice
.include supply.spice
.include gain_drv.spice
.include inductor_q10.spice

.subckt beilna_diff RFIN_P RFIN_N RFOUT_P RFOUT_N VDD VSS LS_RTN IBIAS GAIN_HI EN

* ===========================================================================
* Blocks
* ===========================================================================

Xsupply   VDD vdd_chip vdd_rf dump VSS supply
Xstage    gate_p gate_n src_p src_n drain_p drain_n dump IBIAS vdd_rf steer VSS diff_stage
Xbias     IBIAS ib1 vcasc vdd_chip VSS bias_mirror
Xfollow_p drain_p out_p node_a_p ib1 vcasc vdd_rf VSS diff_follower
Xfollow_n drain_n out_n node_a_n ib1 vcasc vdd_rf VSS diff_follower
Xpower    EN IBIAS vcasc ib1 vdd_chip VSS power_down
Xgain     GAIN_HI steer vdd_rf VSS gain_drv

* ===========================================================================
* Input match, per half
* ===========================================================================

* 10 pF DC blocks, two plates each (MIM.g)
XCin_p1   lg_p   RFIN_P cap_cmim w=57.7u l=57.7u
XCin_p2   lg_p   RFIN_P cap_cmim w=57.7u l=57.7u
XCin_n1   lg_n   RFIN_N cap_cmim w=57.7u l=57.7u
XCin_n2   lg_n   RFIN_N cap_cmim w=57.7u l=57.7u
* the RFIN bond wire adds 1 nH, and Lg grows as C_T shrinks
XLg_p     lg_p   gate_p inductor_q10 l=4.6n
XLg_n     lg_n   gate_n inductor_q10 l=4.6n
* The differential current never reaches the LS_RTN wire, so Ls_p and Ls_n
* hold all of the differential degeneration.
XLs_p     src_p  LS_RTN inductor_q10 l=1.5n
XLs_n     src_n  LS_RTN inductor_q10 l=1.5n

* ===========================================================================
* Drain tanks
* ===========================================================================

* Ld as two halves of a centre-tapped pair on vdd_rf, coupling not modelled
XLd_p     vdd_rf drain_p inductor_q10 l=5n
XLd_n     vdd_rf drain_n inductor_q10 l=5n
* beilna's Cd less the smaller steering pair's drain
XCd_p     drain_p vdd_rf cap_cmim w=24.4u l=24.4u
XCd_n     drain_n vdd_rf cap_cmim w=24.4u l=24.4u
* 0.56 kohm, loaded Q near 5
XRdamp_p  vdd_rf drain_p VSS rppd w=2u l=3.96u
XRdamp_n  vdd_rf drain_n VSS rppd w=2u l=3.96u

* ===========================================================================
* Outputs, per half
* ===========================================================================

* 9 ohm in series with the follower, as in beilna
XRout_p   out_p  out_rs_p VSS rppd w=22u l=0.5u
XRout_n   out_n  out_rs_n VSS rppd w=22u l=0.5u
* 10 pF DC blocks, two plates each
XCout_p1  out_rs_p RFOUT_P cap_cmim w=57.7u l=57.7u
XCout_p2  out_rs_p RFOUT_P cap_cmim w=57.7u l=57.7u
XCout_n1  out_rs_n RFOUT_N cap_cmim w=57.7u l=57.7u
XCout_n2  out_rs_n RFOUT_N cap_cmim w=57.7u l=57.7u

* ===========================================================================
* Estimated wire loads
* ===========================================================================

* each net's wire capacitance in beilna's extracted macro, per half
Cw_gate_p   gate_p   VSS 40f
Cw_gate_n   gate_n   VSS 40f
Cw_src_p    src_p    VSS 65f
Cw_src_n    src_n    VSS 65f
Cw_drain_p  drain_p  VSS 55f
Cw_drain_n  drain_n  VSS 55f
Cw_out_p    out_p    VSS 55f
Cw_out_n    out_n    VSS 55f
Cw_node_a_p node_a_p VSS 65f
Cw_node_a_n node_a_n VSS 65f
* shared nets, half again beilna's for the second half's branch
Cw_dump     dump     VSS 210f
Cw_ib1      ib1      VSS 120f
Cw_steer    steer    VSS 70f

.ends beilna_diff
