# ---------------------------------------------------------------------------
# supply.py  Layout of the supply feed, damped decap and filters
# ---------------------------------------------------------------------------
import sys
from pathlib import Path
from typing import NamedTuple

from draw import TOPVIA, TOPVIA_SPACE, Canvas, new_layout

# ===========================================================================
# Floorplan
# ===========================================================================

SIDE      = 74.5    # cap_cmim plate, 8.3 pF
GAP       = 3.0     # plate to plate
CHANNEL   = 10.0    # plate to plate with an rppd between
ROW_PITCH = SIDE + GAP
BRIDGE    = 40.0    # TopMetal1 bridge or Metal5 strap across a gap
STRAP     = 20.0    # Metal5 across a channel at the row gap
STUB      = 10.0    # pin stub width
OVERLAP   = 2.0     # tab, bridge or strap reaching into a plate
SKIRT     = 0.6     # Metal5 beyond the MIM, drawn by the PCell
NORTH_RUN = 2.0     # pin stubs past the north plates

# Every supply line is sized for 10 mA at the kit's DC current densities
# (SG13G2 process specification, 11 years at 105 C): 15 mA/um on TopMetal1,
# 2 mA/um on Metal2 to Metal5, 1 mA/um on Metal1, 0.4 mA a via, 1.4 mA a
# TopVia1 and 1.2 mA/um of rppd width.

# Plates by row, north row first: B bulk, H vdd_chip, F vdd_rf, D dump.
PLAN = (
    "BBHDFF",
    "BBHFFF",
)
NETS = {"B": "bulk", "H": "vdd_chip", "F": "vdd_rf", "D": "dump"}
COLUMN_GAPS = (GAP, CHANNEL, CHANNEL, GAP, GAP)

# rppd ends
BODY      = 0.5     # resistor length, across its channel
LANDING   = 3.4     # Metal2 to Metal5 out from the body edge
TAB_GAP   = 0.6     # TopMetal1 held back from the body, 1.7 um between the two ends
CLEAR     = 4.75    # body edge to the plate's MIM edge
SOUTH_BUS = 8.0     # vdd TopMetal1 bus height at the south edge

# A "south" resistor lies flat under the plate of row 0 in the column named. A
# numbered channel is the gap east of that column, and the resistor stands
# upright in it beside the plate of the row named.
# name      width  channel      place  west or south  east or north
RESISTORS = {
    "Rs":    (69.0, "south",     2,     "vdd",         "vdd_chip"),
    "Rd":    (25.0, 1,           1,     "bulk",        "vdd_chip"),
    "Rf":    (50.0, 2,           0,     "vdd_chip",    "vdd_rf"),
    "Rdump": (40.0, 2,           1,     "vdd_chip",    "dump"),
}

# Stubs sit at the plate's centre plus the offset. vdd_chip leans east so that
# the core above it clears Cin and gain_drv's feed riser.
# net        layer        column  edge     offset
PINS = (
    ("vdd",      "TopMetal1", None,   "south",  0.0),
    ("vss",      "Metal5",    1,      "south",  27.25),
    ("vss",      "Metal5",    1,      "north",  0.0),
    ("vdd_chip", "TopMetal1", 2,      "north",  30.0),
    ("dump",     "TopMetal1", 3,      "north",  0.0),
    ("vdd_rf",   "TopMetal1", 4,      "north",  0.0),
)

# vss ties: at the foot of a channel beside Rs, in a channel beside a row with
# no resistor (under its Metal5 bridge), or at the row gap under a strap
# place      channel  row
TIES = (
    ("foot",     1,       None),
    ("beside",   1,       0),
    ("row_gap",  2,       0),
)


class Pin(NamedTuple):
    net: str
    layer: str
    box: tuple
    label: tuple


def column_edges():
    edges, x = [], SKIRT
    for gap in COLUMN_GAPS + (0.0,):
        edges.append(round(x, 3))
        x += SIDE + gap
    return edges


COLUMNS = column_edges()
SOUTH_BODY = SOUTH_BUS + TAB_GAP
ROWS = [round(SOUTH_BODY + BODY + CLEAR + row * ROW_PITCH, 3) for row in range(len(PLAN))]
NORTH = round(ROWS[-1] + SIDE + SKIRT + NORTH_RUN, 3)
EAST = round(COLUMNS[-1] + SIDE + SKIRT, 3)


