* ---------------------------------------------------------------------------
* diff_stage.spice  Differential PCSNIM pair and gain-steering cascodes
* ---------------------------------------------------------------------------

.subckt diff_stage gate_p gate_n src_p src_n drain_p drain_n dump bias casc steer vss

* ===========================================================================
* P half
* ===========================================================================

* input device
* 19 of M3's 5 um fingers, near 3.1 mA: each half at five sixths of beilna's current
XM1p   cas_p gate_p src_p vss sg13_lv_nmos w=95u l=0.13u ng=19 ad=18.8p as=18.8p pd=107.5u ps=107.5u
* C_T = Cgs + Cex shrinks with gm, so gm Ls / C_T stays near 50 ohm with Ls 1.5 nH
XCexp  gate_p src_p cap_cmim w=21u l=21u
* gate feed as beilna's, 26 times the 50 ohm source
XRgp   bias  gate_p vss rhigh w=1.5u l=1.1u

* steering pair, one unit of M2a to three of M2b
* Five sixths of beilna's widths at twice its length. The pair's split alone sets
* a half's low gain, and at 0.13 um its mismatch took the low-gain imbalance to
* 0.43 dB of the 0.5 dB allowed.
XM2ap  drain_p casc  cas_p vss sg13_lv_nmos w=60u l=0.26u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u
XM2bp  dump    steer cas_p vss sg13_lv_nmos w=180u l=0.26u ng=30 ad=34.2p as=36p pd=191.4u ps=204u

* ===========================================================================
* N half, mirrored
* ===========================================================================

XM1n   cas_n gate_n src_n vss sg13_lv_nmos w=95u l=0.13u ng=19 ad=18.8p as=18.8p pd=107.5u ps=107.5u
XCexn  gate_n src_n cap_cmim w=21u l=21u
XRgn   bias  gate_n vss rhigh w=1.5u l=1.1u

XM2an  drain_n casc  cas_n vss sg13_lv_nmos w=60u l=0.26u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u
XM2bn  dump    steer cas_n vss sg13_lv_nmos w=180u l=0.26u ng=30 ad=34.2p as=36p pd=191.4u ps=204u

* ===========================================================================
* Estimated wire loads
* ===========================================================================

* the cascode node of beilna's extracted core, per half
Cw_cas_p cas_p vss 80f
Cw_cas_n cas_n vss 80f

.ends diff_stage
