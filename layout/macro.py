# ---------------------------------------------------------------------------
# macro.py  Layout of beilna_macro around the drawn core
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import gain_drv
import supply
from draw import LAYERS, TOPVIA, TOPVIA_SPACE, Canvas, new_layout, snap

# ===========================================================================
# Floorplan
# ===========================================================================

# supply at the origin, the channel and the RF row above it
CHANNEL   = 40.0    # supply's north edge to the core's south edge
NORTH_GAP = 50.0    # core's north edge to the macro's north edge

# passives, side of the MIM
PAIR_SIDE = 57.7    # Cin and Cout, 10 pF as two plates under MIM.g's 5625 um2
PAIR_GAP  = 3.0
BRIDGE    = 30.0    # Metal5 and TopMetal1 across the pair's gap
CD_SIDE   = 24.4    # tank capacitor
RDAMP     = (2.0, 3.96)    # rppd w and l, 0.56 kohm, 2 um wide for matching

# Line widths hold the whole macro's 7.5 mA at the kit's DC current densities
# for 105 C (15 mA/um on TopMetal1, 2 mA/um on Metal2 to Metal5), which
# covers 85 C. Stubs into the core carry a part of it (the dump stub about
# 3 mA in low gain) and are 2 um wide, so 4 mA each.
POWER     = 6.0     # vdd_chip, vdd_rf and dump on TopMetal1
RF_LINE   = 4.0     # gate, src and out on TopMetal1
SIGNAL    = 1.0     # ibias, steer, node_a, GAIN_HI and EN on Metal2 to Metal4
VSS_STRAP = 8.0     # vss on Metal5 across the channel

# channel tracks, up from the supply's north edge
TRACK_IBIAS = 2.0
TRACK_EN    = 5.0
TRACK_VSS   = 8.0
DRIVER_UP   = 14.0     # gain_drv's south edge
DRIVER_WEST = 4.0      # gain_drv's west edge, beside the GAIN_HI pin
RISER       = 140.0    # gain_drv's vdd_rf feed, between Cin and the core
TRACK_DUMP  = 24.0
TRACK_RF    = 33.0
EN_WEST     = 3.0      # EN's drop to its track, west of gain_drv
EN_ABOVE    = 3.0      # EN pin north of the GAIN_HI pin

# RF row above the core
TRACK_NORTH_DUMP = 7.0     # above the core's north edge
CD_ABOVE         = 16.0    # Cd's MIM above the core's north edge

# output resistor between the core and Cout, rppd w and l, 9 ohm
ROUT = (22.0, 0.5)


# ===========================================================================
# Cells
# ===========================================================================

class Macro(Canvas):
    def __init__(self, layout):
        super().__init__(layout, "beilna_macro")
        self.pins = []

    def up(self, x1, y1, x2, y2, low, high):
        """Metal from low to high over one box, TopMetal1 through TopVia1."""
        if high == "TopMetal1":
            self.stack(x1, y1, x2, y2, low, "Metal5")
            self.box("TopMetal1", x1, y1, x2, y2)
            self.cuts("TopVia1", x1 + 0.45, y1 + 0.45, x2 - 0.45, y2 - 0.45, TOPVIA, TOPVIA_SPACE)
        else:
            self.stack(x1, y1, x2, y2, low, high)

    def pin(self, net, layer, x1, y1, x2, y2):
        """A pin stub on the macro's own metal, labelled at its centre."""
        self.box(layer, x1, y1, x2, y2)
        self.label(net, layer, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        self.pins.append((net, layer, (x1, y1, x2, y2)))


def pair(macro, x, y):
    """Two plates side by side, joined across the gap on both plates' metals."""
    west = macro.capacitor(PAIR_SIDE, x, y)
    east = macro.capacitor(PAIR_SIDE, x + PAIR_SIDE + PAIR_GAP, y)
    middle = y + PAIR_SIDE / 2
    gap_west, gap_east = x + PAIR_SIDE, x + PAIR_SIDE + PAIR_GAP
    macro.box("Metal5", gap_west + 0.5, middle - BRIDGE / 2, gap_east - 0.5, middle + BRIDGE / 2)
    macro.box("TopMetal1", gap_west - 2.0, middle - BRIDGE / 2, gap_east + 2.0, middle + BRIDGE / 2)
    return west, east


def read_core(layout, path):
    """beilna_core's GDS, its pins as (layer, x, y) and its outline."""
    layout.read(str(path))
    core = layout.cell("beilna_core")
    if core is None:
        raise SystemExit(f"{path}: no cell beilna_core")
    names = {number: name for name, number in LAYERS.items()}
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in core.shapes(index).each():
            if shape.is_text():
                layer = names[(info.layer, 0)]
                pins[shape.text.string] = (layer, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    box = core.bbox()
    outline = tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))
    return core, pins, outline