def plate_net(column, row):
    return NETS.get(PLAN[len(PLAN) - 1 - row][column])


def centre(column, row):
    return COLUMNS[column] + SIDE / 2, ROWS[row] + SIDE / 2


# ===========================================================================
# Cell
# ===========================================================================

def draw(layout=None):
    canvas = Canvas(layout or new_layout(), "supply")
    plates(canvas)
    vss_grid(canvas)
    top_bridges(canvas)
    for name in RESISTORS:
        resistor(canvas, name)
    pins(canvas)
    ties(canvas)
    canvas.places["bbox"] = (0.0, 0.0, EAST, NORTH)
    return canvas


def plates(canvas):
    for row in range(len(PLAN)):
        for column in range(len(COLUMNS)):
            if plate_net(column, row):
                canvas.capacitor(SIDE, COLUMNS[column], ROWS[row])


def neighbours():
    """Pairs of plates side by side (east) and one above the other (north)."""
    for row in range(len(PLAN)):
        for column in range(len(COLUMNS)):
            if not plate_net(column, row):
                continue
            if column + 1 < len(COLUMNS) and plate_net(column + 1, row):
                yield "east", column, row
            if row + 1 < len(PLAN) and plate_net(column, row + 1):
                yield "north", column, row


def across(edge, column, row, reach):
    """Box of width BRIDGE from a plate to its neighbour, reach into both."""
    x, y = centre(column, row)
    if edge == "east":
        start = COLUMNS[column] + SIDE
        end = COLUMNS[column + 1]
        return start - reach, y - BRIDGE / 2, end + reach, y + BRIDGE / 2
    start = ROWS[row] + SIDE
    end = ROWS[row + 1]
    return x - BRIDGE / 2, start - reach, x + BRIDGE / 2, end + reach


def resistor_rows(column):
    return {entry[2] for entry in RESISTORS.values() if entry[1] == column}


def channel_x(channel):
    """Centre line of a resistor channel."""
    return COLUMNS[channel] + SIDE + CLEAR + BODY / 2


def row_gap_y(row):
    """Centre line of the gap north of a row."""
    return (ROWS[row] + SIDE + ROWS[row + 1]) / 2


def strap(channel, row):
    """Metal5 across a channel at the row gap, reaching into the four plates."""
    reach = OVERLAP - SKIRT
    y = row_gap_y(row)
    return (COLUMNS[channel] + SIDE - reach, y - STRAP / 2,
            COLUMNS[channel + 1] + reach, y + STRAP / 2)


def vss_grid(canvas):
    """Bottom plates joined on Metal5, except where a resistor sits in the gap."""
    for edge, column, row in neighbours():
        if edge == "east" and row in resistor_rows(column):
            continue
        canvas.box("Metal5", *across(edge, column, row, OVERLAP - SKIRT))

    # A channel with a resistor beside every row is crossed at the row gaps.
    for channel in range(len(COLUMN_GAPS)):
        if resistor_rows(channel) >= set(range(len(PLAN))):
            for row in range(len(PLAN) - 1):
                canvas.box("Metal5", *strap(channel, row))


def top_bridges(canvas):
    """Top plates of one net joined on TopMetal1."""
    for edge, column, row in neighbours():
        other = (column + 1, row) if edge == "east" else (column, row + 1)
        if plate_net(column, row) == plate_net(*other):
            canvas.box("TopMetal1", *across(edge, column, row, OVERLAP))


# ===========================================================================
# Resistors
# ===========================================================================

def beside(body, edge, near, far, inset=0.02):
    """Box along one long side of a resistor body, from near to far off it."""
    x1, y1, x2, y2 = body
    if edge == "west":
        return x1 - far, y1 + inset, x1 - near, y2 - inset
    if edge == "east":
        return x2 + near, y1 + inset, x2 + far, y2 - inset
    if edge == "south":
        return x1 + inset, y1 - far, x2 - inset, y1 - near
    return x1 + inset, y2 + near, x2 - inset, y2 + far


