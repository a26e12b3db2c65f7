# ---------------------------------------------------------------------------
# plot_macro.py  Floorplan of beilna_macro with its inductor keep-outs
# ---------------------------------------------------------------------------
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "doc" / "plots")]

import draw  # noqa: E402,F401  loads the kit's PCell library
import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import plot_layout  # noqa: E402
import spiral  # noqa: E402
from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD  # noqa: E402

GDS = "build/gds/beilna_macro.gds"
CELL = "beilna_macro"
NETLIST = "netlists/beilna.spice"
OUTPUT = "doc/plots/macro_layout.png"

# ===========================================================================
# Coils and keep-outs
# ===========================================================================

MODEL = "inductor_q10"  # lumped inductor of the netlist
PCELL = "inductor2"
WIDTH = 10.0            # um, TopMetal2
SPACE = 2.1             # um, the PCell's minimum
TOPMETAL2 = (134, 0)
GRID = 0.01             # um, the PCell's grid for d
TURNS_MAX = 8
TOLERANCE = 0.01        # of the value, drawn coil against the netlist
# Other metal and the next coil are kept this far outside the PCell's outline,
# which itself already holds fill 30 um off the turns.
CLEARANCE = 25.0        # um
# Keep-outs pushed apart along an edge keep this much between them, because
# boxes that only touch can test as overlapping after rounding.
SEPARATION = 0.01       # um

PIN_TEXT = 25           # datatype of the pin labels
EDGE_TOLERANCE = 5.0    # um, pin label to the macro's edge
MARKER = (255, 0)       # scratch layer of the keep-out outlines
TEXT_SIZE = 20.0        # um
FRAME = 3.0             # um, outline of a keep-out
FONT = "2"              # KLayout's scalable sans font
PIN_TEXT_SIZE = 8.0     # um, the macro's labels carry no size
# The PCell covers its octagon with these two layers, which would hide the turns
COIL_MARKERS = ("46/21", "148/0")

# PCell leads leave at its south side, so each edge turns them to the macro
ROTATION = {"north": 0, "west": 1, "south": 2, "east": 3}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(message):
    raise SystemExit(f"plot_macro: error: {message}")


# ===========================================================================
# Netlist and pins
# ===========================================================================

def spice_number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def inductors(netlist):
    """Name, value (H) and nodes of every lumped inductor in the netlist."""
    if not Path(netlist).is_file():
        fail(f"{netlist}: no such file")
    found = []
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or MODEL not in fields:
            continue
        model = fields.index(MODEL)
        parameters = dict(field.split("=", 1) for field in fields[model + 1:] if "=" in field)
        if "l" not in parameters:
            fail(f"{netlist}: {fields[0]} has no l=")
        found.append((fields[0][1:], spice_number(parameters["l"]), fields[1:model]))
    if not found:
        fail(f"{netlist}: no {MODEL} instance")
    return found


def pins(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != PIN_TEXT:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found[text.string] = db.DPoint(text.x, text.y)
    return found


def edge(name, point, box):
    distances = {
        "west": point.x - box.left, "east": box.right - point.x,
        "south": point.y - box.bottom, "north": box.top - point.y,
    }
    side = min(distances, key=distances.get)
    if distances[side] > EDGE_TOLERANCE:
        fail(f"pin {name} at ({point.x}, {point.y}) is on no edge of {CELL}")
    return side


# ===========================================================================
# Coil size
# ===========================================================================

def size(value):
    """Most turns, so the smallest coil, whose d still meets the kit's minimum."""
    for turns in range(TURNS_MAX, 0, -1):
        inner = math.ceil(spiral.inner_diameter(value, turns, WIDTH, SPACE) / GRID) * GRID
        if inner >= inductor_minD(WIDTH, SPACE, turns, GRID):
            return turns, round(inner, 2)
    fail(f"no coil of {value * 1e9:.2f} nH fits the PCell at w = {WIDTH} um")


def coil(layout, name, value):
    turns, inner = size(value)
    parameters = {"w": f"{WIDTH}u", "s": f"{SPACE}u", "d": f"{inner:.2f}u", "nr_r": turns}
    cell = layout.create_cell(PCELL, "SG13_dev", parameters)
    if cell is None:
        fail(f"no PCell {PCELL} in SG13_dev")

    # Estimate from the drawn outer diameter, so a PCell that draws another size is caught
    metal = cell.dbbox(layout.layer(*TOPMETAL2))
    estimate = spiral.wheeler(turns, inner, metal.width())
    if abs(estimate - value) > TOLERANCE * value:
        fail(f"{name}: drawn coil gives {estimate * 1e9:.3f} nH against {value * 1e9:.3f} nH")
    return cell, turns, inner, estimate


# ===========================================================================
# Placement
# ===========================================================================

class KeepOut:
    def __init__(self, name, value, ends, layout, macro, points):
        self.name, self.value = name, value
        self.cell, self.turns, self.inner, self.estimate = coil(layout, name, value)
        sides = {edge(end, points[end], macro) for end in ends}
        if len(sides) != 1:
            fail(f"{name}: pins {', '.join(ends)} are on more than one edge")
        self.side = sides.pop()
        self.rotation = ROTATION[self.side]
        self.outline = self.cell.dbbox().transformed(db.DTrans(self.rotation, False, 0, 0)).enlarged(CLEARANCE)
        vertical = self.side in ("west", "east")
        self.pins = sum(points[end].y if vertical else points[end].x for end in ends) / len(ends)
        self.along = self.pins
        self.length = self.outline.height() if vertical else self.outline.width()

    def trans(self, macro):
        """Outline against the macro's edge, centred at along."""
        outline = self.outline
        if self.side == "west":
            dx, dy = macro.left - outline.right, self.along - outline.center().y
        elif self.side == "east":
            dx, dy = macro.right - outline.left, self.along - outline.center().y
        elif self.side == "north":
            dx, dy = self.along - outline.center().x, macro.top - outline.bottom
        else:
            dx, dy = self.along - outline.center().x, macro.bottom - outline.top
        return db.DTrans(self.rotation, False, dx, dy)

    def box(self, macro):
        return self.cell.dbbox().transformed(self.trans(macro)).enlarged(CLEARANCE)


def spread(keepouts):
    """Keep-outs on one edge that overlap are pushed apart, half each way."""
    for side in ROTATION:
        row = sorted((keepout for keepout in keepouts if keepout.side == side), key=lambda keepout: keepout.along)
        for _ in range(len(row) ** 2):
            moved = False
            for low, high in zip(row, row[1:]):
                overlap = (low.along + low.length / 2) - (high.along - high.length / 2)
                if overlap > -SEPARATION / 2:
                    low.along -= (overlap + SEPARATION) / 2
                    high.along += (overlap + SEPARATION) / 2
                    moved = True
            if not moved:
                break


# ===========================================================================
# Picture
# ===========================================================================

def to_dbu(layout, shape):
    return shape.to_itype(layout.dbu)


def hide(view, sources):
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source.split("@")[0] in sources:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()


def marker_layer(view):
    node = lay.LayerProperties()
    node.source = f"{MARKER[0]}/{MARKER[1]}@1"
    node.name = "keep-out"
    node.frame_color = 0xc00000
    node.fill_color = 0xc00000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)


