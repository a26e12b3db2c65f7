beilna iip3_large: two-tone intermodulation at -30 dBm per tone, high gain
* ---------------------------------------------------------------------------
* iip3_large.spice  Two-tone output waveform at -30 dBm per tone
* ---------------------------------------------------------------------------
* The window is that of iip3.spice. The products here lie about 40 dB under
* the tones, so a 2 ps step holds the figure within 0.03 dB of the 1 ps step
* at tt (-8.73 against -8.76 dBm) in about two thirds of the time, which
* keeps this bench, the last that signoff starts, inside CI's 20 minutes.

.param emf=20m
.include benches/two_tone.spice

.control
save v(RFOUT) v(VSS)
tran 2p 120n 20n 2p
linearize v(RFOUT) v(VSS)
let output = v(RFOUT) - v(VSS)
wrdata iip3_30.dat output
.endc

.end
