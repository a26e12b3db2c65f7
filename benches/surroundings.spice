* ---------------------------------------------------------------------------
* surroundings.spice  Bond wire, reference current and gain pin source
* ---------------------------------------------------------------------------
* The including deck sets vsupply and the parameters gain_hi (starting level
* of GAIN_HI) and gain_flip (its change).

* bond wire
Lbond    vsupply  bond     1n
Rbond    bond     VDD      0.5

* reference current
Iref     0        IBIAS    dc 200u
Rref     IBIAS    0        1meg

* gain pin, 100 ohm and 100 ps edges
Vgain    gain_src 0        dc {gain_hi*vdd} pwl(0 {gain_hi*vdd} {gain_flip} {gain_hi*vdd} {gain_flip+100p} {(1-gain_hi)*vdd})
Rgain    gain_src GAIN_HI  100
