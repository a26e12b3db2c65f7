Own rule benches and the analog configuration
=============================================

Seen
  The rule measure (layout/rules.py) and the kit's KLayout LVS deck
  (layout/kit_lvs.py) were first placed as command benches in
  signoff/beilna_core.toml. ``signoff run signoff/beilna_core.toml`` refused
  both. A command bench of a configuration of kind analog must name the cell
  it measures, and must then read $SIGNOFF_NETLIST, the extracted netlist,
  or its figures are discarded ("never read $SIGNOFF_NETLIST, so its figures
  are not this circuit's").

Cause
  Both scripts measure the drawn GDS (and, for LVS, the schematic). The
  extracted netlist plays no part in either, so reading it would only satisfy
  the check.

Fix
  The two benches and their rows (latchup_tie_distance, wide_line_spacing,
  kit_lvs) sit in signoff/beilna.toml, whose kind (models) runs a command
  bench with no cell. They run once, at tt, with no_corners. The layout fault
  that the LU.b row catches is listed there too. signoff/beilna_core.toml
  keeps DRC, LVS, extraction and the locked core_step row.
