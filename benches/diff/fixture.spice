* ---------------------------------------------------------------------------
* fixture.spice  beilna_diff in its package, shared by its testbenches
* ---------------------------------------------------------------------------
* The including deck sets vsupply, the drive at the board's RFIN_P and RFIN_N,
* the loads of RFOUT_P and RFOUT_N on the die's VSS, and the parameters
* gain_hi, gain_flip, en and en_rise.

.include netlists/beilna_diff.spice
.include benches/diff/surroundings.spice

Xdut     RFIN_P_PAD RFIN_N_PAD RFOUT_P RFOUT_N VDD VSS LS_RTN IBIAS GAIN_HI EN beilna_diff
