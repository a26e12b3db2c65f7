* ---------------------------------------------------------------------------
* fixture.spice  Macro in its package, shared by every beilna testbench
* ---------------------------------------------------------------------------
* The including deck sets vsupply, the drive at the board's RFIN, the RFOUT
* load on the die's VSS, and the parameters gain_hi, gain_flip, en and
* en_rise.

.include netlists/beilna.spice
.include benches/surroundings.spice

Xdut     RFIN_PAD RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN beilna
