# ---------------------------------------------------------------------------
# test_touchstone.py  Touchstone reader accepts good files, refuses damaged ones
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import make_cases
from beilna_meas.touchstone import TouchstoneError, read_touchstone

CASES = Path(__file__).resolve().parent / "cases"
BAND = (2.11e9, 2.17e9, 7)


def test_cases_are_current(tmp_path):
    make_cases.write_cases(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("*.s2p"))
    committed = sorted(path.name for path in CASES.glob("*.s2p"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


def test_reads_columns_in_order():
    network = read_touchstone(CASES / "amplifier.s2p", *BAND)
    assert np.array_equal(network.f, np.linspace(*BAND))
    assert np.all(network.s[:, 0, 0] == 0.2)
    assert np.all(network.s[:, 1, 0] == -4.0)
    assert np.all(network.s[:, 0, 1] == 0.02)
    assert np.all(network.s[:, 1, 1] == -0.3)
    assert np.all(network.z0 == 50)


@pytest.mark.parametrize("name, grid, message", [
    ("cut_rows.s2p", BAND, "holds 5 data rows, the deck asked for 7"),
    ("cut_mid_line.s2p", BAND, "a 2-port row holds 9"),
    ("cut_in_number.s2p", BAND, "no line end"),
    ("header_only.s2p", BAND, "holds no data rows"),
    ("empty.s2p", BAND, "empty"),
    ("garbled.s2p", BAND, "'-4.0O0000e+00' is not a number"),
    ("not_finite.s2p", BAND, "'nan', which is not finite"),
    ("reference75.s2p", BAND, "75 ohm"),
    ("magnitude_angle.s2p", BAND, "format is MA"),
    ("uneven.s2p", BAND, "point 4 is at 2.143e+09 Hz"),
    ("unsorted.s2p", BAND, "does not rise after 2.14e+09 Hz"),
    ("narrow.s2p", (2.12e9, 2.17e9, 6), "does not cover 2.11-2.17 GHz"),
    ("missing.s2p", BAND, "no such file"),
])
def test_refuses_damaged_file(name, grid, message):
    with pytest.raises(TouchstoneError, match=message.replace("+", r"\+").replace(".", r"\.")):
        read_touchstone(CASES / name, *grid)


@pytest.mark.parametrize("grid, message", [
    ((2.10e9, 2.17e9, 7), "starts at 2.11e+09 Hz"),
    ((2.11e9, 2.18e9, 7), "ends at 2.17e+09 Hz"),
    ((2.11e9, 2.17e9, 8), "holds 7 data rows, the deck asked for 8"),
    ((2.11e9 * (1 + 1e-8), 2.17e9, 7), "starts at"),
])
def test_refuses_other_grid_than_requested(grid, message):
    with pytest.raises(TouchstoneError, match=message.replace("+", r"\+")):
        read_touchstone(CASES / "amplifier.s2p", *grid)


def test_refuses_signoff_grid_cut_at_line_boundary(tmp_path):
    make_cases.write_signoff(tmp_path)
    path = tmp_path / "hg.s2p"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-6]))
    with pytest.raises(TouchstoneError, match="holds 985 data rows, the deck asked for 991"):
        read_touchstone(path, 0.1e9, 10e9, 991)
