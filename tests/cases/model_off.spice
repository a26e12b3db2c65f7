beilna model: gain and supply current with EN high and low
* ---------------------------------------------------------------------------
* model_off.spice  Off state of the Verilog-A model alone
* ---------------------------------------------------------------------------
* The including test loads build/model/beilna.osdi from its .spiceinit.

.model beilna_fit beilna gm_hg=20m gm_lg=5m idd_hg=5.9m idd_lg=6.2m v_chip0=1.2 i_off=12n
.include ../../model/beilna_model.spice

.param en=1
Vdd      vdd      0        dc 1.2
Vgain    gain     0        dc 1.2
Ven      en       0        dc {en*1.2}
Iref     0        ibias    dc 200u
Vin      in       0        dc 0 ac 1
Rsource  in       rfin     50
Rload    rfout    0        50
Xmodel   rfin rfout vdd 0 0 ibias gain en beilna

.control
op
let supply_on = -i(Vdd)
echo "supply_on = $&supply_on"
ac lin 1 2.14e9 2.14e9
let gain_on = mag(v(rfout))
echo "gain_on = $&gain_on"

alterparam en=0
reset
op
let supply_off = -i(Vdd)
echo "supply_off = $&supply_off"
ac lin 1 2.14e9 2.14e9
let gain_off = mag(v(rfout))
echo "gain_off = $&gain_off"
.endc

.end
