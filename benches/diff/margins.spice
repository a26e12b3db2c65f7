beilna_diff margins: headroom of every stack at the operating point
* ---------------------------------------------------------------------------
* margins.spice  V_ds less V_dsat of beilna_diff's stacked devices
* ---------------------------------------------------------------------------
* Device probes need the schematic netlist (signoff sim --schematic). The two
* halves are mirrored, so the P half stands for both.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/diff/fixture.spice

Vsupply  vsupply  0        dc {vdd}
Rsource_p RFIN_P  0        50
Rsource_n RFIN_N  0        50
Rload_p  RFOUT_P  VSS      50
Rload_n  RFOUT_N  VSS      50

.control
op

* cascode
let margin_m1 = @n.xdut.xstage.xm1p.nsg13_lv_nmos[vsat]
let margin_m2a = @n.xdut.xstage.xm2ap.nsg13_lv_nmos[vsat]

* follower output
let margin_mbuf2 = @n.xdut.xfollow_p.xmbuf2.nsg13_lv_nmos[vsat]
let margin_mbuf1 = @n.xdut.xfollow_p.xmbuf1.nsg13_lv_nmos[vsat]

* follower reference
let margin_mref2 = @n.xdut.xfollow_p.xmref2.nsg13_lv_nmos[vsat]
let margin_mref1 = @n.xdut.xfollow_p.xmref1.nsg13_lv_nmos[vsat]
let margin_m6 = @n.xdut.xbias.xm6.nsg13_lv_pmos[vsat]

* cascode-reference bias
let margin_m7 = @n.xdut.xbias.xm7.nsg13_lv_pmos[vsat]

* supply drops and currents
let drop_rs_mv = 1e3*(v(VDD) - v(xdut.vdd_chip))
let drop_rf_mv = 1e3*(v(xdut.vdd_chip) - v(xdut.vdd_rf))
let drop_ld_mv = 1e3*(v(xdut.vdd_rf) - v(xdut.drain_p))
let m1_ma = 1e3*@n.xdut.xstage.xm1p.nsg13_lv_nmos[ids]
let mbuf1_ma = 1e3*@n.xdut.xfollow_p.xmbuf1.nsg13_lv_nmos[ids]

print margin_m1 margin_m2a margin_mbuf2 margin_mbuf1 margin_mref2 margin_mref1 margin_m6 margin_m7
print drop_rs_mv drop_rf_mv drop_ld_mv m1_ma mbuf1_ma
.endc

.end
