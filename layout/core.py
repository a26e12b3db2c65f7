# ---------------------------------------------------------------------------
# core.py  Layout of beilna_core from the kit's PCells
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

from draw import STRIP, Canvas, new_layout

# ===========================================================================
# Devices
# ===========================================================================

# name      kind    finger  length  fingers
DEVICES = {
    "M1":    ("nmos", 5.0, 0.13, 24),
    "M3":    ("nmos", 5.0, 0.13, 1),
    "M4":    ("nmos", 5.0, 0.13, 1),
    "M5":    ("pmos", 5.0, 0.5,  90),
    "M6":    ("pmos", 5.0, 0.5,  70),
    "M7":    ("pmos", 5.0, 0.5,  14),
    "Mcb":   ("nmos", 2.5, 0.13, 1),
    "Mbuf2": ("nmos", 6.25, 0.13, 16),
    "Mref2": ("nmos", 6.25, 0.13, 3),
    "Mp":    ("pmos", 2.0, 0.13, 1),
    "Mn":    ("nmos", 1.0, 0.13, 1),
    "Msw":   ("nmos", 5.0, 0.13, 2),
    "Mvc":   ("nmos", 1.0, 0.13, 1),
    "Mib":   ("nmos", 1.0, 0.13, 1),
}

# steering pair: 6 um units of two fingers, one M2a unit in every four
STEER_FINGER = 6.0
STEER_UNITS = "BBABBBABBBABBABBBABBBABB"

# follower sink row: Mbuf1 units (B) around the Mref1 unit (A)
SINK_FINGER = 6.25
SINK_UNITS = "BBBBABBBB"

# PMOS mirror rows, west to east, M6's halves swapped between the rows for a common centroid
MIRROR_ROWS = (
    (("M6", 18), ("M5", 45), ("M6", 17), ("M7", 7)),
    (("M6", 17), ("M5", 45), ("M6", 18), ("M7", 7)),
)

# name      kind     width  length
RESISTORS = {
    "Rg":  ("rhigh", 1.5, 1.1),
    "Rb2": ("rhigh", 0.5, 3.7),
    "Rb1": ("rppd",  0.5, 4.6),
    "RL":  ("rppd",  4.0, 1.42),
    "Rcb": ("rppd",  0.5, 15.4),
}

# name     side
CAPACITORS = {
    "Cex":  26.0,
    "Cc1":  25.8,
    "Cbat": 18.3,
}

# ===========================================================================
# Outline and mirror block
# ===========================================================================

# cell outline, reached by every pin stub
WEST = -0.6
EAST = 92.0
SOUTH = -23.2
NORTH = 68.4

# mirror block under both rings, the lower row mirrored about the source bus
MIRROR_X = 8.14
ROW_Y = (-11.2, -18.6)
DRAIN_BUS = ((-5.1, -3.6), (-21.2, -19.7))
SOURCE_BUS = (-13.4, -11.4)
MIRROR_RING = (3.64, -22.7, 91.5, -2.1)
PGATE_X = 5.54          # pgate join of the two gate bars, west end
IB1_X = 6.84            # ib1 join of the two rows, west end
VCASC_X = 88.8          # vcasc join of the two rows, east end

# feeds into the mirror block
IBIAS_X = 52.8
PGATE_FEED_X = 54.39    # on M5's drain strip 33, upper row
VSS_X = 61.0
VCASC_FEED_X = 84.8
IB1_FEED_X = 86.2

# power-down devices in the gap between the two rings, the inverter's PMOS
# in a notch of the mirror's NWell
INVERTER_X = 59.0
SWITCH_X = 61.0
PMOS_Y = 3.0
NMOS_Y = 7.0
EN_X = 58.55            # EN down to the south edge, west of the vss pin
EN_N_X = 60.5
IBIAS_Y = 9.5
NOTCH = (58.2, 60.4, 5.9)

