* ---------------------------------------------------------------------------
* surroundings.spice  Common ground on one wire
* ---------------------------------------------------------------------------

.subckt bond_wire board die
Lwire    board    wire     1n
Rwire    wire     die      0.5
.ends bond_wire

* ===========================================================================
* Package
* ===========================================================================

Xwire_vdd    vsupply  VDD      bond_wire

* one wire
Lground  0        ground   1n
Rground  ground   die_vss  0.5
Cattach  die_vss  0        1p

Xwire_rfin   RFIN     RFIN_PAD bond_wire
Xwire_ibias  ibias_board IBIAS bond_wire
Xwire_gain   gain_board GAIN_HI bond_wire
Xwire_en     en_board EN       bond_wire

* the bench's reference is the board
Vboard   VSS      0        dc 0

* ===========================================================================
* Board sources
* ===========================================================================

.include board.spice
