Benches and faults after the lean macro
=======================================

Seen
  Three things broke while the macro was resized, none in the circuit.
  ``make sensitivity`` stopped at its first run: the supply bench gave
  "argument out of range for db" and "no such vector as bounce" in the
  common-ground variant. The planted damping fault no longer applied with
  ``git apply`` once layout/macro.py was redrawn. And the earlier
  sensitivity recipe had never stopped on a run without rows.

Cause
  The supply bench's new bounce term is the die's VSS against the source.
  The common-ground and one-wire variants tie VSS to the board through a
  0 V source, so the term is an exact zero, and ngspice's db() refuses it.
  The fault's patch carried the old line-width comment of macro.py in its
  context. The recipe's check took its exit status from sed, which succeeds
  on empty input.

Fix
  The bench takes the magnitude of v(VSS) with a floor of 1e-15, so a
  package without bounce reads 300 dB, and says so. The fault's diff part
  was typed out again against the redrawn macro.py, with its first lines
  unchanged, and each of the four patches is checked with ``git apply
  --check`` after every merge. The sensitivity targets now stop when a run
  prints no row or a row that was not measured. The clean-clone CI run of
  commit 0040fdd caught all four faults.