# follower bias clamps in the follower ring's south-east corner, under Rb1,
# with en_n brought across on Metal3
CLAMP_X = (80.0, 81.6)  # Mvc, Mib
CLAMP_Y = 2.9
EN_N_Y = 5.5
EN_N_DROP_X = 79.3
VCASC_CLAMP_Y = 2.4
IB1_CLAMP_Y = 4.9


class Core(Canvas):
    def __init__(self, layout=None):
        super().__init__(layout or new_layout(), "beilna_core")


# ===========================================================================
# Floorplan
# ===========================================================================

def units(pattern, kind):
    """Finger groups of the units of one kind, two fingers each."""
    return [[2 * index, 2 * index + 1] for index, unit in enumerate(pattern) if unit == kind]


def drains(pattern, kind):
    return [2 * index + 1 for index, unit in enumerate(pattern) if unit == kind]


def sources(pattern):
    return list(range(0, 2 * len(pattern) + 1, 2))


def dummy(device, side):
    """One floating poly line a pitch out from the west or east end of a device."""
    if side == "west":
        x = device.x - 0.21 - device.length
    else:
        x = device.right + 0.21
    device.core.box("GatPoly", x, device.bottom - 0.18, x + device.length, device.top + 0.18)


def draw():
    core = Core()
    input_stage(core)
    steering(core)
    follower(core)
    pmos_mirror(core)
    power_down(core)
    pins(core)
    return core


