# ---------------------------------------------------------------------------
# footprint.py  MIM total and Metal5 density of a GDS cell
# ---------------------------------------------------------------------------
import sys

from rules import RuleError, command, load, region

MIM = (36, 0)
METAL5 = (67, 0)
METAL5_FILLER = (67, 22)
METAL5_SLIT = (67, 24)


def measure(path, cell_name):
    """Return every (name, value) row, or raise before any is printed."""
    layout, cell = load(path, cell_name)
    box = cell.bbox()
    if box.empty() or box.area() == 0:
        raise RuleError(f"cell {cell.name}: empty, nothing to measure")

    # MIM.gR counts the drawn MIM, merged
    mim = region(layout, cell, MIM)
    if mim.is_empty():
        raise RuleError(f"cell {cell.name}: no MIM drawn")

    # as the kit's density deck: Metal5 with its filler, less its slits
    metal5 = (region(layout, cell, METAL5) + region(layout, cell, METAL5_FILLER)).merged()
    metal5 -= region(layout, cell, METAL5_SLIT)
    if metal5.is_empty():
        raise RuleError(f"cell {cell.name}: no Metal5 drawn")

    unit = layout.dbu ** 2
    return [("mim_area_um2", mim.area() * unit),
            ("metal5_density_pct", 100.0 * metal5.area() / box.area())]


def main(argv=None):
    return command("footprint", "Print the MIM total and the Metal5 density over the "
                                "bounding box of a GDS cell.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
