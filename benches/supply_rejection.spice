beilna supply: supply rejection and decap peaking
* ---------------------------------------------------------------------------
* supply_rejection.spice  Supply tone to output, and decap peaking
* ---------------------------------------------------------------------------

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/fixture.spice

Vsupply  vsupply  0        dc {vdd} ac 1
Rsource  RFIN     0        50
Rload    RFOUT    VSS        50

.control

* high gain
ac dec 100 10e6 10e9
let rejection_hg = -db(v(RFOUT) - v(VSS))
let onchip_db = db(v(xdut.vdd_chip) - v(VSS))
meas ac rejection_hg_db find rejection_hg at=2.14e9
meas ac onchip_low find onchip_db at=10e6
meas ac onchip_peak max onchip_db from=10e6 to=10e9
let peaking_db = onchip_peak - onchip_low

* the two paths that add at the output
* bounce_db is the die's VSS against the source, rf_supply_db vdd_rf against
* the die's VSS; they add with a phase that only the circuit gives. A package
* that ties VSS to the board has no bounce at all, which reads 300 dB, because
* db of an exact zero stops the run.
let bounce = -db(mag(v(VSS)) + 1e-15)
let rf_supply = -db(v(xdut.vdd_rf) - v(VSS))
meas ac bounce_db find bounce at=2.14e9
meas ac rf_supply_db find rf_supply at=2.14e9
print peaking_db rejection_hg_db bounce_db rf_supply_db
set rejection_hg_value = "$&rejection_hg_db"

* low gain
alterparam gain_hi=0
reset
ac dec 100 10e6 10e9
let rejection_lg = -db(v(RFOUT) - v(VSS))
meas ac rejection_lg_db find rejection_lg at=2.14e9

let rejection_hg_db = $rejection_hg_value
let rejection_db = rejection_hg_db
if rejection_lg_db < rejection_hg_db
  let rejection_db = rejection_lg_db
end
print rejection_lg_db rejection_db
.endc

.end