def strip_labels(layout, top):
    """Labels of the placed cells go, so that only the macro's name each net."""
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)


def draw(core_gds):
    layout = new_layout()
    core_cell, core_pins, outline = read_core(layout, core_gds)
    macro = Macro(layout)

    power = supply.draw(layout)
    driver = gain_drv.draw(layout)
    plan = Plan(power, core_pins, outline)

    macro.place(power.top, 0.0, 0.0)
    macro.place(core_cell, plan.core_x, plan.core_y)
    macro.place(driver.top, *plan.driver)

    supply_pins(macro, power, plan)
    core_south(macro, plan, driver)
    core_west(macro, plan)
    core_east(macro, plan)
    core_north(macro, plan, driver)

    strip_labels(layout, macro.top)
    return macro


# ===========================================================================
# Placement
# ===========================================================================

class Plan:
    """Where each part sits, from the supply's pins and the core's outline."""

    def __init__(self, power, core_pins, outline):
        self.supply = {(pin.net, pin.box[1] > 1.0): pin for pin in power.places["pins"]}
        _, _, east, north = power.places["bbox"]
        self.width, self.supply_top = east, north

        # core's vdd_chip over the supply's vdd_chip stub
        left, bottom, right, top = outline
        chip = self.supply[("vdd_chip", True)]
        chip_x = (chip.box[0] + chip.box[2]) / 2
        self.core_x = snap(chip_x - core_pins["vdd_chip"][1])
        self.core_y = snap(north + CHANNEL - bottom)
        self.core = (left + self.core_x, bottom + self.core_y, right + self.core_x, top + self.core_y)
        self.core_pins = {name: (layer, snap(x + self.core_x), snap(y + self.core_y))
                          for name, (layer, x, y) in core_pins.items()}
        self.height = self.core[3] + NORTH_GAP

        # GAIN_HI drives gates alone, so gain_drv sits at the west edge to keep
        # the pin's wire short enough for the kit's antenna rules (Ant.b).
        # Cin is at the west edge above the input lines.
        self.driver = (DRIVER_WEST, north + DRIVER_UP)
        self.gate_line = self.core_pins["gate"][2] + RF_LINE / 2 + 2.0
        self.src_line = self.core_pins["src"][2] - RF_LINE / 2 - 2.0
        self.cin = (6.0, self.gate_line + RF_LINE / 2 + 8.0)

        # Cout east of the core, level with out
        self.cout = (self.core[2] + 40.0, self.core_pins["out"][2] - PAIR_SIDE / 2 + 6.0)

        # Cd north-west of the drain pin, Rdamp east of it
        drain_x = self.core_pins["drain"][1]
        self.cd = (drain_x - CD_SIDE - 6.0, self.core[3] + CD_ABOVE)
        self.rdamp = (drain_x + 4.0, self.core[3] + CD_ABOVE + 4.0)

    def pin(self, name):
        return self.core_pins[name]

    def track(self, offset):
        return self.supply_top + offset


# ===========================================================================
# Supply pins and the channel
# ===========================================================================

def supply_pins(macro, power, plan):
    """VDD and VSS at the south edge, on the supply's own stubs."""
    for net, layer in (("VDD", "TopMetal1"), ("VSS", "Metal5")):
        stub = plan.supply[(net.lower(), False)]
        macro.pin(net, layer, *stub.box)


