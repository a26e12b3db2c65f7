beilna step: gain step at 2.14 GHz between the two modes
* ---------------------------------------------------------------------------
* step.spice  High-gain less low-gain response at 2.14 GHz
* ---------------------------------------------------------------------------

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/fixture.spice

Vsupply  vsupply  0        dc {vdd}
Vin      RFIN     0        dc 0 ac 1 portnum 1 z0 50
Vout     RFOUT    VSS        dc 0 ac 0 portnum 2 z0 50

.control
ac lin 1 2.14e9 2.14e9
let gain_hg = db(2*(v(RFOUT) - v(VSS)))
print gain_hg
set gain_hg_value = "$&gain_hg"

alterparam gain_hi=0
reset
ac lin 1 2.14e9 2.14e9
let gain_lg = db(2*(v(RFOUT) - v(VSS)))

let step_db = $gain_hg_value - gain_lg
print gain_lg step_db
.endc

.end
