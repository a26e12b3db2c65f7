* ---------------------------------------------------------------------------
* surroundings.spice  Package with 3 VSS wires, generated
* ---------------------------------------------------------------------------
* Typed out by design/package/make_variants.py, which is edited instead.
* The including deck sets vsupply and the parameters gain_hi (starting level
* of GAIN_HI), gain_flip (its change), en (starting level of EN) and en_rise
* (the time at which EN rises from 0). Board nodes are lower case and return
* to node 0; the die's ground is VSS.

.subckt bond_wire board die
Lwire    board    wire     1n
Rwire    wire     die      0.5
.ends bond_wire

* ===========================================================================
* Package
* ===========================================================================

Xwire_vdd    vsupply  VDD      bond_wire

Xwire_vss1   0        VSS      bond_wire
Xwire_vss2   0        VSS      bond_wire
Xwire_vss3   0        VSS      bond_wire

* die attach over the package's paddle
Cattach  VSS      0        1p
Xwire_ls     0        LS_RTN   bond_wire
Xwire_rfin   RFIN     RFIN_PAD bond_wire
Xwire_ibias  ibias_board IBIAS bond_wire
Xwire_gain   gain_board GAIN_HI bond_wire
Xwire_en     en_board EN       bond_wire

* ===========================================================================
* Board sources
* ===========================================================================

.include board.spice