def core_south(macro, plan, driver):
    """vdd_chip, vss, ibias, steer and en from the core's south edge."""
    bottom = plan.core[1]
    half = SIGNAL / 2

    # vdd_chip straight down onto the supply's stub
    _, x, _ = plan.pin("vdd_chip")
    chip = plan.supply[("vdd_chip", True)].box
    macro.box("Metal2", x - 1.0, bottom - 6.0, x + 1.0, bottom + 0.3)
    macro.up(x - 2.0, bottom - 6.0, x + 2.0, bottom - 2.0, "Metal2", "TopMetal1")
    macro.box("TopMetal1", chip[0], chip[3] - 1.0, chip[2], bottom - 2.0)
    macro.label("vdd_chip", "TopMetal1", x, snap((chip[3] + bottom) / 2))
    macro.pins.append(("vdd_chip", "TopMetal1", (chip[0], chip[3], chip[2], bottom - 2.0)))

    # vss: a Metal5 strap from the supply's north stub to the core and gain_drv
    _, x, _ = plan.pin("vss")
    stub = plan.supply[("vss", True)].box
    strap = plan.track(TRACK_VSS)
    drive_x = plan.driver[0] + driver.places["vss"][1]
    drive_y = plan.driver[1]
    macro.box("Metal5", stub[0], stub[3] - 1.0, stub[2], strap + VSS_STRAP / 2)
    macro.box("Metal5", min(stub[0], drive_x - 1.0), strap - VSS_STRAP / 2, x + 1.0, strap + VSS_STRAP / 2)
    macro.box("Metal4", x - 1.0, strap - 1.0, x + 1.0, bottom + 0.3)
    macro.up(x - 1.0, strap - 1.0, x + 1.0, strap + 1.0, "Metal4", "Metal5")
    macro.box("Metal2", drive_x - 1.0, strap - 1.0, drive_x + 1.0, drive_y + 0.3)
    macro.up(drive_x - 1.0, strap - 1.0, drive_x + 1.0, strap + 1.0, "Metal2", "Metal5")

    # ibias west along the channel to the IBIAS pin, under gain_drv
    _, x, _ = plan.pin("ibias")
    track = plan.track(TRACK_IBIAS)
    macro.box("Metal4", x - half, track - half, x + half, bottom + 0.3)
    macro.up(x - 0.4, track - 0.4, x + 0.4, track + 0.4, "Metal3", "Metal4")
    macro.box("Metal3", 0.0, track - half, x + half, track + half)
    macro.pin("IBIAS", "Metal3", 0.0, track - half, 2.0, track + half)

    # steer down and west into gain_drv's east pin
    _, x, _ = plan.pin("steer")
    _, steer_x, steer_y = driver.places["steer"]
    steer_x += plan.driver[0]
    steer_y += plan.driver[1]
    macro.box("Metal4", x - half, steer_y - half, x + half, bottom + 0.3)
    macro.up(x - 0.4, steer_y - 0.4, x + 0.4, steer_y + 0.4, "Metal3", "Metal4")
    macro.box("Metal3", steer_x - 0.15, steer_y - 0.4, x + half, steer_y + 0.4)

    # GAIN_HI west from gain_drv's west pin
    _, gain_x, gain_y = driver.places["gain_hi"]
    gain_y += plan.driver[1]
    macro.box("Metal2", 0.0, gain_y - 0.4, plan.driver[0] + gain_x + 0.15, gain_y + 0.4)
    macro.pin("GAIN_HI", "Metal2", 0.0, gain_y - 0.4, 2.0, gain_y + 0.4)

    # EN from just north of GAIN_HI, down west of gain_drv and east along the
    # channel on Metal3. EN drives gates alone, and this run reaches them only
    # through Via3 onto the core's Metal4 stub, so it is off their net while
    # Metal3 and below are etched and adds nothing to their ratios (Ant.b).
    _, x, _ = plan.pin("en")
    track = plan.track(TRACK_EN)
    en_y = gain_y + EN_ABOVE
    drop = bottom - 1.0
    macro.wire("Metal3", SIGNAL, (half, en_y), (EN_WEST, en_y), (EN_WEST, track), (x, track), (x, drop))
    macro.up(x - half, drop - half, x + half, drop + half, "Metal3", "Metal4")
    macro.box("Metal4", x - 0.4, drop, x + 0.4, bottom + 0.3)
    macro.pin("EN", "Metal3", 0.0, en_y - half, 2.0, en_y + half)


# ===========================================================================
# West: the input
# ===========================================================================

