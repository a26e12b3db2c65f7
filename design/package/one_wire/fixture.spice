* ---------------------------------------------------------------------------
* fixture.spice  Macro on one ground wire, ports on the board
* ---------------------------------------------------------------------------
* The die's ground and Ls's return share one ground wire, and the bench's VSS is
* the board, so both ports are referenced to the board.

.include netlists/beilna.spice
.include benches/surroundings.spice

Xdut     RFIN_PAD RFOUT VDD die_vss LS_RTN IBIAS GAIN_HI EN beilna

* Ls's own ground wire, kept in series so that Ls is the design's
Xls_wire LS_RTN   die_vss  bond_wire
