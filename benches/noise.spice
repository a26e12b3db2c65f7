beilna noise: noise figure at 2.14 GHz in both gain modes
* ---------------------------------------------------------------------------
* noise.spice  Noise figure at 2.14 GHz against a 290 K source
* ---------------------------------------------------------------------------
* The source resistor sits at the corner's temperature, so its own noise is
* taken out of the total and the figure is referred to 4kT0Rs at T0 = 290 K.
* A matched 6 dB pad at the same temperature checks that arithmetic: it must
* read 1 + 7 T/290 with its 50 ohm load counted as added noise.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include benches/fixture.spice

Vsupply  vsupply  0        dc {vdd}
Vemf     emf      0        dc 0 ac 1
Rsource  emf      RFIN     50
Rload    RFOUT    VSS        50

* reference pad
Vpad     pad_emf  0        dc 0 ac 1
Rpadsrc  pad_emf  pad_in   50
Rshunt1  pad_in   0        150
Rseries  pad_in   pad_out  37.5
Rshunt2  pad_out  0        150
Rpadload pad_out  0        50
Btemp    celsius  0        v=temper

.control
define noise_figure(total, source, input) 10*log10(1 + (total^2 - source^2)/(4*1.380649e-23*290*50*(total/input)^2))

* corner temperature
op
let kelvin = v(celsius) + 273.15
set kelvin_value = "$&kelvin"

* high gain
noise v(RFOUT, VSS) Vemf lin 1 2.14e9 2.14e9 1
let nf_hg_db = noise_figure(onoise_spectrum, onoise_rsource, inoise_spectrum)
print nf_hg_db

* reference pad
noise v(pad_out) Vpad lin 1 2.14e9 2.14e9 1
let nf_pad_db = noise_figure(onoise_spectrum, onoise_rpadsrc, inoise_spectrum)
let nf_pad_expected_db = 10*log10(1 + 7*$kelvin_value/290)
let nf_pad_error_db = abs(nf_pad_db - nf_pad_expected_db)
print nf_pad_error_db

* low gain
alterparam gain_hi=0
reset
noise v(RFOUT, VSS) Vemf lin 1 2.14e9 2.14e9 1
let nf_lg_db = noise_figure(onoise_spectrum, onoise_rsource, inoise_spectrum)
print nf_lg_db
.endc

.end
