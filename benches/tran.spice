beilna tran: -40 dBm tone with GAIN_HI changing during the run
* ---------------------------------------------------------------------------
* tran.spice  Transient gain in both modes across a gain change
* ---------------------------------------------------------------------------
* The EMF is 6.325 mV, so 3.162 mV reaches a matched input (-40 dBm in 50
* ohm). Gain is 2 Vout/Vemf, as S21, from the peak-to-peak in each window.

.param gain_hi=1 gain_flip=30n
.param emf=6.325m
.include benches/fixture.spice

Vsupply  vsupply  0        dc {vdd}
Vemf     emf      0        dc 0 sin(0 {emf} 2.14e9)
Rsource  emf      RFIN     50
Rload    RFOUT    0        50

.control
tran 5p 100n 0 5p
meas tran emf_pp pp v(emf) from=20n to=30n
meas tran hg_pp pp v(RFOUT) from=20n to=30n
meas tran lg_pp pp v(RFOUT) from=90n to=100n
let gain_hg_db = db(hg_pp/emf_pp*2)
let gain_lg_db = db(lg_pp/emf_pp*2)
let step_db = gain_hg_db - gain_lg_db
print gain_hg_db gain_lg_db step_db
.endc

.end
