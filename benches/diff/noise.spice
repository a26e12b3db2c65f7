beilna_diff noise: noise figure at 2.14 GHz against a 100 ohm differential source
* ---------------------------------------------------------------------------
* noise.spice  Differential noise figure at 2.14 GHz, both gain modes
* ---------------------------------------------------------------------------
* The source is an ideal balun into two 50 ohm resistors at the corner's
* temperature. Both resistors' noise is taken out of the total and the figure
* is referred to 4kT0 (100 ohm) at T0 = 290 K. A balanced pad of two matched
* 6 dB pads checks that arithmetic: it must read 1 + 7 T/290.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/diff/fixture.spice

Vsupply  vsupply  0        dc {vdd}

* balun and source
Vemf     emf      0        dc 0 ac 1
Esource_p emf_p   0        emf      0        0.5
Esource_n emf_n   0        emf      0        -0.5
Rsource_p emf_p   RFIN_P   50
Rsource_n emf_n   RFIN_N   50
Rload_p  RFOUT_P  VSS      50
Rload_n  RFOUT_N  VSS      50

* reference pad
Vpad     pad_emf  0        dc 0 ac 1
Epad_p   pad_emf_p 0       pad_emf  0        0.5
Epad_n   pad_emf_n 0       pad_emf  0        -0.5
Rpadsrc_p pad_emf_p pad_in_p 50
Rpadsrc_n pad_emf_n pad_in_n 50
Rshunt1_p pad_in_p 0       150
Rseries_p pad_in_p pad_out_p 37.5
Rshunt2_p pad_out_p 0      150
Rpadload_p pad_out_p 0     50
Rshunt1_n pad_in_n 0       150
Rseries_n pad_in_n pad_out_n 37.5
Rshunt2_n pad_out_n 0      150
Rpadload_n pad_out_n 0     50
Btemp    celsius  0        v=temper

.control
define noise_figure(total, source_p, source_n, input) 10*log10(1 + (total^2 - source_p^2 - source_n^2)/(4*1.380649e-23*290*100*(total/input)^2))

* corner temperature
op
let kelvin = v(celsius) + 273.15
set kelvin_value = "$&kelvin"

* high gain
noise v(RFOUT_P, RFOUT_N) Vemf lin 1 2.14e9 2.14e9 1
let nf_hg_db = noise_figure(onoise_spectrum, onoise_rsource_p, onoise_rsource_n, inoise_spectrum)
print nf_hg_db

* reference pad
noise v(pad_out_p, pad_out_n) Vpad lin 1 2.14e9 2.14e9 1
let nf_pad_db = noise_figure(onoise_spectrum, onoise_rpadsrc_p, onoise_rpadsrc_n, inoise_spectrum)
let nf_pad_expected_db = 10*log10(1 + 7*$kelvin_value/290)
let nf_pad_error_db = abs(nf_pad_db - nf_pad_expected_db)
print nf_pad_error_db

* low gain
alterparam gain_hi=0
reset
noise v(RFOUT_P, RFOUT_N) Vemf lin 1 2.14e9 2.14e9 1
let nf_lg_db = noise_figure(onoise_spectrum, onoise_rsource_p, onoise_rsource_n, inoise_spectrum)
print nf_lg_db
.endc

.end
