LEF abstract of beilna_macro
============================

1. Design
---------

layout/lef.py reads the drawn GDS and writes lef/beilna_macro.lef, which is
committed with its first line naming the script and the GDS. ``make gds``
writes a fresh copy to build/lef/beilna_macro.lef after
build/gds/beilna_macro.gds, ``make lef`` copies it over the committed one,
and signoff's rebuilt check in signoff/beilna_macro.toml fails while the two
differ. The abstract holds:

- MACRO, CLASS BLOCK, ORIGIN (the negated lower-left corner) and SIZE from
  the top cell's bounding box over every layer;
- one PIN for each text on a metal layer of the top cell (datatypes 0, 2
  and 25), whose PORT is the smallest drawn shape on that metal, at any
  depth, that holds the label;
- OBS on every metal layer that holds shapes, covering the merged drawn and
  pin shapes less the pin rectangles, split into rectangles.

Labels are read as they are found, so a new pin such as EN needs no change
in the script. Directions come from a table in the script, and a name that
is not in it is an INOUT signal. The pins of the macro as drawn on this
branch are listed below.

========= ========= ======== =========
pin       direction use      layer
========= ========= ======== =========
RFIN      INPUT     SIGNAL   Metal5
GAIN_HI   INPUT     SIGNAL   Metal2
IBIAS     INPUT     SIGNAL   Metal3
RFOUT     OUTPUT    SIGNAL   Metal5
VDD       INOUT     POWER    TopMetal1
VSS       INOUT     GROUND   Metal5
node_a    INOUT     SIGNAL   Metal4
lg_in     INOUT     SIGNAL   TopMetal1
gate      INOUT     SIGNAL   TopMetal1
src       INOUT     SIGNAL   TopMetal1
drain     INOUT     SIGNAL   TopMetal1
vdd_rf    INOUT     SIGNAL   TopMetal1
vdd_chip  INOUT     SIGNAL   TopMetal1
========= ========= ======== =========

EN is in the table as an input, ready for the pin that the power-down
switch brings.

2. Runs
-------

``signoff run signoff/beilna_macro.toml --only lef``, with ``lef =
["lef/{cell}.lef"]`` in the configuration's library, passed its three
items: a size of 477.2 by 350.05 um, 13 pins, and no piece of metal under
no PIN or OBS. The whole run of signoff/beilna_macro.toml was not made
here. tests/test_lef.py draws a small macro (tests/cases/lef_macro.py) in
each test and checks the size, the origin of a shifted cell, each pin's
rectangle, direction and use, a pin on a placed cell's metal, a repeated
pin, a pin of two boxes, that every metal lies under exactly one PIN or
OBS, and the refusal of a label on no metal, a cell with no labels, a
missing cell and a missing GDS.

3. Limits
---------

The obstruction is the drawn metal itself, with no halo.
