#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lef.py  LEF abstract of a drawn macro
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = "layout/lef.py"

# kit's LEF name, GDS layer
METALS = (
    ("Metal1",     8),
    ("Metal2",    10),
    ("Metal3",    30),
    ("Metal4",    50),
    ("Metal5",    67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
)
DRAWING, PIN, PIN_TEXT = 0, 2, 25

# pins not named here are INOUT signals
DIRECTIONS = {"RFIN": "INPUT", "IBIAS": "INPUT", "GAIN_HI": "INPUT", "EN": "INPUT",
              "RFOUT": "OUTPUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


# ===========================================================================
# Reading the GDS
# ===========================================================================

def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read the GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path}: no cell {name}")
    return layout, cell


def metal_region(layout, cell, number, datatypes):
    region = db.Region()
    for datatype in datatypes:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def labels(layout, cell):
    """(net, metal, point) of every text on a metal layer of the top cell."""
    found = []
    for metal, number in METALS:
        for datatype in (DRAWING, PIN, PIN_TEXT):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.append((text.string, metal, db.Point(text.x, text.y)))
    return sorted(found, key=lambda item: (item[0], item[1], item[2].x, item[2].y))


def pin_shape(layout, cell, number, point):
    """The smallest drawn shape, at any depth, that holds the label's point."""
    index = layout.find_layer(number, DRAWING)
    if index is None:
        return None
    probe = db.Box(point, point).enlarged(1, 1)
    holding = []
    shapes = cell.begin_shapes_rec_overlapping(index, probe)
    while not shapes.at_end():
        if shapes.shape().is_box() or shapes.shape().is_polygon() or shapes.shape().is_path():
            polygon = shapes.shape().polygon.transformed(shapes.trans())
            if polygon.inside(point):
                holding.append(polygon)
        shapes.next()
    if not holding:
        return None
    return min(holding, key=lambda polygon: (polygon.area(), str(polygon)))


# ===========================================================================
# Abstract
# ===========================================================================

def abstract(path, name):
    """Size, origin, pins and obstructions of one cell, in database units."""
    layout, cell = read_cell(path, name)
    box = cell.bbox()
    if box.empty():
        raise LefError(f"{path}: cell {name} is empty")

    pins = {}
    pin_regions = {metal: db.Region() for metal, _ in METALS}
    numbers = dict(METALS)
    for net, metal, point in labels(layout, cell):
        polygon = pin_shape(layout, cell, numbers[metal], point)
        if polygon is None:
            x, y = point.x * layout.dbu, point.y * layout.dbu
            raise LefError(f"label {net} at ({x:g}, {y:g}) lies on no drawn {metal}")
        pins.setdefault(net, []).append((metal, polygon))
        pin_regions[metal].insert(polygon)
    if not pins:
        raise LefError(f"{path}: cell {name} has no label on a metal layer")

    obstructions = []
    for metal, number in METALS:
        region = metal_region(layout, cell, number, (DRAWING, PIN)) - pin_regions[metal]
        if not region.is_empty():
            obstructions.append((metal, region))
    return layout.dbu, box, pins, obstructions


# ===========================================================================
# Writing
# ===========================================================================

def pieces(polygons):
    """Rectangles, or trapezoids where a shape is not Manhattan, in a fixed order."""
    parts = []
    for polygon in polygons:
        parts += polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
    return sorted(parts, key=lambda part: (part.bbox().bottom, part.bbox().left, str(part)))


def geometry(part, dbu, indent):
    if part.is_box():
        box = part.bbox()
        values = (box.left, box.bottom, box.right, box.top)
        return f"{indent}RECT {' '.join(f'{value * dbu:.3f}' for value in values)} ;"
    points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in part.each_point())
    return f"{indent}POLYGON {points} ;"


def write_lef(gds, name, source):
    dbu, box, pins, obstructions = abstract(gds, name)
    width, height = box.width() * dbu, box.height() * dbu

    lines = [
        f"# Generated by {SCRIPT} from the drawn GDS {source}",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
    ]

    for net in sorted(pins):
        lines += [
            f"  PIN {net}",
            f"    DIRECTION {'INOUT' if net in USES else DIRECTIONS.get(net, 'INOUT')} ;",
            f"    USE {USES.get(net, 'SIGNAL')} ;",
        ]
        for metal, polygon in pins[net]:
            lines += ["    PORT", f"      LAYER {metal} ;"]
            lines += [geometry(part, dbu, "        ") for part in pieces([polygon])]
            lines.append("    END")
        lines.append(f"  END {net}")

    lines.append("  OBS")
    for metal, region in obstructions:
        lines.append(f"    LAYER {metal} ;")
        lines += [geometry(part, dbu, "      ") for part in pieces(region.each())]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn macro.")
    parser.add_argument("gds", type=Path, help="drawn GDS")
    parser.add_argument("lef", type=Path, help="LEF file to write")
    parser.add_argument("--cell", default="beilna_macro")
    options = parser.parse_args(arguments)

    try:
        text = write_lef(options.gds, options.cell, options.gds.as_posix())
        options.lef.parent.mkdir(parents=True, exist_ok=True)
        options.lef.write_text(text)
    except (LefError, OSError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