def input_stage(core):
    """M1 with M3 and M4 at the east end of its row in one ring, Cex and Rg to the west."""
    kind, finger, length, fingers = DEVICES["M1"]
    m1 = core.mos(kind, finger, length, fingers, 36.0, 8.0)

    # M3 and M4 at the row's east end. M3's source is vss, not src, so each device keeps
    # its own active, with a dummy line in every gap.
    kind, finger, length, fingers = DEVICES["M3"]
    m3 = core.mos(kind, finger, length, fingers, m1.right + 0.42 + length, 8.0)
    kind, finger, length, fingers = DEVICES["M4"]
    m4 = core.mos(kind, finger, length, fingers, m3.right + 0.42 + length, 8.0)
    dummy(m1, "west")
    for device in (m1, m3, m4):
        dummy(device, "east")

    # gate bar, out to the west on Metal3
    m1.gate_bar("bottom", [list(range(m1.fingers))], x1=33.4, x2=m1.right - 0.1)
    core.stack(33.4, 7.0, 34.4, 8.0, "Metal1", "Metal3")

    # source bus, 4 mA
    m1.strips(sources("B" * (m1.fingers // 2)), "Metal2", 5.5)
    core.box("Metal2", 4.0, 2.5, m1.right + 0.15, 5.5)

    # drains up to the cascode node
    m1.strips(range(1, m1.fingers, 2), "Metal2", 18.0)

    # M3 and M4 sources down to the ring
    m3.strips([0], "Metal2", 1.2)
    m4.strips([0], "Metal2", 1.2)
    core.stack(m3.strip(0) - STRIP / 2, 1.2, m4.strip(0) + STRIP / 2, 1.9, "Metal1", "Metal2")

    # ibias: one gate bar, M3's drain, Rg's top and the pin
    for device in (m3, m4):
        device.gate_bar("bottom", [list(range(device.fingers))], x1=m3.x, x2=IBIAS_X + 0.4)
    core.stack(IBIAS_X - 0.4, 6.9, IBIAS_X + 0.4, 7.7, "Metal1", "Metal4")
    m3.strips([1], "Metal2", 15.0)
    core.pad(m3.strip(1), 15.0, "Metal2", "Metal3")
    core.wire("Metal3", 0.8, (m3.strip(1), 15.0), (IBIAS_X, 15.0), (IBIAS_X, 7.3))

    # pgate from M4's drain, down to the mirror block
    m4.strips([1], "Metal2", 14.0)
    core.box("Metal2", m4.strip(1) - STRIP / 2, 13.6, PGATE_FEED_X + 0.4, 14.4)
    core.stack(PGATE_FEED_X - 0.4, 13.6, PGATE_FEED_X + 0.4, 14.4, "Metal2", "Metal4")

    core.ring(29.5, 1.0, 57.5, 16.0)

    # gate feed Rg, ibias to its top
    kind, width, length = RESISTORS["Rg"]
    rg = core.resistor(kind, width, length, 32.0, 9.2)
    x, y = rg.connect(core, "bottom", "Metal3")
    core.wire("Metal3", 0.8, (x, y), (x, 7.5), (33.9, 7.5))
    x, y = rg.connect(core, "top", "Metal3")
    core.wire("Metal3", 0.8, (x, y), (x, 11.5), (IBIAS_X, 11.5))

    # Cex, bottom plate on the source, top plate on the gate
    cex = core.capacitor(CAPACITORS["Cex"], 0.0, 6.0)
    cex.bottom_tab("south", "Metal2", length=2.5)
    landing = cex.top_tab("east", "Metal3", length=3.0)
    gate_x = (landing[0] + landing[2]) / 2
    core.wire("Metal3", 0.8, (gate_x, (landing[1] + landing[3]) / 2), (gate_x, 7.5), (33.9, 7.5))
    core.places["gate_x"] = gate_x


def steering(core):
    """M2a and M2b interdigitated in one row over the cascode node bus."""
    pattern = STEER_UNITS
    row = core.mos("nmos", STEER_FINGER, 0.13, 2 * len(pattern), 34.0, 22.0)
    row.dummies()

    # cascode node, shared by M1's drains and the row's sources
    core.box("Metal2", 33.5, 17.5, row.right + 0.2, 20.5)
    row.strips(sources(pattern), "Metal2", 19.0)

    # M2b gates on steer, out to the west
    row.gate_bar("bottom", units(pattern, "B"), x1=32.0)
    core.stack(32.0, 21.2, 32.8, 22.0, "Metal1", "Metal4")

    # M2a gates on vdd_rf, out to the east
    row.gate_bar("top", units(pattern, "A"), x2=61.8)
    core.stack(61.0, 28.0, 61.8, 28.8, "Metal1", "Metal3")

    # dump and drain buses
    row.strips(drains(pattern, "B"), "Metal2", 30.0)
    core.box("Metal2", 31.8, 29.5, row.right, 32.5)
    row.strips(drains(pattern, "A"), "Metal3", 34.0, width=0.8)
    core.box("Metal3", row.x, 33.5, row.right, 36.5)

    # Cc1, bottom plate on the drain, top plate on to the follower
    cc1 = core.capacitor(CAPACITORS["Cc1"], 34.0, 40.5)
    cc1.bottom_tab("south", "Metal3", length=4.0)
    landing = cc1.top_tab("east", "Metal5", length=3.0)
    core.places["g2_landing"] = landing

    # drain pin on a tab of the bottom plate, which carries the drain bus north
    tab = cc1.bottom_tab("north", "Metal3", length=NORTH - 66.9, span=(7.9, 17.9))
    core.places["drain_tab"] = tab


def follower(core):
    """Class-AB follower, its reference mirror and the cascode-reference bias in one ring."""
    # sink row: Mbuf1 units around the Mref1 unit
    pattern = SINK_UNITS
    sink = core.mos("nmos", SINK_FINGER, 0.13, 2 * len(pattern), 68.5, 8.0)
    sink.dummies()
    sink.strips(sources(pattern), "Metal2", 5.0)
    core.box("Metal2", sink.x - 0.2, 1.2, sink.right + 0.2, 5.3)
    core.stack(sink.x - 0.2, 1.2, sink.right + 0.2, 1.9, "Metal1", "Metal2")

    # node b on the Mbuf1 gates, out to the east on Metal5
    sink.gate_bar("bottom", units(pattern, "B"), x2=88.3)
    core.stack(87.5, 7.2, 88.3, 8.0, "Metal1", "Metal5")

    # ib1 on the Mref1 gate, out to the east
    sink.gate_bar("top", units(pattern, "A"), x2=81.3)
    core.stack(80.5, 14.25, 81.3, 15.05, "Metal1", "Metal3")

    # out bus between the rows, to the east edge
    sink.strips(drains(pattern, "B"), "Metal3", 16.75)
    core.box("Metal3", sink.x - 0.2, 16.25, EAST, 19.25)
    sink.strips(drains(pattern, "A"), "Metal2", 21.05)

    # follower row: Mbuf2 and Mref2 side by side
    kind, finger, length, fingers = DEVICES["Mbuf2"]
    mbuf2 = core.mos(kind, finger, length, fingers, 68.5, 22.75)
    kind, finger, length, fingers = DEVICES["Mref2"]
    mref2 = core.mos(kind, finger, length, fingers, mbuf2.right + 1.04, 22.75)
    mbuf2.dummies()
    mref2.dummies()
    mbuf2.strips(range(0, mbuf2.fingers + 1, 2), "Metal3", 18.75)
    mbuf2.strips(range(1, mbuf2.fingers + 1, 2), "Metal2", 31.5)
    core.box("Metal2", mbuf2.x - 0.2, 31.0, mbuf2.right + 0.2, 33.0)
    mbuf2.gate_bar("top", [list(range(mbuf2.fingers))], x1=66.5)
    core.stack(66.5, 29.0, 67.3, 29.8, "Metal1", "Metal5")

    # node d between Mref1's drain and Mref2's sources
    mref2.strips(range(0, mref2.fingers + 1, 2), "Metal2", 20.75)
    core.box("Metal2", sink.strip(2 * pattern.index("A") + 1) - 0.3, 20.45, mref2.right + 0.2, 21.05)

    # Mref2 drain on ib1, gate on vcasc
    mref2.strips(range(1, mref2.fingers + 1, 2), "Metal2", 31.5)
    core.box("Metal2", mref2.x - 0.1, 31.0, mref2.right + 0.1, 33.0)
    core.stack(mref2.x - 0.1, 31.7, mref2.right + 0.1, 33.0, "Metal2", "Metal3")
    mref2.gate_bar("top", [list(range(mref2.fingers))], x2=83.05)
    core.stack(82.25, 29.1, 83.05, 29.9, "Metal1", "Metal3")

    # R_L from vdd_rf to node a
    kind, width, length = RESISTORS["RL"]
    rl = core.resistor(kind, width, length, 70.5, 34.1)
    x, y = rl.connect(core, "bottom", "Metal2")
    core.box("Metal2", x - 1.0, 32.5, x + 1.0, y)
    x, y = rl.connect(core, "top", "Metal3")
    core.wire("Metal3", 0.8, (61.4, 28.4), (61.4, 37.5), (x, 37.5), (x, y))

    # Rb2 from vcasc to g2
    kind, width, length = RESISTORS["Rb2"]
    rb2 = core.resistor(kind, width, length, 82.8, 33.1)
    x, y = rb2.connect(core, "bottom", "Metal2")
    core.wire("Metal2", 0.6, (x, y), (x, 29.5), (82.65, 29.5))
    x, y = rb2.connect(core, "top", "Metal5")
    g2 = core.places["g2_landing"]
    g2_x = (g2[0] + g2[2]) / 2
    core.wire("Metal5", 1.0, (g2_x, (g2[1] + g2[3]) / 2), (g2_x, 29.4), (66.9, 29.4))
    core.wire("Metal5", 1.0, (g2_x, 39.3), (x, 39.3), (x, y))

    # Rb1 from node b, its bottom end on the node b bar, to ib1
    kind, width, length = RESISTORS["Rb1"]
    rb1 = core.resistor(kind, width, length, 83.5, 7.6 + 0.28)
    x, y = rb1.terminal("bottom")
    core.box("Metal1", x - 0.3, 7.2, x + 0.3, y + 0.2)
    x, y = rb1.connect(core, "top", "Metal3")
    core.wire("Metal3", 0.8, (x, y), (x, 14.65))

    # ib1 from Mref1's gate, Rb1 and Mref2's drain, down to the mirror block on Metal4
    core.wire("Metal3", 0.8, (80.9, 14.65), (IB1_FEED_X, 14.65))
    core.wire("Metal3", 0.8, (mref2.x + 0.3, 32.35), (IB1_FEED_X, 32.35))
    core.pad(IB1_FEED_X, 14.65, "Metal3", "Metal4")
    core.pad(IB1_FEED_X, 32.35, "Metal3", "Metal4")
    core.wire("Metal4", 0.8, (IB1_FEED_X, 32.35), (IB1_FEED_X, -0.4))

    # cascode-reference bias: Mcb and Rcb
    kind, finger, length, fingers = DEVICES["Mcb"]
    mcb = core.mos(kind, finger, length, fingers, 83.0, 20.0)
    mcb.gate_bar("top", [list(range(fingers))], x2=85.2)
    mcb.strips([1], "Metal2", 23.3)
    core.stack(84.4, 22.5, 85.2, 23.3, "Metal1", "Metal4")
    core.box("Metal2", mcb.strip(1) - 0.145, 22.5, 85.2, 23.3)
    mcb.strips([0], "Metal2", 19.4)
    kind, width, length = RESISTORS["Rcb"]
    rcb = core.resistor(kind, width, length, 86.8, 3.2)
    x, y = rcb.connect(core, "top", "Metal2")
    core.wire("Metal2", 0.6, (mcb.strip(0), 19.4), (x, 19.4), (x, y))
    x, y = rcb.terminal("bottom")
    core.box("Metal1", x - 0.3, 1.0, x + 0.3, y + 0.2)

    # vcasc from Mref2's gate and Mcb, down to the mirror block on Metal4
    core.wire("Metal3", 0.8, (82.65, 29.5), (VCASC_FEED_X, 29.5))
    core.pad(VCASC_FEED_X, 29.5, "Metal3", "Metal4")
    core.wire("Metal4", 0.8, (VCASC_FEED_X, 29.5), (VCASC_FEED_X, -4.35))

    core.ring(64.5, 1.0, 90.0, 39.0)

    # node b from Cbat, node a under Cbat
    cbat = core.capacitor(CAPACITORS["Cbat"], 66.5, 43.5)
    landing = cbat.top_tab("east", "Metal5", length=2.0)
    core.wire("Metal5", 1.0, ((landing[0] + landing[2]) / 2, (landing[1] + landing[3]) / 2),
              (87.9, 7.6))
    tab = cbat.bottom_tab("south", "Metal4", length=2.5, span=(3.5, 11.5))
    core.wire("Metal4", 1.0, (74.0, tab[1]), (74.0, 32.0))
    core.pad(74.0, 32.0, "Metal2", "Metal4", size=1.0)
    core.places["node_a_y"] = (tab[1] + tab[3]) / 2


def pmos_mirror(core):
    """M6, M5 and M7 in two rows in one NWell, under both rings."""
    rows = []
    for y, parts in zip(ROW_Y, MIRROR_ROWS):
        x = MIRROR_X
        row = {}
        for name, fingers in parts:
            kind, finger, length, _ = DEVICES[name]
            device = core.mos(kind, finger, length, fingers, x, y)
            row.setdefault(name, []).append(device)
            x = device.right + 0.42 + length
        rows.append(row)

    for row, side, (low, high) in zip(rows, ("top", "bottom"), DRAIN_BUS):
        devices = sorted((device for part in row.values() for device in part), key=lambda d: d.x)
        middle = (low + high) / 2
        drain_to = high - 0.2 if side == "top" else low + 0.2
        source_to = SOURCE_BUS[1] if side == "top" else SOURCE_BUS[0]

        # dummy poly at both ends and in every gap
        dummy(devices[0], "west")
        for device in devices:
            dummy(device, "east")

        # common gate on pgate, M5's drain tied to it
        for device in devices:
            device.gate_bar(side, [list(range(device.fingers))],
                            x1=PGATE_X - 0.25, x2=devices[-1].right)
        m5 = row["M5"][0]
        tie = (m5.top + 0.2, m5.top + 0.6) if side == "top" else (m5.bottom - 0.6, m5.bottom - 0.2)
        core.stack(m5.strip(1) - STRIP / 2, tie[0], m5.strip(1) + STRIP / 2, tie[1],
                   "Metal1", "Metal2")

        # sources to the shared bus, drains to their own buses
        for device in devices:
            device.strips(range(0, device.fingers + 1, 2), "Metal2", source_to)
            device.strips(range(1, device.fingers + 1, 2), "Metal2", drain_to)
            east = VCASC_X + 0.4 if device in row["M7"] else device.right + 0.1
            core.box("Metal2", device.x - 0.1, low, east, high)

        # ib1 along the row over M5's drain bus
        for device in row["M6"]:
            core.stack(device.x - 0.1, low, device.right + 0.1, high, "Metal2", "Metal3")
        core.wire("Metal3", 0.8, (IB1_X, middle), (row["M6"][-1].right, middle))

        # vcasc at the east end
        core.stack(VCASC_X - 0.4, low, VCASC_X + 0.4, high, "Metal2", "Metal3")

    upper, lower = rows
    upper_middle = sum(DRAIN_BUS[0]) / 2
    lower_middle = sum(DRAIN_BUS[1]) / 2

    # joins of the two rows
    bar_top = upper["M5"][0].top + 0.53
    bar_bottom = lower["M5"][0].bottom - 0.53
    core.box("Metal1", PGATE_X - 0.25, bar_bottom, PGATE_X + 0.25, bar_top)
    core.wire("Metal3", 0.8, (IB1_X, upper_middle), (IB1_X, lower_middle))
    core.wire("Metal3", 0.8, (VCASC_X, upper_middle), (VCASC_X, lower_middle))

    # source bus, tied to the ring at both ends
    x1, y1, x2, y2 = MIRROR_RING
    core.box("Metal2", x1, SOURCE_BUS[0], x2, SOURCE_BUS[1])
    core.stack(x1 + 0.05, SOURCE_BUS[0], x1 + 0.95, SOURCE_BUS[1], "Metal1", "Metal2")
    core.stack(x2 - 0.95, SOURCE_BUS[0], x2 - 0.05, SOURCE_BUS[1], "Metal1", "Metal2")

    core.box("NWell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    core.ring(x1, y1, x2, y2, kind="ntap1")

    # pgate from M4 onto one of M5's drain strips, below the ib1 line
    m5 = upper["M5"][0]
    number = 2 * round((PGATE_FEED_X - m5.strip(1)) / (2 * m5.pitch)) + 1
    x = m5.strip(number)
    core.stack(x - 0.3, DRAIN_BUS[0][0] - 0.4, x + 0.3, DRAIN_BUS[0][0], "Metal2", "Metal4")
    core.box("Metal4", x - 0.4, DRAIN_BUS[0][0] - 0.4, x + 0.4, 14.4)

    # ib1 and vcasc from the follower
    core.pad(IB1_FEED_X, -0.4, "Metal3", "Metal4")
    core.wire("Metal3", 0.8, (IB1_FEED_X, -0.4), (80.0, -0.4), (80.0, upper_middle))
    core.stack(VCASC_FEED_X - 0.4, upper_middle - 0.4, VCASC_FEED_X + 0.4, upper_middle + 0.4,
               "Metal2", "Metal4")

    # vss: the two rings joined at the pin
    core.box("Metal2", 56.7, 1.2, 65.3, 1.9)
    core.stack(56.7, 1.2, 57.3, 1.9, "Metal1", "Metal2")
    core.stack(64.7, 1.2, 65.3, 1.9, "Metal1", "Metal2")


def power_down(core):
    """EN inverter and IBIAS switch between the rings, bias clamps in the follower ring."""
    kind, finger, length, fingers = DEVICES["Mp"]
    mp = core.mos(kind, finger, length, fingers, INVERTER_X, PMOS_Y)
    kind, finger, length, fingers = DEVICES["Mn"]
    mn = core.mos(kind, finger, length, fingers, INVERTER_X, NMOS_Y)
    kind, finger, length, fingers = DEVICES["Msw"]
    msw = core.mos(kind, finger, length, fingers, SWITCH_X, NMOS_Y)

    # The notch joins the mirror's NWell, so the PMOS shares its ntap ring.
    west, east, top = NOTCH
    core.box("NWell", west, MIRROR_RING[3], east, top)

    # en on both gates, up to Metal4
    mp.gate_bar("top", [[0]], x1=EN_X - 0.15, x2=mp.x + 0.56)
    mn.gate_bar("bottom", [[0]], x1=EN_X - 0.15, x2=mn.x + 0.56)
    core.box("Metal1", EN_X - 0.4, mp.top + 0.27, EN_X + 0.4, mn.bottom - 0.27)
    middle = (mp.top + mn.bottom) / 2
    core.stack(EN_X - 0.4, middle - 0.4, EN_X + 0.4, middle + 0.4, "Metal1", "Metal4")

    # en_n from both drains to the switch's gate on a Metal2 column
    for device in (mp, mn):
        y = (device.bottom + device.top) / 2
        core.box("Metal1", device.strip(1) - 0.08, y - 0.15, EN_N_X + 0.15, y + 0.15)
        core.stack(EN_N_X - 0.15, y - 0.15, EN_N_X + 0.15, y + 0.15, "Metal1", "Metal2")
    core.box("Metal2", EN_N_X - 0.15, mp.y + 0.85, EN_N_X + 0.15, mn.y + 0.65)
    y = msw.gate_bar("bottom", [list(range(msw.fingers))], x1=EN_N_X - 0.15)
    core.stack(EN_N_X - 0.15, y - 0.15, EN_N_X + 0.15, y + 0.15, "Metal1", "Metal2")

    # supplies: the PMOS source down to the ntap ring, the NMOS sources out to the rings
    core.box("Metal1", mp.strip(0) - 0.15, MIRROR_RING[3] - 0.5, mp.strip(0) + 0.15, mp.y + 0.2)
    core.box("Metal1", 57.4, mn.y + 0.3, mn.strip(0) + 0.08, mn.y + 0.7)
    core.box("Metal1", msw.strip(2) - 0.08, msw.y + 0.3, 64.6, msw.y + 0.7)

    # switch sources joined over the top, drain on ibias, west to the ibias column
    msw.strips([0, 2], "Metal2", msw.top + 0.6)
    core.box("Metal2", msw.strip(0) - STRIP / 2, msw.top + 0.3, msw.strip(2) + STRIP / 2, msw.top + 0.7)
    msw.strips([1], "Metal3", IBIAS_Y)
    core.wire("Metal3", 0.8, (msw.strip(1), IBIAS_Y), (IBIAS_X, IBIAS_Y))

    # bias clamps, sources down to the follower ring
    clamps = []
    for name, x in zip(("Mvc", "Mib"), CLAMP_X):
        kind, finger, length, fingers = DEVICES[name]
        clamp = core.mos(kind, finger, length, fingers, x, CLAMP_Y)
        core.box("Metal1", clamp.strip(0) - 0.15, 1.5, clamp.strip(0) + 0.15, clamp.y + 0.2)
        clamps.append(clamp)
    mvc, mib = clamps

    # en_n across on Metal3 to both clamp gates
    y = mvc.gate_bar("top", [[0]], x1=EN_N_DROP_X - 0.3, x2=mib.x + 0.56)
    core.stack(EN_N_DROP_X - 0.3, y - 0.3, EN_N_DROP_X + 0.3, y + 0.3, "Metal1", "Metal3")
    mib.gate_bar("top", [[0]])
    core.pad(EN_N_X, EN_N_Y, "Metal2", "Metal3")
    core.wire("Metal3", 0.3, (EN_N_X, EN_N_Y), (EN_N_DROP_X, EN_N_Y), (EN_N_DROP_X, y))

    # drains onto the vcasc and ib1 columns
    mvc.strips([1], "Metal2", VCASC_CLAMP_Y)
    core.wire("Metal2", 0.4, (mvc.strip(1), VCASC_CLAMP_Y), (VCASC_FEED_X, VCASC_CLAMP_Y))
    core.pad(VCASC_FEED_X, VCASC_CLAMP_Y, "Metal2", "Metal4")
    mib.strips([1], "Metal3", IB1_CLAMP_Y)
    core.wire("Metal3", 0.4, (mib.strip(1), IB1_CLAMP_Y), (IB1_FEED_X, IB1_CLAMP_Y))
    core.pad(IB1_FEED_X, IB1_CLAMP_Y, "Metal3", "Metal4")


# ===========================================================================
# Pins
# ===========================================================================

def pins(core):
    """Every port on a stub to the cell's edge, labelled at the edge."""
    # west edge
    # The gate stub runs under Cex, whose bottom plate is src, so it only adds to Cex.
    gate_x = core.places["gate_x"]
    core.box("Metal3", WEST, 7.1, gate_x, 7.9)
    core.box("Metal2", WEST, 2.9, 0.0, 5.4)
    core.label("gate", "Metal3", WEST + 0.3, 7.5)
    core.label("src", "Metal2", WEST + 0.3, 4.15)

    # north edge, dump as wide as its bus for the 3 mA of low gain
    tab = core.places["drain_tab"]
    core.box("Metal2", 30.2, 29.5, 33.2, NORTH)
    core.box("Metal3", 60.9, 34.6, 61.9, NORTH)
    core.label("drain", "Metal3", (tab[0] + tab[2]) / 2, NORTH - 0.3)
    core.label("dump", "Metal2", 31.7, NORTH - 0.3)
    core.label("vdd_rf", "Metal3", 61.4, NORTH - 0.3)

    # east edge
    node_a_y = core.places["node_a_y"]
    core.box("Metal4", 74.0, node_a_y - 0.5, EAST, node_a_y + 0.5)
    core.label("out", "Metal3", EAST - 0.3, 17.75)
    core.label("node_a", "Metal4", EAST - 0.3, node_a_y)

    # south edge, over the mirror block on Metal4 but vdd_chip off its ring
    core.box("Metal4", 32.0, SOUTH, 32.8, 22.0)
    core.box("Metal4", IBIAS_X - 0.4, SOUTH, IBIAS_X + 0.4, 7.7)
    core.box("Metal4", EN_X - 0.4, SOUTH, EN_X + 0.4, (PMOS_Y + 2.0 + NMOS_Y) / 2)
    core.stack(VSS_X - 1.0, 1.1, VSS_X + 1.0, 2.0, "Metal2", "Metal4")
    core.box("Metal4", VSS_X - 1.0, SOUTH, VSS_X + 1.0, 2.0)
    core.stack(69.0, MIRROR_RING[1], 71.0, MIRROR_RING[1] + 1.0, "Metal1", "Metal2")
    core.box("Metal2", 69.0, SOUTH, 71.0, MIRROR_RING[1] + 1.0)
    core.label("steer", "Metal4", 32.4, SOUTH + 0.3)
    core.label("ibias", "Metal4", IBIAS_X, SOUTH + 0.3)
    core.label("en", "Metal4", EN_X, SOUTH + 0.3)
    core.label("vss", "Metal4", VSS_X, SOUTH + 0.3)
    core.label("vdd_chip", "Metal2", 70.0, SOUTH + 0.3)


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/beilna_core.gds")
    draw().write(output)
    print(f"wrote {output}")
