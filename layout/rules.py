# ---------------------------------------------------------------------------
# rules.py  Own measure of LU.b and the wide-line spacing
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

# SG13G2 layers (sg13g2.lyp, layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
METALS = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2)

# LU.b: largest distance from N+ Activ in PWell to a ptap (um)
LUB_STEP = 0.005
CIRCLE_POINTS = 128


class Wide(NamedTuple):
    rule: str
    layer: tuple
    width: float        # a line wider than this (um) ...
    space: float        # ... needs this space (um) ...
    run: float          # ... over a parallel run above this (um)


# Wide-line spacing (sg13g2_tech_default.json: M1_e, M1_f, Mn_e, Mn_f, TM2_bR)
WIDE_RULES = (
    Wide("M1.e", METAL1, 0.3, 0.22, 1.0),
    Wide("M1.f", METAL1, 10.0, 0.6, 10.0),
    *(Wide(f"M{number}.e", layer, 0.39, 0.24, 1.0)
      for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))),
    *(Wide(f"M{number}.f", layer, 10.0, 0.6, 10.0)
      for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))),
    Wide("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
)


class RuleError(Exception):
    pass


class Latchup(NamedTuple):
    distance: float     # um
    x: float            # worst point (um)
    y: float


def load(path, cell_name):
    """Read the GDS and return (layout, cell), or raise RuleError."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(layout.cell(index).name for index in layout.each_top_cell())) or "none"
        raise RuleError(f"{path}: no cell {cell_name} (top cells: {names})")
    return layout, cell


def region(layout, cell, layer):
    """Flat merged region of one layer of the cell."""
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, points=CIRCLE_POINTS):
    """Polygon inscribed in a circle of this radius (dbu): grows never beyond the radius."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup_layers(layout, cell):
    """N+ Activ in PWell and the ptap, derived as in the kit deck (ihp-sg13g2.drc)."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    pwell = (db.Region(cell.bbox()).sized(1)
             - region(layout, cell, PWELL_BLOCK)
             - region(layout, cell, NWELL)
             - (digisub - digisub.sized(-1)))
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ptap = activ & psd & pwell
    return nplus, ptap


def latchup(layout, cell):
    """Largest distance from any point of N+ Activ in PWell to the nearest ptap."""
    nplus, ptap = latchup_layers(layout, cell)
    if nplus.is_empty():
        raise RuleError(f"cell {cell.name}: no N+ Activ outside NWell, LU.b cannot be measured")
    if ptap.is_empty():
        raise RuleError(f"cell {cell.name}: N+ Activ but no substrate tie, the LU.b distance is infinite")

    # Bisection on the grow size: the smallest disc-grown ptap that covers all N+
    def left(radius):
        return nplus - ptap.minkowski_sum(circle(radius))

    box = nplus.bbox() + ptap.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    step = max(1, round(LUB_STEP / layout.dbu))
    while high - low > step:
        middle = (low + high) // 2
        if left(middle).is_empty():
            high = middle
        else:
            low = middle

    worst = next(left(low).each()).bbox().center()
    return Latchup(high * layout.dbu, worst.x * layout.dbu, worst.y * layout.dbu)


def wide_violations(metal, wide, rule, dbu):
    """Facing edge pairs closer than the rule's space over a longer run, one side wide."""
    pairs = metal.space_check(round(rule.space / dbu), metrics=db.Region.Projection,
                              min_projection=round(rule.run / dbu) + 1)
    count = 0
    for pair in pairs.each():
        sliver = db.Edges([pair.first, pair.second]).extended(0, 0, 1, 1, False)
        if not sliver.overlapping(wide).is_empty():
            count += 1
    return count


def wide_space(layout, cell):
    """Violations of each wide-line spacing rule, by rule name."""
    metals = {layer: region(layout, cell, layer) for layer in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleError(f"cell {cell.name}: no Metal1 to Metal5 or TopMetal2, "
                        "the wide-line spacing cannot be measured")
    inductor = region(layout, cell, IND)

    counts = {}
    for rule in WIDE_RULES:
        metal = metals[rule.layer]
        # Parts wider than the rule's width: open by half of it (as the kit deck)
        half = round(rule.width / 2 / layout.dbu)
        candidates = metal - inductor if rule.layer == TOPMETAL2 else metal
        wide = candidates.sized(-half).sized(half) & metal
        counts[rule.rule] = 0 if wide.is_empty() else wide_violations(metal, wide, rule, layout.dbu)
    return counts


def measure(path, cell_name):
    """Return every (name, value) row, or raise before any is printed."""
    layout, cell = load(path, cell_name)
    worst = latchup(layout, cell)
    counts = wide_space(layout, cell)
    return [("lub_max_um", worst.distance),
            ("lub_worst_x_um", worst.x),
            ("lub_worst_y_um", worst.y),
            ("wide_space_violations", sum(counts.values()))]


def command(name, description, measure, argv=None):
    """Print measure(gds, cell)'s rows for one GDS cell, or one error line."""
    parser = argparse.ArgumentParser(prog=f"python3 layout/{name}.py", description=description)
    parser.add_argument("gds", help="GDS file, e.g. build/gds/beilna_core.gds")
    parser.add_argument("--cell", required=True, help="cell to measure, e.g. beilna_core")
    arguments = parser.parse_args(argv)
    try:
        rows = measure(arguments.gds, arguments.cell)
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"{name}: error: {message}", file=sys.stderr)
        return 1
    for figure, value in rows:
        print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.3f}")
    return 0


def main(argv=None):
    return command("rules", "Print the LU.b distance and the wide-line spacing violations "
                            "of a GDS cell.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
