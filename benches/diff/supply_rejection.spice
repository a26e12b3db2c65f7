beilna_diff supply: supply tone at the differential output, and decap peaking
* ---------------------------------------------------------------------------
* supply_rejection.spice  Supply tone to the differential output
* ---------------------------------------------------------------------------
* Identical halves cancel the tone exactly, and db of an exact zero stops the
* run, so the differential tone is floored at 1e-15 V (300 dB). The row reads
* the mismatch samples, where the cancellation is not exact.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/diff/fixture.spice

Vsupply  vsupply  0        dc {vdd} ac 1
Rsource_p RFIN_P  0        50
Rsource_n RFIN_N  0        50
Rload_p  RFOUT_P  VSS      50
Rload_n  RFOUT_N  VSS      50

.control

* high gain
ac dec 100 10e6 10e9
let rejection_hg = -db(mag(v(RFOUT_P) - v(RFOUT_N)) + 1e-15)
let common_hg = -db((v(RFOUT_P) + v(RFOUT_N))/2 - v(VSS))
let onchip_db = db(v(xdut.vdd_chip) - v(VSS))
meas ac rejection_hg_db find rejection_hg at=2.14e9
meas ac common_hg_db find common_hg at=2.14e9
meas ac onchip_low find onchip_db at=10e6
meas ac onchip_peak max onchip_db from=10e6 to=10e9
let peaking_db = onchip_peak - onchip_low
print peaking_db rejection_hg_db common_hg_db
set rejection_hg_value = "$&rejection_hg_db"

* low gain
alterparam gain_hi=0
reset
ac dec 100 10e6 10e9
let rejection_lg = -db(mag(v(RFOUT_P) - v(RFOUT_N)) + 1e-15)
meas ac rejection_lg_db find rejection_lg at=2.14e9

let rejection_hg_db = $rejection_hg_value
let rejection_db = rejection_hg_db
if rejection_lg_db < rejection_hg_db
  let rejection_db = rejection_lg_db
end
print rejection_lg_db rejection_db
.endc

.end
