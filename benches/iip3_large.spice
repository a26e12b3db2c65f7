beilna iip3_large: two-tone intermodulation at -30 dBm per tone, high gain
* ---------------------------------------------------------------------------
* iip3_large.spice  Two-tone output waveform at -30 dBm per tone
* ---------------------------------------------------------------------------
* The window and step are those of iip3.spice.

.param emf=20m
.include benches/two_tone.spice

.control
save v(RFOUT) v(VSS)
tran 1p 120n 20n 1p
linearize v(RFOUT) v(VSS)
let output = v(RFOUT) - v(VSS)
wrdata iip3_30.dat output
.endc

.end
