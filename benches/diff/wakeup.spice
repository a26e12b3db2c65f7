beilna_diff wakeup: off current with EN low, then wake-up from EN rising, no RF input
* ---------------------------------------------------------------------------
* wakeup.spice  Off current and wake-up time of beilna_diff
* ---------------------------------------------------------------------------
* The operating point is taken with EN low and the 200 uA reference still
* driven, which then returns to VSS through the IBIAS switch. The wake-up
* runs from EN crossing half the supply at the die's pin until the supply
* current is within 2 percent of its final value and the P half's node a
* within 5 mV of its own, whichever is later.

.param gain_hi=1 gain_flip=1 en=0 en_rise=10n
.include benches/diff/fixture.spice

Vsupply  vsupply  0        dc {vdd}
Rsource_p RFIN_P  0        50
Rsource_n RFIN_N  0        50
Rload_p  RFOUT_P  VSS      50
Rload_n  RFOUT_N  VSS      50

.control
save v(vsupply) v(EN) v(IBIAS) v(VSS) v(xdut.node_a_p) i(Vsupply) i(l.xwire_ibias.lwire)
tran 0.5n 1300n

let supply_current = -i(Vsupply)
let node_a = v(xdut.node_a_p) - v(VSS)

* off state, before EN rises
meas tran off_amps avg supply_current from=2n to=9n
meas tran switch_amps avg i(l.xwire_ibias.lwire) from=2n to=9n
let ibias_pin = v(IBIAS) - v(VSS)
meas tran ibias_off avg ibias_pin from=2n to=9n
let off_current_ua = off_amps*1e6
let switch_current_ua = switch_amps*1e6
let ibias_off_mv = ibias_off*1e3
let switch_ohm = ibias_off/switch_amps
print off_current_ua switch_current_ua ibias_off_mv switch_ohm

* EN at the pin
meas tran supply_level avg v(vsupply) from=2n to=9n
let en_fraction = (v(EN) - v(VSS))/supply_level
meas tran t_enable when en_fraction=0.5 rise=1

* settling of the supply current and of node a
meas tran current_final avg supply_current from=1200n to=1300n
let band = abs(supply_current/current_final - 1)
meas tran node_a_final avg node_a from=1200n to=1300n
let node_a_error = abs(node_a - node_a_final)
let on_current_ma = current_final*1e3
print on_current_ma

* A macro that never turns off leaves a settling measure without a crossing.
* The measure then keeps this start value and the wake-up is not printed, so
* its row fails while the off current is still printed and judged.
let t_current = -1
let t_node_a = -1
meas tran t_current when band=0.02 cross=last
meas tran t_node_a when node_a_error=5m cross=last
if (t_current > 0) & (t_node_a > 0)
  let current_ns = (t_current - t_enable)*1e9
  let node_a_ns = (t_node_a - t_enable)*1e9
  let wakeup_ns = current_ns
  if node_a_ns > current_ns
    let wakeup_ns = node_a_ns
  end
  print current_ns node_a_ns wakeup_ns
else
  echo "a settling measure found no crossing, so no wake-up is printed"
end
.endc

.end
