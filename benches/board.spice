* ---------------------------------------------------------------------------
* board.spice  Reference current and static pin sources on the board
* ---------------------------------------------------------------------------
* The including deck sets vsupply and the parameters gain_hi (starting level
* of GAIN_HI), gain_flip (its change), en (starting level of EN) and en_rise
* (the time at which EN rises from 0).

* reference current
Iref     0        ibias_board dc 200u
Rref     ibias_board 0     1meg

* gain pin, 100 ohm and 100 ps edges
Vgain    gain_src 0        dc {gain_hi*vdd} pwl(0 {gain_hi*vdd} {gain_flip} {gain_hi*vdd} {gain_flip+100p} {(1-gain_hi)*vdd})
Rgain    gain_src gain_board 100

* enable pin, 100 ohm and 100 ps edges
Ven      en_src   0        dc {en*vdd} pwl(0 {en*vdd} {en_rise} {en*vdd} {en_rise+100p} {vdd})
Ren      en_src   en_board 100
