beilna startup: power-up from supply off, with no RF input
* ---------------------------------------------------------------------------
* startup.spice  Power-up settling, idle output, power and follower share
* ---------------------------------------------------------------------------
* The follower current is taken from the drop across R_L, whose value at this
* corner is read from a replica rppd of R_L's size driven by 1 mA, kept in the
* bench because the extracted core is flat. I_b1 is added as an eighth of I_b2.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.param ramp=100n
.include benches/fixture.spice

Vsupply  vsupply  0        dc 0 pwl(0 0 {ramp} {vdd})
Rsource  RFIN     0        50
Rload    RFOUT    VSS        50

* R_L replica
Ireplica 0        replica  dc 1m
Xreplica replica  0        0        rppd w=4u l=1.42u

.control
tran 20p 1500n uic
let supply_current = -i(Vsupply)

* settling of the supply current
meas tran supply_final avg v(vsupply) from=1300n to=1500n
let supply_fraction = v(vsupply)/supply_final
meas tran t_rise when supply_fraction=0.9 rise=1
meas tran current_final avg supply_current from=1300n to=1500n
let band = abs(supply_current/current_final - 1)
meas tran t_settle when band=0.02 fall=last
let settle_ns = (t_settle - t_rise)*1e9
if t_settle < t_rise
  let settle_ns = 0
end

* idle output
let idle_output = v(RFOUT) - v(VSS)
meas tran idle_pp pp idle_output from=1300n to=1500n
let idle_mvpp = idle_pp*1e3

* power and follower share
let power_mw = supply_final*current_final*1e3
let rl_voltage = v(xdut.vdd_rf) - v(xdut.node_a)
meas tran rl_drop avg rl_voltage from=1300n to=1500n
meas tran rl_value avg v(replica) from=1300n to=1500n
let follower_ma = 1.125*rl_drop/rl_value
let follower_share_pct = 100*follower_ma*1e-3/current_final

print settle_ns idle_mvpp power_mw follower_ma follower_share_pct
.endc

.end
