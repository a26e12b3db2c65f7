beilna fourport: wrdata of a differential pad and a transconductance pair
* ---------------------------------------------------------------------------
* fourport.spice  Four-port sp sweeps of ideal elements, written by wrdata
* ---------------------------------------------------------------------------
* tests/test_fourport.py runs it in a scratch folder and reads pad.dat, hg.dat and lg.dat.

.param gm_p=0 gm_n=0 c_out=0

* ports 1 to 4: RFIN_P, RFIN_N, RFOUT_P, RFOUT_N
Vinp     inp      0        dc 0 ac 1 portnum 1 z0 50
Vinn     inn      0        dc 0 ac 1 portnum 2 z0 50
Voutp    outp     0        dc 0 ac 1 portnum 3 z0 50
Voutn    outn     0        dc 0 ac 1 portnum 4 z0 50

* 6 dB differential pi pad in 100 ohm, the 50 ohm pad's values doubled
Rlegp    inp      outp     37.35
Rlegn    inn      outn     37.35
Racin    inp      inn      301
Racout   outp     outn     301

* inverting transconductance pair, the P half stronger and loaded
Gp       outp     0        inp      0        {gm_p}
Gn       outn     0        inn      0        {gm_n}
Cp       outp     0        {c_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pad alone, band sweep
sp lin 7 2.11e9 2.17e9 0
wrdata pad.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* pair, high gain
alterparam gm_p=500m
alterparam gm_n=450m
alterparam c_out=0.3p
reset
sp lin 991 0.1e9 10e9 0
wrdata hg.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* pair, low gain
alterparam gm_p=150m
alterparam gm_n=135m
reset
sp lin 991 0.1e9 10e9 0
wrdata lg.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
