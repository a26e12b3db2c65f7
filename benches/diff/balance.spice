beilna_diff balance: four-port S-parameters in band, both gain modes
* ---------------------------------------------------------------------------
* balance.spice  In-band four-port S-parameters for the mismatch samples
* ---------------------------------------------------------------------------
* Ports 1 to 4 are RFIN_P, RFIN_N, RFOUT_P and RFOUT_N. wrs2p writes two
* ports only, so every S_i_j is written with wrdata.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/diff/fixture.spice

Vsupply  vsupply  0        dc {vdd}
Vin_p    RFIN_P   0        dc 0 ac 1 portnum 1 z0 50
Vin_n    RFIN_N   0        dc 0 ac 1 portnum 2 z0 50
Vout_p   RFOUT_P  VSS      dc 0 ac 0 portnum 3 z0 50
Vout_n   RFOUT_N  VSS      dc 0 ac 0 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames

* high gain
sp lin 7 2.11e9 2.17e9 0
wrdata hg.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* low gain
alterparam gain_hi=0
reset
sp lin 7 2.11e9 2.17e9 0
wrdata lg.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
