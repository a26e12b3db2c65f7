beilna iip3: two-tone intermodulation at 2.13 and 2.15 GHz, high gain
* ---------------------------------------------------------------------------
* iip3.spice  Two-tone output waveforms at three input levels
* ---------------------------------------------------------------------------
* IIP3 is taken at -40 dBm available per tone, where the IM3 slope is still
* 3 dB/dB. Above that, fifth-order terms add to the third-order products,
* the slope passes 3.1, and the extrapolated figure falls (by about 0.5 dB
* at -30 dBm and 1.7 dB at -25 dBm per tone on the extracted macro at tt).
* The second level gives the IM3 slope, and the third the large-signal
* figure that a receiver with two strong blockers sees.

.param gain_hi=1 gain_flip=1
.param emf=6.3246m
.include benches/fixture.spice

* KLU gives the same figures as the default solver on the extracted macro (to
* 1e-5 dB) and runs about 10 percent faster. It stays out of the other decks,
* because it breaks .noise.
.option klu

Vsupply  vsupply  0        dc {vdd}
Vtone1   tone1    0        dc 0 sin(0 {emf} 2.13e9)
Vtone2   emf      tone1    dc 0 sin(0 {emf} 2.15e9)
Rsource  emf      RFIN     50
Rload    RFOUT    VSS        50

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

* -30 dBm per tone
alterparam emf = 20m
reset
tran 1p 120n 20n 1p
linearize v(RFOUT) v(VSS)
let output = v(RFOUT) - v(VSS)
wrdata iip3_30.dat output
.endc

.end
