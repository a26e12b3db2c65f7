Model transient stalls in the package
=====================================

Seen
  The first fitted card of the reworked model ran its S-parameter and supply
  runs in the model bench at tt, and its stepped-drive transient stopped
  with "Timestep too small" at the first change of drive level (8 ns), with
  a time step of 5e-24 s, at a node named
  ``n.xdut.nmodel#implicit_equation_1``. Small changes to the card (a
  rounded k_drive_lg) moved the failure between the two gain modes. The
  same card ran to the end in a small deck with the die's VSS on node 0,
  and failed in that deck with VSS on one inductor and 1 pF to ground.

Cause
  OpenVAF adds an implicit equation for every ddt(I()) in a voltage
  contribution and for every ddt() multiplied by a value that depends on a
  node voltage. The model's series inductors were written as
  ``V(a, b) <+ r * I(a, b) + l * ddt(I(a, b))``, and every capacitor as
  ``c * ddt(V())``, where c and l are blended between the modes by
  V(gain). Those equations stalled the transient once VSS floated on the
  package's wires and the 1 pF die attach. An inductance of exactly zero in
  that form also stalled it, and the first output fit (a series R, L and C)
  held L at zero at tt.

Fix
  Every inductor current is a node voltage over a 1 kohm scale, with its
  flux equation on that node, and every reactive term is the ddt() of a
  charge or flux in node voltages (``ddt(c_in * V(gate, ls_rtn))``). With
  that form the model has no implicit equation, an inductance of zero is
  allowed, and the stepped drive runs at every corner in under a second.
  The drive's level changes are tanh steps in a B source rather than PWL
  corners, so the run has no breakpoints.

  The earlier model had the same terms, and its sweep decks stopped in the
  package in the same way (note 19). That is the likely cause there too,
  though those decks were not rerun with the earlier model.
