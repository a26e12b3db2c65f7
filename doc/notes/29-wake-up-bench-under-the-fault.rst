Wake-up bench voided by the planted fault
=========================================

Seen
  With tests/faults/ibias_switch_left_out.patch applied to a copy,
  ``signoff sim signoff/beilna.toml wakeup --corner tt`` gave no figure at
  all: "the measure t_node_a found nothing, and other figures rest on it".
  The off_current row read "not measured" instead of the 5856 uA that the
  log held, so the fault was caught only because the run broke.

Cause
  A macro that never turns off never leaves the 5 mV band around node a's
  final value, so the settling measure has no crossing, and signoff voids
  the whole run when a failed measure feeds a printed figure. The supply
  current's measure did find a crossing, at the EN edge, where the
  inverter's switching kicks the supply current by more than 2 percent.

Fix
  Both settling measures start from -1 and are listed in the bench's
  may_fail. The bench prints the wake-up only when both found their
  crossing and says so otherwise, so the wake-up row fails as not measured
  while the off current is still printed and judged. On the patched copy
  the off_current row now reads 5856 uA against 1 uA and fails, and on the
  design the figures are unchanged (264.8 ns and 0.0327 uA at tt).
