beilna_diff startup: power-up from supply off, with no RF input
* ---------------------------------------------------------------------------
* startup.spice  Power-up settling, idle output and power
* ---------------------------------------------------------------------------

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.param ramp=100n
.include benches/diff/fixture.spice

Vsupply  vsupply  0        dc 0 pwl(0 0 {ramp} {vdd})
Rsource_p RFIN_P  0        50
Rsource_n RFIN_N  0        50
Rload_p  RFOUT_P  VSS      50
Rload_n  RFOUT_N  VSS      50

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

* idle output, each side and differential
let idle_p = v(RFOUT_P) - v(VSS)
let idle_n = v(RFOUT_N) - v(VSS)
let idle_diff = v(RFOUT_P) - v(RFOUT_N)
meas tran idle_p_pp pp idle_p from=1300n to=1500n
meas tran idle_n_pp pp idle_n from=1300n to=1500n
meas tran idle_diff_pp pp idle_diff from=1300n to=1500n
let idle_mvpp = idle_p_pp*1e3
if idle_n_pp > idle_p_pp
  let idle_mvpp = idle_n_pp*1e3
end
let idle_diff_mvpp = idle_diff_pp*1e3

let power_mw = supply_final*current_final*1e3
print settle_ns idle_mvpp idle_diff_mvpp power_mw
.endc

.end
