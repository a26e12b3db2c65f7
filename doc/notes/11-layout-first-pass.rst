First drawing of the core
=========================

The first runs of layout/core.py through ``signoff run
signoff/beilna_core.toml --only drc,lvs`` gave the kit deck's errors below.
Each was mended in the script, and LVS matched from the first complete
drawing.

.. list-table::
   :header-rows: 1

   * - rule
     - cause
     - fix
   * - MIM.e, TM1.b
     - The TopMetal1 tab that leaves a MIM's top plate started at the plate's
       edge, while the PCell draws its TopMetal1 0.33 um inside it, so the tab
       stood alone beside the MIM.
     - The tab starts 2 um inside the plate.
   * - V3.b1, V4.b1
     - Via arrays larger than three by three need 0.29 um between cuts.
     - The cut filler widens the space to 0.29 um for such arrays.
   * - M2.d
     - Metal2 pads on the 0.5 um resistors had 0.14 um2, under the 0.144 um2
       minimum.
     - Resistor pads are at least 0.6 by 0.4 um.
   * - MIM.d
     - Cc1's top-plate landing lay under Cbat's plate.
     - Cbat moved 2.5 um east.
   * - pSD.b
     - Rb1's implant came within 0.08 um of the follower ring's.
     - Rb1 stands on the node b bar and runs upwards, away from the ring.
   * - M1.b, M2.b
     - Mcb's gate pad sat 0.1 um from its drain strip, and a 0.5 um wire
       met a 0.6 um pad with a notch.
     - The pad moved east and the wire matches the pad.
   * - via1_drw_Offgrid
     - Centred cut arrays on a short finger fell off the 5 nm grid.
     - Cut arrays are snapped to the grid.
