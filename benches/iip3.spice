beilna iip3: two-tone intermodulation at 2.13 and 2.15 GHz, high gain
* ---------------------------------------------------------------------------
* iip3.spice  Two-tone output waveforms at -40 and -35 dBm per tone
* ---------------------------------------------------------------------------
* IIP3 is taken at -40 dBm available per tone, where the IM3 slope is still
* 3 dB/dB. Above that, fifth-order terms add to the third-order products,
* the slope passes 3.1, and the extrapolated figure falls (by about 0.5 dB
* at -30 dBm and 1.7 dB at -25 dBm per tone on the extracted macro at tt).
* The second level gives the IM3 slope. The large-signal figure at -30 dBm
* per tone has its own deck, iip3_large.spice, so that the two run side by
* side.

.param emf=6.3246m
.include benches/two_tone.spice

* The 100 ns window puts 2.11, 2.13, 2.15 and 2.17 GHz on exact 10 MHz bins.
* It opens after 20 ns because the IM3 products are still 0.2 dB off at 10 ns.
* The 1 ps step matches the linearize grid, so the resampling adds no
* interpolation error of its own.
.control
save v(RFOUT) v(VSS)

* -40 dBm per tone: 6.3246 mV EMF
tran 1p 120n 20n 1p
linearize v(RFOUT) v(VSS)
let output = v(RFOUT) - v(VSS)
wrdata iip3_40.dat output

* -35 dBm per tone
alterparam emf = 11.2468m
reset
tran 1p 120n 20n 1p
linearize v(RFOUT) v(VSS)
let output = v(RFOUT) - v(VSS)
wrdata iip3_35.dat output
.endc

.end
