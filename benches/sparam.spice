beilna sparam: two-port S-parameters in both gain modes
* ---------------------------------------------------------------------------
* sparam.spice  S-parameters, 0.1 to 10 GHz, both gain modes
* ---------------------------------------------------------------------------

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/fixture.spice

Vsupply  vsupply  0        dc {vdd}
Vin      RFIN     0        dc 0 ac 1 portnum 1 z0 50
Vout     RFOUT    VSS        dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50

* high gain
sp lin 991 0.1e9 10e9 0
wrs2p hg.s2p

* low gain
alterparam gain_hi=0
reset
sp lin 991 0.1e9 10e9 0
wrs2p lg.s2p
.endc

.end
