beilna margins: headroom of every stack at the operating point
* ---------------------------------------------------------------------------
* margins.spice  V_ds less V_dsat of every stacked device
* ---------------------------------------------------------------------------
* Device probes need the schematic netlist (signoff sim --schematic), because
* an extracted netlist renumbers devices.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/fixture.spice

Vsupply  vsupply  0        dc {vdd}
Rsource  RFIN     0        50
Rload    RFOUT    VSS        50

.control
op

* cascode
let margin_m1 = @n.xdut.xmacro.xcore.xstage.xm1.nsg13_lv_nmos[vsat]
let margin_m2a = @n.xdut.xmacro.xcore.xstage.xm2a.nsg13_lv_nmos[vsat]

* follower output
let margin_mbuf2 = @n.xdut.xmacro.xcore.xfollower.xmbuf2.nsg13_lv_nmos[vsat]
let margin_mbuf1 = @n.xdut.xmacro.xcore.xfollower.xmbuf1.nsg13_lv_nmos[vsat]

* follower reference
let margin_mref2 = @n.xdut.xmacro.xcore.xfollower.xmref2.nsg13_lv_nmos[vsat]
let margin_mref1 = @n.xdut.xmacro.xcore.xfollower.xmref1.nsg13_lv_nmos[vsat]
let margin_m6 = @n.xdut.xmacro.xcore.xbias.xm6.nsg13_lv_pmos[vsat]

* cascode-reference bias
let margin_m7 = @n.xdut.xmacro.xcore.xbias.xm7.nsg13_lv_pmos[vsat]

* supply drops
let drop_rs_mv = 1e3*(v(VDD) - v(xdut.vdd_chip))
let drop_rf_mv = 1e3*(v(xdut.vdd_chip) - v(xdut.vdd_rf))
let drop_ld_mv = 1e3*(v(xdut.vdd_rf) - v(xdut.drain))
let node_c = v(xdut.xmacro.out)
let node_d = v(xdut.xmacro.xcore.xfollower.node_d)

print margin_m1 margin_m2a margin_mbuf2 margin_mbuf1 margin_mref2 margin_mref1 margin_m6 margin_m7
print drop_rs_mv drop_rf_mv drop_ld_mv node_c node_d
.endc

.end
