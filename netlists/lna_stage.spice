* ---------------------------------------------------------------------------
* lna_stage.spice  PCSNIM input device and gain-steering cascode pair
* ---------------------------------------------------------------------------

.subckt lna_stage gate src drain dump bias casc steer vss

* input device
* 120 um sets gm near 36 mS at 4 mA with gm/Id near 9, so Ls stays under 2 nH
XM1    cas   gate  src  vss  sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
* PCSNIM: C_T = Cgs + Cex near 1.15 pF tunes with Lg + Ls less Cin's reactance (4.85 nH) at 2.14 GHz
XCex   gate  src  cap_cmim w=26u l=26u
* gate feed, near 1.3 kohm: 26 times the source (0.13 dB of NF), and Rg (Cin + Cex) near 15 ns for the wake-up
XRg    bias  gate vss  rhigh w=1.5u l=1.1u

* steering pair, one unit of M2a to three of M2b
* 72 um keeps Vgs low enough at 4 mA that M1 has 0.1 V over its Vdsat at ss_cold
XM2a   drain casc  cas  vss  sg13_lv_nmos w=72u l=0.13u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u
* three times M2a, so a quarter of M1's current reaches the load in low gain
XM2b   dump  steer cas  vss  sg13_lv_nmos w=216u l=0.13u ng=36 ad=41.04p as=42.84p pd=229.7u ps=242.3u

.ends lna_stage