def main(gds=GDS, output=OUTPUT, netlist=NETLIST):
    if not Path(gds).is_file():
        fail(f"{gds}: no such file")

    # Scratch copy of the macro, written only to a temporary folder
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    if top is None:
        fail(f"{gds}: no cell {CELL}")
    macro = top.dbbox()
    points = pins(layout, top)

    keepouts = []
    for name, value, nodes in inductors(netlist):
        ends = [node for node in nodes if node in points]
        if not ends:
            fail(f"{name}: none of {', '.join(nodes)} is a pin of {CELL}")
        keepouts.append(KeepOut(name, value, ends, layout, macro, points))
    spread(keepouts)

    boxes = {keepout.name: keepout.box(macro) for keepout in keepouts}
    for name, box in boxes.items():
        if box.overlaps(macro):
            fail(f"keep-out {name} overlaps {CELL}")
        for other, other_box in boxes.items():
            if name < other and box.overlaps(other_box):
                fail(f"keep-outs {name} and {other} overlap")

    # Table of keep-outs
    print(f"{'coil':<5} {'L_nH':>6} {'turns':>5} {'w_um':>6} {'s_um':>6} {'d_um':>8} {'L_est_nH':>9} "
          f"{'box_um':>16} {'edge':>6} {'offset_um':>10}")
    for keepout in keepouts:
        box = boxes[keepout.name]
        print(f"{keepout.name:<5} {keepout.value * 1e9:6.2f} {keepout.turns:5d} {WIDTH:6.2f} {SPACE:6.2f} "
              f"{keepout.inner:8.2f} {keepout.estimate * 1e9:9.3f} {f'{box.width():.1f} x {box.height():.1f}':>16} "
              f"{keepout.side:>6} {keepout.along - keepout.pins:10.1f}")

    whole = macro.dup()
    for box in boxes.values():
        whole += box
    print(f"macro_area_um2 = {macro.area():.0f}")
    print(f"macro_with_inductors_um2 = {whole.area():.0f}")

    # Coils, outlines and names in the scratch copy
    marker = layout.layer(*MARKER)
    for keepout in keepouts:
        box = boxes[keepout.name]
        top.insert(db.DCellInstArray(keepout.cell.cell_index(), keepout.trans(macro)))
        outline = db.Region(to_dbu(layout, box)) - db.Region(to_dbu(layout, box.enlarged(-FRAME)))
        top.shapes(marker).insert(outline)
        name = db.DText(f"{keepout.name} {keepout.value * 1e9:g} nH",
                        db.DTrans(box.left + TEXT_SIZE / 2, box.top - 1.5 * TEXT_SIZE))
        name.size = TEXT_SIZE
        top.shapes(marker).insert(name)

    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder) / "macro_floorplan.gds"
        layout.write(str(scratch))
        view, _ = plot_layout.open_view(scratch, CELL)
        view.set_config("text-font", FONT)
        view.set_config("default-text-size", str(PIN_TEXT_SIZE))
        hide(view, COIL_MARKERS)
        marker_layer(view)
        plot_layout.save(view, whole, output, "doc/plots/plot_macro.py")


if __name__ == "__main__":
    main(*sys.argv[1:])