def core_west(macro, plan):
    """gate and src out to the west edge on TopMetal1, Cin above them."""
    left = plan.core[0]
    half = RF_LINE / 2
    column = left - 3.0

    # The two pins sit a few um apart, so gate leaves up and src down.
    for net, line, stub in (("gate", plan.gate_line, 0.4), ("src", plan.src_line, 1.0)):
        layer, _, y = plan.pin(net)
        macro.box(layer, column - half, y - stub, left + 0.3, y + stub)
        macro.box(layer, column - half, min(y, line) - stub, column + half, max(y, line) + stub)
        macro.up(column - half, line - half, column + half, line + half, layer, "TopMetal1")
        macro.box("TopMetal1", 0.0, line - half, column + half, line + half)
        macro.pin(net, "TopMetal1", 0.0, line - half, 2.0, line + half)

    # Cin: RFIN on the bottom plate, lg_in on the top plate, both at the west edge
    x, y = plan.cin
    cin, _ = pair(macro, x, y)
    tab = cin.bottom_tab("west", "Metal5", length=x - 0.6, span=(5.0, 20.0))
    macro.pin("RFIN", "Metal5", 0.0, tab[1], 2.0, tab[3])
    centre = y + PAIR_SIDE * 0.75
    macro.box("TopMetal1", 0.0, centre - 5.0, x + 2.0, centre + 5.0)
    macro.pin("lg_in", "TopMetal1", 0.0, centre - 5.0, 2.0, centre + 5.0)


# ===========================================================================
# East: the output
# ===========================================================================

def core_east(macro, plan):
    """out through Rout to Cout's top plate, RFOUT and node_a at the east edge."""
    right = plan.core[2]
    east = plan.width
    half = RF_LINE / 2

    # out under the supply lines on its own layer, into Rout's lower end from below
    layer, _, y = plan.pin("out")
    x, cout_y = plan.cout
    turn = x - 8.0
    width, length = ROUT
    rx = right + 4.0
    lower = y + half - 0.2
    rout = macro.resistor("rppd", width, length, rx, lower + 0.28)
    macro.box(layer, right - 0.3, y - half, rx + width, y + half)
    rout.connect(macro, "bottom", layer, size=width)

    # Rout's upper end on Metal2, so the two ends never face on one metal,
    # then up into Cout from the west
    _, upper = rout.connect(macro, "top", "Metal2", size=width)
    y = upper - 0.2 + half
    macro.box("Metal2", rx, y - half, turn + half, y + half)
    macro.up(turn - half, y - half, turn + half, y + half, "Metal2", "TopMetal1")
    macro.box("TopMetal1", turn - half, y - half, x + 2.0, y + half)
    _, cout = pair(macro, x, cout_y)
    tab = cout.bottom_tab("east", "Metal5", length=east - (cout.x + PAIR_SIDE + 0.6), span=(5.0, 20.0))
    macro.pin("RFOUT", "Metal5", east - 2.0, tab[1], east, tab[3])

    # node_a east to the edge
    layer, _, y = plan.pin("node_a")
    half = SIGNAL / 2
    macro.box(layer, right - 0.3, y - half, east, y + half)
    macro.pin("node_a", layer, east - 2.0, y - half, east, y + half)


# ===========================================================================
# North: the tank
# ===========================================================================