def terminal(canvas, body, edge, reach):
    """One end of an rppd brought up to TopMetal1 and out to reach."""
    canvas.stack(*beside(body, edge, 0.08, 0.48), "Metal1", "Metal2")
    canvas.stack(*beside(body, edge, 0.08, LANDING), "Metal2", "Metal5")
    canvas.cuts("TopVia1", *beside(body, edge, TAB_GAP + 0.42, LANDING - 0.1, inset=0.46),
                TOPVIA, TOPVIA_SPACE)
    canvas.box("TopMetal1", *beside(body, edge, TAB_GAP, reach))


def plates_beside(name):
    _, channel, place, _, _ = RESISTORS[name]
    if channel == "south":
        return "vdd", plate_net(place, 0)
    return plate_net(channel, place), plate_net(channel + 1, place)


def resistor(canvas, name):
    width, channel, place, low, high = RESISTORS[name]
    if plates_beside(name) != (low, high):
        raise ValueError(f"{name}: PLAN puts {plates_beside(name)} beside it, "
                         f"RESISTORS says {(low, high)}")

    if channel == "south":
        # flat in the south channel, under a plate of row 0
        x = round(COLUMNS[place] + (SIDE - width) / 2, 3)
        y = SOUTH_BODY
        canvas.pcell("rppd", {"w": f"{width}u", "l": f"{BODY}u"}, x, y)
        body = (x, y, x + width, y + BODY)
        terminal(canvas, body, "south", SOUTH_BODY)
        terminal(canvas, body, "north", CLEAR + OVERLAP)
    else:
        # upright in a column channel, beside a plate of the given row
        x = COLUMNS[channel] + SIDE + CLEAR
        y = round(ROWS[place] + (SIDE - width) / 2, 3)
        canvas.pcell("rppd", {"w": f"{width}u", "l": f"{BODY}u"}, x + BODY, y, rotation=1)
        body = (x, y, x + BODY, y + width)
        terminal(canvas, body, "west", CLEAR + OVERLAP)
        terminal(canvas, body, "east", CLEAR + OVERLAP)
    canvas.places[name] = body


# ===========================================================================
# Substrate ties
# ===========================================================================

def tie(canvas, x1, y1, x2, y2):
    canvas.tie("ptap1", x1, y1, x2, y2)
    canvas.stack(x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2, "Metal1", "Metal5")


def ties(canvas):
    for place, channel, row in TIES:
        x = channel_x(channel)
        if place == "foot":
            # joined west to the south vss stub on Metal5
            tie(canvas, x - 3.0, 4.0, x + 3.0, 7.0)
            stub = next(pin for pin in canvas.places["pins"] if pin.net == "vss" and pin.box[1] < 1.0)
            canvas.box("Metal5", stub.box[2] - 1.0, 4.2, x, 6.8)
        elif place == "beside":
            _, y = centre(channel, row)
            tie(canvas, x - 1.0, y - 5.0, x + 1.0, y + 5.0)
        else:
            y = row_gap_y(row)
            tie(canvas, x - 1.0, y - 5.0, x + 1.0, y + 5.0)


# ===========================================================================
# Pins
# ===========================================================================

def pins(canvas):
    found = []
    for net, layer, column, edge, offset in PINS:
        if net == "vdd":
            # vdd bus under the series resistor, on the south edge
            body = canvas.places["Rs"]
            box = (body[0] + 0.02, 0.0, body[2] - 0.02, SOUTH_BUS)
            canvas.box(layer, *box)
            label = ((box[0] + box[2]) / 2, 1.0)
        else:
            x = centre(column, 0)[0] + offset
            if edge == "south":
                box = (x - STUB / 2, 0.0, x + STUB / 2, ROWS[0] + OVERLAP)
                label = (x, 1.0)
            else:
                box = (x - STUB / 2, ROWS[-1] + SIDE - OVERLAP, x + STUB / 2, NORTH)
                label = (x, NORTH - 1.0)
            canvas.box(layer, *box)
        canvas.label(net, layer, *label)
        found.append(Pin(net, layer, tuple(round(value, 3) for value in box),
                         tuple(round(value, 3) for value in label)))
    canvas.places["pins"] = found


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/supply.gds")
    draw().write(output)
    print(f"wrote {output}")
