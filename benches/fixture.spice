* ---------------------------------------------------------------------------
* fixture.spice  Bench surroundings shared by every beilna testbench
* ---------------------------------------------------------------------------
* The including deck sets vsupply, the RFIN drive, the RFOUT load and the
* parameters gain_hi (starting level of GAIN_HI) and gain_flip (its change).

.include netlists/beilna.spice
.include benches/surroundings.spice

Xdut     RFIN RFOUT VDD 0 IBIAS GAIN_HI beilna
