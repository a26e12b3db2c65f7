* ---------------------------------------------------------------------------
* surroundings.spice  beilna_diff's package, reference current and pin sources
* ---------------------------------------------------------------------------
* The including deck sets vsupply and the parameters gain_hi, gain_flip, en
* and en_rise, as for beilna. Board nodes are lower case and return to node
* 0; the die's ground is VSS.

.subckt bond_wire board die
Lwire    board    wire     1n
Rwire    wire     die      0.5
.ends bond_wire

* ===========================================================================
* Package
* ===========================================================================

* Mutual coupling between wires is not modelled.
Xwire_vdd    vsupply  VDD      bond_wire

* beilna's six ground wires
Xwire_vss1   0        VSS      bond_wire
Xwire_vss2   0        VSS      bond_wire
Xwire_vss3   0        VSS      bond_wire
Xwire_vss4   0        VSS      bond_wire
Xwire_vss5   0        VSS      bond_wire
Xwire_vss6   0        VSS      bond_wire

* die attach over the package's paddle
Cattach  VSS      0        1p

* one wire for both Ls, so it carries the common-mode current alone
Xwire_ls     0        LS_RTN   bond_wire
Xwire_rfin_p RFIN_P   RFIN_P_PAD bond_wire
Xwire_rfin_n RFIN_N   RFIN_N_PAD bond_wire
Xwire_ibias  ibias_board IBIAS bond_wire
Xwire_gain   gain_board GAIN_HI bond_wire
Xwire_en     en_board EN       bond_wire

* ===========================================================================
* Board sources
* ===========================================================================

.include ../board.spice
