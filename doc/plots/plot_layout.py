# ---------------------------------------------------------------------------
# plot_layout.py  Picture of the drawn core with the kit's layer colours
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay
from PIL import Image

GDS = "build/gds/beilna_core.gds"
CELL = "beilna_core"
OUTPUT = "doc/plots/core_layout.png"
WIDTH = 1000            # pixels
HEIGHT_MAX = 1200       # pixels
MARGIN = 0.03           # of the larger side of the cell
COLOURS = 64            # palette of the written PNG
SIZE_MAX = 300 * 1024   # bytes


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("plot_layout: error: PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main(gds=GDS, output=OUTPUT, cell_name=CELL):
    if not Path(gds).is_file():
        raise SystemExit(f"plot_layout: error: {gds}: no such file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), False)
    cellview = view.cellview(index)
    cell = cellview.layout().cell(cell_name)
    if cell is None:
        raise SystemExit(f"plot_layout: error: {gds}: no cell {cell_name}")
    cellview.cell = cell
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    # Whole cell with a margin, pixels in the cell's aspect ratio
    box = cell.dbbox()
    if box.empty():
        raise SystemExit(f"plot_layout: error: {gds}: cell {cell_name} is empty")
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    width = WIDTH
    height = round(width * box.height() / box.width())
    if height > HEIGHT_MAX:
        width, height = round(width * HEIGHT_MAX / height), HEIGHT_MAX
    view.save_image_with_options(str(output), width, height, 0, 2, 0, box, False)

    # Palette PNG: a fraction of the size of KLayout's RGB one
    Image.open(output).convert("RGB").quantize(COLOURS).save(output, optimize=True)
    size = Path(output).stat().st_size
    print(f"{output}: {width} x {height} px, {size // 1024} kB")
    if size > SIZE_MAX:
        print(f"plot_layout: warning: {output} is above {SIZE_MAX // 1024} kB", file=sys.stderr)


if __name__ == "__main__":
    main(*sys.argv[1:])
