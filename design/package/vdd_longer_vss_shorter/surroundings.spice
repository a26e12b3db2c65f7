* ---------------------------------------------------------------------------
* surroundings.spice  VDD wire longer, VSS wires shorter, generated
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

* Each wire is typed out flat, so that a K line can reach its inductor.
* Every inductor runs from the board to the die.
Lwire_vss1     0            vss1_bond    0.8n
Rwire_vss1     vss1_bond    VSS          0.4
Lwire_vdd      vsupply      vdd_bond     1.2n
Rwire_vdd      vdd_bond     VDD          0.6
Lwire_vss2     0            vss2_bond    0.8n
Rwire_vss2     vss2_bond    VSS          0.4
Lwire_en       en_board     en_bond      1n
Rwire_en       en_bond      EN           0.5
Lwire_gain     gain_board   gain_bond    1n
Rwire_gain     gain_bond    GAIN_HI      0.5
Lwire_ibias    ibias_board  ibias_bond   1n
Rwire_ibias    ibias_bond   IBIAS        0.5
Lwire_vss3     0            vss3_bond    0.8n
Rwire_vss3     vss3_bond    VSS          0.4
Lwire_rfin     RFIN         rfin_bond    1n
Rwire_rfin     rfin_bond    RFIN_PAD     0.5
Lwire_vss4     0            vss4_bond    0.8n
Rwire_vss4     vss4_bond    VSS          0.4
Lwire_ls       0            ls_bond      1n
Rwire_ls       ls_bond      LS_RTN       0.5
Lwire_vss5     0            vss5_bond    0.8n
Rwire_vss5     vss5_bond    VSS          0.4
Lwire_vss6     0            vss6_bond    0.8n
Rwire_vss6     vss6_bond    VSS          0.4

* die attach over the package's paddle
Cattach  VSS      0        1p

* ===========================================================================
* Board sources
* ===========================================================================

.include board.spice
