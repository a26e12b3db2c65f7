# ---------------------------------------------------------------------------
# lef_macro.py  Small drawn macro for the LEF writer test
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db

CELL = "small_macro"

NWELL = (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
PIN_TEXT = 25

# placed child, origin in the top cell
CHILD_AT = (10.0, 5.0)

# layer, box in um, in the top cell
TOP_BOXES = (
    (NWELL,     (0.0, 0.0, 50.0, 30.0)),
    (METAL2,    (0.0, 10.0, 2.0, 11.0)),      # RFIN stub
    (METAL2,    (0.0, 10.0, 15.0, 11.0)),     # RFIN line
    (METAL5,    (48.0, 10.0, 50.0, 12.0)),    # RFOUT
    (TOPMETAL1, (20.0, 0.0, 30.0, 4.0)),      # VDD
    (METAL5,    (0.0, 0.0, 4.0, 2.0)),        # VSS, west
    (METAL5,    (46.0, 0.0, 50.0, 2.0)),      # VSS, east
    (METAL5,    (4.0, 0.0, 46.0, 1.0)),       # VSS strap
)

# node on Metal4 is an L of two boxes
NODE = ((0.0, 20.0), (10.0, 20.0), (10.0, 22.0), (2.0, 22.0), (2.0, 28.0), (0.0, 28.0))

# layer, box in um, in the child
CHILD_BOXES = (
    (METAL1, (0.0, 0.0, 20.0, 2.0)),
    (METAL3, (0.0, 4.0, 3.0, 6.0)),           # EN, labelled in the top cell
)

# net, layer, x, y, text datatype
LABELS = (
    ("RFIN",  METAL2,    1.0,  10.5, PIN_TEXT),
    ("RFOUT", METAL5,    49.0, 11.0, PIN_TEXT),
    ("VDD",   TOPMETAL1, 25.0, 2.0,  PIN_TEXT),
    ("VSS",   METAL5,    2.0,  1.0,  PIN_TEXT),
    ("VSS",   METAL5,    48.0, 1.0,  PIN_TEXT),
    ("EN",    METAL3,    11.0, 10.0, PIN_TEXT),
    ("node",  METAL4,    1.0,  25.0, 0),
)


def write(path, shift=(0.0, 0.0), labels=LABELS):
    """The macro with every shape and label moved by shift (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    child = layout.create_cell("child")
    move = db.DTrans(db.DVector(*shift))

    for (layer, datatype), box in TOP_BOXES:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box).transformed(move))
    node = db.DPolygon([db.DPoint(x, y) for x, y in NODE])
    top.shapes(layout.layer(*METAL4)).insert(node.transformed(move))
    for (layer, datatype), box in CHILD_BOXES:
        child.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(),
                                 db.DTrans(db.DVector(CHILD_AT[0] + shift[0], CHILD_AT[1] + shift[1]))))

    for net, (layer, _), x, y, datatype in labels:
        text = db.DText(net, db.DTrans(db.DVector(x + shift[0], y + shift[1])))
        top.shapes(layout.layer(layer, datatype)).insert(text)

    layout.write(str(path))
    return Path(path)