def core_north(macro, plan, driver):
    """dump round the east side, drain to Cd, Rdamp and vdd_rf to the north edge."""
    top = plan.core[3]
    north = plan.height
    half = POWER / 2

    # dump: up from the supply, along the channel, round the core's east side
    dump = plan.supply[("dump", True)].box
    track = plan.track(TRACK_DUMP)
    bend = plan.core[2] + 12.0
    north_track = top + TRACK_NORTH_DUMP
    layer, dump_x, _ = plan.pin("dump")
    macro.box("TopMetal1", dump[0], dump[3] - 1.0, dump[2], track + half)
    macro.box("TopMetal1", bend - half, track - half, dump[2], track + half)
    macro.box("TopMetal1", bend - half, track - half, bend + half, north_track + half)
    macro.box("TopMetal1", dump_x - 2.0, north_track - half, bend + half, north_track + half)
    macro.box(layer, dump_x - 1.0, top - 0.3, dump_x + 1.0, north_track)
    macro.up(dump_x - 2.0, north_track - 2.0, dump_x + 2.0, north_track + 2.0, layer, "TopMetal1")

    # vdd_rf: up from the supply, along the channel, round the east side to the north edge
    feed = plan.supply[("vdd_rf", True)].box
    rf_track = plan.track(TRACK_RF)
    rf_bend = bend + POWER + 6.0
    rf_north = north - 8.0
    width, length = RDAMP
    rx, ry = plan.rdamp
    macro.box("TopMetal1", feed[0], feed[3] - 1.0, feed[2], rf_track + half)
    macro.box("TopMetal1", rf_bend - half, rf_track - half, feed[2], rf_track + half)
    macro.box("TopMetal1", rf_bend - half, rf_track - half, rf_bend + half, north)
    macro.box("TopMetal1", rx - 2.0, rf_north - half, rf_bend + half, rf_north + half)
    macro.pin("vdd_rf", "TopMetal1", rf_bend - half, north - 2.0, rf_bend + half, north)

    # core's vdd_rf up to the line on its own layer, under dump
    layer, x, _ = plan.pin("vdd_rf")
    macro.box(layer, x - 1.0, top - 0.3, x + 1.0, rf_north)
    macro.up(x - 2.0, rf_north - 2.0, x + 2.0, rf_north + 2.0, layer, "TopMetal1")

    # Rdamp between drain and the vdd_rf line
    layer, drain_x, _ = plan.pin("drain")
    rdamp = macro.resistor("rppd", width, length, rx, ry)
    x, y = rdamp.connect(macro, "bottom", layer)
    macro.box(layer, drain_x - 1.0, y - 0.5, x + 0.5, y + 0.5)
    x, y = rdamp.connect(macro, "top", "Metal4")
    macro.box("Metal4", x - 1.0, y - 0.2, x + 1.0, rf_north)
    macro.up(x - 1.0, rf_north - 1.0, x + 1.0, rf_north + 1.0, "Metal4", "TopMetal1")

    # west of Rdamp vdd_rf runs on Metal4 to Cd and gain_drv
    _, drive_x, drive_y = driver.places["vdd_rf"]
    drive_x += plan.driver[0]
    drive_y += plan.driver[1]
    # gain_drv's feed turns east clear of Cin, then rises between Cin and the core
    macro.box("Metal4", RISER - 1.0, rf_north - 1.0, x + 1.0, rf_north + 1.0)
    macro.box("Metal2", drive_x - 0.4, drive_y - 1.0, drive_x + 0.4, drive_y + 2.0)
    macro.up(drive_x - 0.6, drive_y + 1.0, drive_x + 0.6, drive_y + 2.2, "Metal2", "Metal4")
    macro.box("Metal4", drive_x - 0.6, drive_y + 1.0, RISER + 1.0, drive_y + 2.2)
    macro.box("Metal4", RISER - 1.0, drive_y + 1.0, RISER + 1.0, rf_north)

    # drain up to Cd's top plate landing, Cd's top plate on to the north edge
    cd_x, cd_y = plan.cd
    cd = macro.capacitor(CD_SIDE, cd_x, cd_y)
    landing = cd.top_tab("east", layer, length=drain_x + 1.0 - (cd_x + CD_SIDE + 2.1), width=3.0)
    macro.box(layer, drain_x - 1.0, top - 0.3, drain_x + 1.0, max(landing[3], y + 0.5))
    column = cd_x + CD_SIDE / 2
    macro.box("TopMetal1", column - 2.0, cd_y + CD_SIDE - 2.0, column + 2.0, north)
    macro.pin("drain", "TopMetal1", column - 2.0, north - 2.0, column + 2.0, north)

    # Cd's bottom plate up to the Metal4 line
    plate = cd.bottom_tab("north", "Metal4", length=rf_north + 1.0 - (cd_y + CD_SIDE + 0.6),
                          span=(0.0, 8.0))


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/beilna_macro.gds")
    core_gds = Path(sys.argv[2] if len(sys.argv) > 2 else "build/gds/beilna_core.gds")
    macro = draw(core_gds)
    macro.write(output)
    print(f"wrote {output}")
