* ---------------------------------------------------------------------------
* two_tone.spice  Two tones at 2.13 and 2.15 GHz into the macro
* ---------------------------------------------------------------------------
* The including deck sets emf, the EMF of each tone; half of it reaches a
* matched input.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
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
