# ---------------------------------------------------------------------------
# draw.py  Shapes, kit PCells and device helpers for the drawn cells
# ---------------------------------------------------------------------------
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder and deletes them, so builds that run side by side (the
# planted faults) each get a folder of their own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

# ===========================================================================
# Layers and rules
# ===========================================================================

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
PIN_TEXT = {metal: (LAYERS[metal][0], 25) for metal in METALS + ["TopMetal1"]}

CUT = 0.19              # Via1 to Via4
CUT_SPACE = 0.22
CUT_MARGIN = 0.05       # metal around a cut, every side
ARRAY_SPACE = 0.29      # cuts in arrays over three by three
CONTACT = 0.16
TOPVIA = 0.42
TOPVIA_SPACE = 0.42
STRIP = 2 * CUT_MARGIN + CUT    # metal over a source or drain strip
GATE_OFFSET = 0.25      # gate bar from the active edge
GATE_BAR = 0.30
HALF_STRIP = 0.55       # share of a finger that carries vias

def um(value):
    return int(round(value * 1000))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


class Canvas:
    """One cell of a layout, drawn box by box and PCell by PCell."""

    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cache = {}
        self.places = {}

    # ---- shapes -----------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.index[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Cuts centred in a box, as many as fit."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) // pitch) + 1)
        rows = max(1, int((y2 - y1 - size) // pitch) + 1)
        if columns > 3 and rows > 3 and space < ARRAY_SPACE:
            return self.cuts(layer, x1, y1, x2, y2, size, ARRAY_SPACE)
        x0 = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal from low to high over one box, with every via between."""
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            self.cuts(CUTS[metal], x1 + CUT_MARGIN, y1 + CUT_MARGIN, x2 - CUT_MARGIN, y2 - CUT_MARGIN,
                      CUT, CUT_SPACE)

    def pad(self, x, y, low, high, size=0.8):
        half = size / 2
        self.stack(x - half, y - half, x + half, y + half, low, high)

    def wire(self, layer, width, *points):
        """Manhattan path through the points, square ends."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, net, layer, x, y):
        self.top.shapes(self.layout.layer(*PIN_TEXT[layer])).insert(db.Text(net, db.Trans(um(x), um(y))))

    # ---- kit cells --------------------------------------------------------

    def pcell(self, name, parameters, x, y, rotation=0):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        cell = self.cache[key]
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, um(x), um(y))))
        return cell

    def mos(self, kind, finger, length, fingers, x, y):
        self.pcell(kind, {"w": f"{finger * fingers:.3f}u", "l": f"{length}u", "ng": fingers}, x, y)
        return Mos(self, kind, finger, length, fingers, x, y)

    def resistor(self, kind, width, length, x, y):
        self.pcell(kind, {"w": f"{width}u", "l": f"{length}u"}, x, y)
        return Resistor(x, y, width, length)

    def capacitor(self, side, x, y):
        self.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
        return Capacitor(self, x, y, side)

    def tie(self, kind, x1, y1, x2, y2):
        self.pcell(kind, {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)

    def ring(self, x1, y1, x2, y2, width=1.0, kind="ptap1"):
        """Tie ring of four pieces, joined on Metal1 across the corner gaps."""
        gap = 0.4
        self.tie(kind, x1, y1, x2, y1 + width)
        self.tie(kind, x1, y2 - width, x2, y2)
        self.tie(kind, x1, y1 + width + gap, x1 + width, y2 - width - gap)
        self.tie(kind, x2 - width, y1 + width + gap, x2, y2 - width - gap)
        for edge in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                     (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box("Metal1", *edge)

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, mirror, um(x), um(y))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Mos:
    """A PCell transistor: fingers upright, active corner at (x, y)."""

    def __init__(self, core, kind, finger, length, fingers, x, y):
        self.core, self.kind, self.finger, self.length, self.fingers = core, kind, finger, length, fingers
        self.x, self.y = x, y
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.30
        self.bottom, self.top = y, y + finger
        self.right = x + self.width

    def strip(self, number):
        return self.x + 0.15 + number * self.pitch

    def gate(self, number):
        left = self.x + 0.34 + number * self.pitch
        return left, left + self.length

    def gate_bar(self, side, groups, x1=None, x2=None):
        """Poly bars over groups of fingers, contacts, one Metal1 bar from x1 to x2."""
        core = self.core
        if side == "top":
            edge, sign = self.top, 1
        else:
            edge, sign = self.bottom, -1
        near, far = edge + sign * GATE_OFFSET, edge + sign * (GATE_OFFSET + GATE_BAR)
        for group in groups:
            left, right = self.gate(group[0])[0], self.gate(group[-1])[1]
            core.box("GatPoly", left - 0.1, near, right + 0.1, far)
            for number in group:
                a, b = self.gate(number)
                core.box("GatPoly", a, edge, b, near)
                middle = (a + b) / 2
                core.box("Cont", middle - CONTACT / 2, (near + far) / 2 - CONTACT / 2,
                         middle + CONTACT / 2, (near + far) / 2 + CONTACT / 2)
        x1 = self.x if x1 is None else x1
        x2 = self.right if x2 is None else x2
        core.box("Metal1", x1, near + sign * 0.02, x2, far - sign * 0.02)
        return (near + far) / 2

    def strips(self, numbers, layer, to_y, width=STRIP):
        """Source or drain strips brought up to layer and run to to_y."""
        core = self.core
        # Vias over the half of the finger nearer the bus only, so that facing
        # source and drain strips overlap little on Metal2 and above.
        reach = snap(max(HALF_STRIP * self.finger, 1.0))
        if to_y < self.bottom:
            low, high = self.bottom + 0.1, self.bottom + reach
        else:
            low, high = self.top - reach, self.top - 0.1
        for number in numbers:
            centre = self.strip(number)
            core.stack(centre - STRIP / 2, low, centre + STRIP / 2, high, "Metal1", layer)
            if width > STRIP:
                core.box(layer, centre - width / 2, low, centre + width / 2, high)
            core.box(layer, centre - width / 2, min(to_y, low), centre + width / 2, max(to_y, high))

    def dummies(self):
        """Floating poly lines at both ends, one pitch out."""
        for x in (self.x - 0.21 - self.length, self.right + 0.21):
            self.core.box("GatPoly", x, self.bottom - 0.18, x + self.length, self.top + 0.18)


class Resistor:
    """A PCell resistor: body upright, terminals below and above."""

    def __init__(self, x, y, width, length):
        self.x, self.y, self.width, self.length = x, y, width, length

    def terminal(self, end):
        y = self.y - 0.28 if end == "bottom" else self.y + self.length + 0.28
        return self.x + self.width / 2, y

    def connect(self, core, end, high, size=None):
        x, y = self.terminal(end)
        width = max(self.width - 0.04, 0.6) if size is None else size
        core.stack(x - width / 2, y - 0.2, x + width / 2, y + 0.2, "Metal1", high)
        return x, y


class Capacitor:
    """A PCell MIM: bottom plate Metal5, top plate TopMetal1."""

    def __init__(self, core, x, y, side):
        self.core, self.x, self.y, self.side = core, x, y, side

    def bottom_tab(self, edge, low="Metal3", length=3.0, span=None):
        """Metal5 tab off one edge of the bottom plate, down to low."""
        core, x, y, side = self.core, self.x, self.y, self.side
        margin = 0.6
        start, end = span if span else (0.0, side)
        if edge == "south":
            tab = (x + start, y - margin - length, x + end, y - margin)
        elif edge == "north":
            tab = (x + start, y + side + margin, x + end, y + side + margin + length)
        elif edge == "west":
            tab = (x - margin - length, y + start, x - margin, y + end)
        else:
            tab = (x + side + margin, y + start, x + side + margin + length, y + end)
        core.box("Metal5", *tab)
        core.stack(*tab, low, "Metal5")
        return tab

    def top_tab(self, edge, low="Metal3", length=5.0, width=3.0):
        """TopMetal1 tab off the top plate, past the bottom plate, down to low."""
        core, x, y, side = self.core, self.x, self.y, self.side
        reach = 0.6 + 1.5
        if edge == "south":
            centre = x + side / 2
            core.box("TopMetal1", centre - width / 2, y - reach - length, centre + width / 2, y + 2.0)
            landing = (centre - width / 2, y - reach - length, centre + width / 2, y - reach)
        elif edge == "north":
            centre = x + side / 2
            core.box("TopMetal1", centre - width / 2, y + side - 2.0, centre + width / 2, y + side + reach + length)
            landing = (centre - width / 2, y + side + reach, centre + width / 2, y + side + reach + length)
        elif edge == "west":
            centre = y + side / 2
            core.box("TopMetal1", x - reach - length, centre - width / 2, x + 2.0, centre + width / 2)
            landing = (x - reach - length, centre - width / 2, x - reach, centre + width / 2)
        else:
            centre = y + side / 2
            core.box("TopMetal1", x + side - 2.0, centre - width / 2, x + side + reach + length, centre + width / 2)
            landing = (x + side + reach, centre - width / 2, x + side + reach + length, centre + width / 2)
        x1, y1, x2, y2 = landing
        core.box("Metal5", x1, y1, x2, y2)
        core.cuts("TopVia1", x1 + 0.45, y1 + 0.45, x2 - 0.45, y2 - 0.45, TOPVIA, TOPVIA_SPACE)
        core.stack(x1, y1, x2, y2, low, "Metal5")
        return landing
