beilna follower_step: small step through the Ld tank into the follower
* ---------------------------------------------------------------------------
* follower_step.spice  QFG follower loop overshoot on the core's own bias
* ---------------------------------------------------------------------------
* The tank rings at 2.14 GHz, so node c is divided by the drain's change at
* the same instant and the overshoot is taken on that ratio.

.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include netlists/beilna.spice
.include benches/surroundings.spice

Vsupply  vsupply  0        dc {vdd}

Xsupply  VDD vdd_chip vdd_rf dump VSS supply
Xcore    gate src drain dump out node_a steer IBIAS EN vdd_rf vdd_chip VSS beilna_core
Xgain    GAIN_HI steer vdd_rf VSS gain_drv
Rsource  RFIN     0        50
XCin     lg_in    RFIN_PAD cap_cmim w=81.6u l=81.6u
XLg      lg_in    gate     inductor_q10 l=2.9n
XLs      src      LS_RTN   inductor_q10 l=0.5n

* 10 mV step with a 20 ps edge at the tank top
Vstep    tank_top vdd_rf   dc 0 pwl(0 0 1n 0 1.02n 10m)
XLd      tank_top drain    inductor_q10 l=5n
XCd      drain    tank_top cap_cmim w=24.4u l=24.4u
XRdamp   tank_top drain    VSS rppd w=2u l=3.96u

* 50 ohm load through a 1 nF bench block
Cblock   out      load     1n
Rload    load     VSS      50

.control
tran 1p 3n 0 1p
meas tran drain_before find v(drain) at=0.99n
meas tran out_before find v(out) at=0.99n
let drain_change = v(drain) - drain_before
let out_change = v(out) - out_before
meas tran drain_least min drain_change from=1.02n to=3n
if drain_least > 3m
  let ratio = out_change/drain_change
  meas tran ratio_peak max ratio from=1.02n to=3n
  meas tran ratio_reference find ratio at=1.22n
  let overshoot_pct = 100*(ratio_peak/ratio_reference - 1)
  print ratio_reference overshoot_pct
else
  echo "drain change fell under 3 mV, so no ratio is taken"
end
.endc

.end
