# ---------------------------------------------------------------------------
# test_footprint.py  MIM total and Metal5 density on drawn cases
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "footprint.py"
if str(SCRIPT.parent) not in sys.path:
    sys.path.insert(0, str(SCRIPT.parent))

import footprint  # noqa: E402
from rules import RuleError  # noqa: E402

CELL = "macro"
MIM, METAL1, METAL5 = (36, 0), (8, 0), (67, 0)
FILLER, SLIT = (67, 22), (67, 24)


def draw(path, boxes, nested=None):
    """One cell of (layer, box) pairs in um; nested ones sit in a placed child."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for target, pairs in ((top, boxes), (None, nested or [])):
        if target is None:
            if not pairs:
                continue
            target = layout.create_cell("child")
            top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(50.0, 0.0))))
        for (layer, datatype), box in pairs:
            target.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def figures(path, cell=CELL):
    return dict(footprint.measure(path, cell))


# ===========================================================================
# Known answers
# ===========================================================================

def test_mim_total_merges_overlaps(tmp_path):
    # two 10 um plates overlapping by 5 um, and a 4 um plate apart: 150 + 16
    path = draw(tmp_path / "case.gds", [(MIM, (0, 0, 10, 10)), (MIM, (5, 0, 15, 10)),
                                        (MIM, (20, 0, 24, 4)), (METAL5, (0, 0, 40, 10))])
    assert figures(path)["mim_area_um2"] == pytest.approx(166.0, abs=1e-6)


def test_metal5_density_over_the_box(tmp_path):
    # box 40 by 10 um; Metal5 of 100 um2 and a filler of 50 um2 less a 10 um2 slit
    path = draw(tmp_path / "case.gds", [(MIM, (0, 0, 1, 1)), (METAL1, (0, 0, 40, 10)),
                                        (METAL5, (0, 0, 10, 10)), (FILLER, (20, 0, 25, 10)),
                                        (SLIT, (0, 0, 1, 10))])
    assert figures(path)["metal5_density_pct"] == pytest.approx(100.0 * 140 / 400, abs=1e-6)


def test_other_layers_do_not_count(tmp_path):
    # Metal1 under the plate is neither MIM nor Metal5
    path = draw(tmp_path / "case.gds", [(MIM, (0, 0, 10, 10)), (METAL5, (0, 0, 10, 5)),
                                        (METAL1, (0, 0, 20, 20))])
    result = figures(path)
    assert result["mim_area_um2"] == pytest.approx(100.0, abs=1e-6)
    assert result["metal5_density_pct"] == pytest.approx(100.0 * 50 / 400, abs=1e-6)


def test_placed_cells_count(tmp_path):
    # a child placed 50 um east adds its plate and widens the box to 60 by 10 um
    path = draw(tmp_path / "case.gds", [(MIM, (0, 0, 10, 10)), (METAL5, (0, 0, 10, 10))],
                nested=[(MIM, (0, 0, 10, 10)), (METAL5, (0, 0, 10, 10))])
    result = figures(path)
    assert result["mim_area_um2"] == pytest.approx(200.0, abs=1e-6)
    assert result["metal5_density_pct"] == pytest.approx(100.0 * 200 / 600, abs=1e-6)


# ===========================================================================
# Refused inputs
# ===========================================================================

def test_no_mim_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [(METAL5, (0, 0, 10, 10))])
    with pytest.raises(RuleError, match="no MIM"):
        figures(path)


def test_no_metal5_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [(MIM, (0, 0, 10, 10))])
    with pytest.raises(RuleError, match="no Metal5"):
        figures(path)


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [(MIM, (0, 0, 10, 10)), (METAL5, (0, 0, 10, 10))])
    with pytest.raises(RuleError, match="no cell"):
        figures(path, "other")


def test_command_line_prints_or_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [(MIM, (0, 0, 10, 10)), (METAL5, (0, 0, 20, 10))])
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--cell", CELL],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["mim_area_um2 = 100.000", "metal5_density_pct = 100.000"]

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    for target in (garbled, tmp_path / "absent.gds"):
        done = subprocess.run([sys.executable, str(SCRIPT), str(target), "--cell", CELL],
                              capture_output=True, text=True)
        assert done.returncode == 1 and done.stdout == ""
        assert done.stderr.startswith("footprint: error:")
