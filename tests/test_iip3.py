# ---------------------------------------------------------------------------
# test_iip3.py  Two-tone IIP3 post script on synthetic waveforms
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TONE1 = 2.13e9
TONE2 = 2.15e9
START = 10e-9
STOP = 110e-9
ROWS = 20001
NAMES = ["iip3_dbm", "p_fund_dbm", "p_im3_low_dbm", "p_im3_high_dbm", "im3_slope", "iip3_large_dbm"]
FILES = ("iip3_40.dat", "iip3_35.dat", "iip3_30.dat")
TOLERANCE_DB = 0.05

# Cubic amplifier y = a1 x + a3 x^3 with an IIP3 amplitude of sqrt(4 a1 / (3 |a3|))
A1 = 5.0
A3 = 30.0
CUBIC_IIP3_DBM = 10 * math.log10(20 / 9)

# levels below the cubic IIP3: figure, slope and large-signal file
OFFSETS_DB = (-40.0, -35.0, -30.0)

# Fifth-order term, which moves the IM3 slope by about 0.2 at these levels
A5 = 20000.0


def dbm(amplitude):
    """Power in dBm of a sine of this peak amplitude into 50 ohm."""
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def amplitude(power_dbm):
    return math.sqrt(100e-3 * 10 ** (power_dbm / 10))


def time_axis(start=START, stop=STOP, rows=ROWS):
    return np.linspace(start, stop, rows)


def tones(time, parts):
    """Sum of cosines from (frequency, amplitude, phase) triples."""
    return sum(level * np.cos(2 * np.pi * frequency * time + phase)
               for frequency, level, phase in parts)


def write_wrdata(path, time, values):
    np.savetxt(path, np.column_stack([time, values]), fmt=" %.8e  %.8e ")


def arguments(pin_dbm, slope_dbm=None, large_dbm=None, files=FILES, tone1=TONE1, tone2=TONE2,
              start=START, stop=STOP):
    slope_dbm = pin_dbm + 5 if slope_dbm is None else slope_dbm
    large_dbm = pin_dbm + 10 if large_dbm is None else large_dbm
    return ["--file", files[0], "--pin-dbm", repr(pin_dbm),
            "--slope-file", files[1], "--slope-pin-dbm", repr(slope_dbm),
            "--large-file", files[2], "--large-pin-dbm", repr(large_dbm),
            "--tone1", repr(tone1), "--tone2", repr(tone2), "--start", repr(start), "--stop", repr(stop)]


def run(argv, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "beilna_meas.post_iip3", *argv],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    rows = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in rows] == NAMES
    return {name: float(value) for name, value in rows}


def check_refused(result, text):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert text in result.stderr


def amplifier_case(folder, a3, a5=0.0):
    """Write the amplifier's output at the three levels below the cubic IIP3; return the levels."""
    time = time_axis()
    levels = []
    for name, offset in zip(FILES, OFFSETS_DB):
        pin_dbm = CUBIC_IIP3_DBM + offset
        level = amplitude(pin_dbm)
        drive = tones(time, [(TONE1, level, 0.3), (TONE2, level, -1.1)])
        write_wrdata(folder / name, time, A1 * drive + a3 * drive ** 3 + a5 * drive ** 5)
        levels.append((pin_dbm, level))
    return levels


def expected(a3, a5, pin_dbm):
    """Fundamental and IM3 powers of the polynomial amplifier, from the two-tone expansion."""
    level = amplitude(pin_dbm)
    fundamental = abs(A1 * level + 9 / 4 * a3 * level ** 3 + 25 / 4 * a5 * level ** 5)
    im3 = abs(3 / 4 * a3 * level ** 3 + 25 / 8 * a5 * level ** 5)
    return dbm(fundamental), dbm(im3)


def good_case(folder, name=FILES[0]):
    """Write three good files and return the path of the named one."""
    time = time_axis()
    for each in FILES:
        write_wrdata(folder / each, time, tones(time, [(TONE1, 0.3, 0.0), (TONE2, 0.3, 0.0),
                                                       (2.11e9, 1e-3, 0.0), (2.17e9, 1e-3, 0.0)]))
    return folder / name


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_cubic_iip3_arithmetic():
    assert CUBIC_IIP3_DBM == pytest.approx(dbm(math.sqrt(4 * A1 / (3 * A3))), abs=1e-12)
    assert CUBIC_IIP3_DBM == pytest.approx(3.4679, abs=1e-4)


def test_fifth_order_arithmetic():
    """x^3 and x^5 of two equal tones, amplitude 1: fundamental 9/4 and 25/4, IM3 3/4 and 25/8."""
    count = 4096
    phase = 2 * np.pi * np.arange(count) / count
    drive = np.cos(100 * phase) + np.cos(110 * phase)
    for power, fundamental, im3 in ((3, 9 / 4, 3 / 4), (5, 25 / 4, 25 / 8)):
        spectrum = 2 * np.abs(np.fft.rfft(drive ** power)) / count
        assert spectrum[100] == pytest.approx(fundamental, rel=1e-9)
        assert spectrum[90] == pytest.approx(im3, rel=1e-9)


@pytest.mark.parametrize("sign", [-1, 1], ids=["compressive", "expansive"])
def test_cubic_amplifier(tmp_path, sign):
    levels = amplifier_case(tmp_path, sign * A3)
    pin_dbm, level = levels[0]
    values = figures(run(arguments(pin_dbm), signoff_dir=tmp_path))
    assert values["iip3_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=TOLERANCE_DB)
    assert values["p_fund_dbm"] == pytest.approx(dbm(A1 * level), abs=TOLERANCE_DB)
    for name in ("p_im3_low_dbm", "p_im3_high_dbm"):
        assert values[name] == pytest.approx(dbm(0.75 * A3 * level ** 3), abs=TOLERANCE_DB)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.005)
    assert values["iip3_large_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=TOLERANCE_DB)


# The same sign in a3 and a5 steepens IM3 and lowers the large-signal IIP3,
# as in the follower; opposite signs do the reverse.
@pytest.mark.parametrize("a5", [-A5, A5], ids=["same_sign", "opposite_sign"])
def test_fifth_order_amplifier(tmp_path, a5):
    levels = amplifier_case(tmp_path, -A3, a5)
    values = figures(run(arguments(levels[0][0]), signoff_dir=tmp_path))

    (small_dbm, _), (slope_dbm, _), (large_dbm, _) = levels
    fundamental, im3 = expected(-A3, a5, small_dbm)
    assert values["p_fund_dbm"] == pytest.approx(fundamental, abs=0.01)
    assert values["p_im3_low_dbm"] == pytest.approx(im3, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(small_dbm + (fundamental - im3) / 2, abs=0.01)

    slope = (expected(-A3, a5, slope_dbm)[1] - im3) / (slope_dbm - small_dbm)
    fundamental, im3 = expected(-A3, a5, large_dbm)
    assert values["im3_slope"] == pytest.approx(slope, abs=0.005)
    assert values["iip3_large_dbm"] == pytest.approx(large_dbm + (fundamental - im3) / 2, abs=0.01)
    if a5 < 0:
        assert 3.1 < values["im3_slope"] < 3.5
        assert values["iip3_large_dbm"] < values["iip3_dbm"] - 0.3
    else:
        assert 2.5 < values["im3_slope"] < 2.9
        assert values["iip3_large_dbm"] > values["iip3_dbm"] + 0.3


def test_levels_as_the_two_benches_give_them(tmp_path):
    """The iip3 bench gives the figure and the slope, iip3_large one level alone."""
    levels = amplifier_case(tmp_path, -A3, -A5)
    full = figures(run(arguments(levels[0][0]), signoff_dir=tmp_path))
    argv = arguments(levels[0][0])
    index = argv.index("--large-file")
    result = run(argv[:index] + argv[index + 4:], signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    rows = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(rows) == NAMES[:5]
    assert float(rows["im3_slope"]) == pytest.approx(full["im3_slope"], abs=1e-6)

    large_dbm = levels[2][0]
    argv = ["--file", FILES[2], "--pin-dbm", repr(large_dbm)] + argv[argv.index("--tone1"):]
    result = run(argv, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    rows = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(rows) == NAMES[:4]
    assert float(rows["iip3_dbm"]) == pytest.approx(full["iip3_large_dbm"], abs=1e-6)


def test_swapped_levels(tmp_path):
    """The slope file given as the figure's file and back gives -3, not 3."""
    levels = amplifier_case(tmp_path, -A3)
    values = figures(run(arguments(levels[0][0], files=(FILES[1], FILES[0], FILES[2])),
                         signoff_dir=tmp_path))
    assert values["im3_slope"] == pytest.approx(-3.0, abs=0.005)


@pytest.mark.parametrize("offset", [0.0, -5.0], ids=["equal", "below"])
def test_slope_level_not_above(tmp_path, offset):
    levels = amplifier_case(tmp_path, -A3)
    pin_dbm = levels[0][0]
    check_refused(run(arguments(pin_dbm, slope_dbm=pin_dbm + offset), signoff_dir=tmp_path),
                  "must lie above the lower level")


def test_tone_order_and_directory_option(tmp_path):
    pin_dbm = amplifier_case(tmp_path, -A3)[0][0]
    forward = run(arguments(pin_dbm, tone1=TONE1, tone2=TONE2), signoff_dir=tmp_path)
    reverse = run([*arguments(pin_dbm, tone1=TONE2, tone2=TONE1), "--dir", str(tmp_path)])
    assert figures(forward) == figures(reverse)


@pytest.mark.parametrize("low, high", [(2e-3, 5e-3), (5e-3, 2e-3)], ids=["high_worse", "low_worse"])
def test_worst_side(tmp_path, low, high):
    time = time_axis()
    parts = [(TONE1, 0.30, 0.2), (TONE2, 0.36, 1.0), (2.11e9, low, -0.7), (2.17e9, high, 2.5)]
    for name in FILES:
        write_wrdata(tmp_path / name, time, tones(time, parts))
    values = figures(run(arguments(-20.0), signoff_dir=tmp_path))

    fundamental = (dbm(0.30) + dbm(0.36)) / 2
    assert values["p_fund_dbm"] == pytest.approx(fundamental, abs=1e-4)
    assert values["p_im3_low_dbm"] == pytest.approx(dbm(low), abs=1e-4)
    assert values["p_im3_high_dbm"] == pytest.approx(dbm(high), abs=1e-4)
    assert values["iip3_dbm"] == pytest.approx(-20.0 + (fundamental - dbm(5e-3)) / 2, abs=1e-4)


# ---------------------------------------------------------------------------
# Refused files and arguments
# ---------------------------------------------------------------------------

def test_no_directory():
    check_refused(run(arguments(-25.0)), "SIGNOFF_DIR")


@pytest.mark.parametrize("name", FILES)
def test_missing_file(tmp_path, name):
    good_case(tmp_path, name).unlink()
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), f"{name}: no such file")


@pytest.mark.parametrize("option", ["--slope-file", "--large-pin-dbm"])
def test_missing_option(tmp_path, option):
    good_case(tmp_path)
    argv = arguments(-25.0)
    index = argv.index(option)
    check_refused(run(argv[:index] + argv[index + 2:], signoff_dir=tmp_path), option)


@pytest.mark.parametrize("name", FILES)
def test_empty_file(tmp_path, name):
    good_case(tmp_path, name).write_text("")
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "the file is empty")


def test_truncated_at_row(tmp_path):
    path = good_case(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-40]))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "the window stops at")


@pytest.mark.parametrize("name", FILES)
def test_cut_mid_line(tmp_path, name):
    path = good_case(tmp_path, name)
    text = path.read_text()
    path.write_text(text[:-6])
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "no line end")


@pytest.mark.parametrize("token", ["1.2.3e-4", "nan", "-inf", "x"])
@pytest.mark.parametrize("name", FILES)
def test_garbled_number(tmp_path, name, token):
    path = good_case(tmp_path, name)
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = f" {lines[500].split()[0]}  {token} \n"
    path.write_text("".join(lines))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), f"{name}: line 501")


def test_binary_garbage(tmp_path):
    path = good_case(tmp_path, FILES[2])
    data = bytearray(path.read_bytes())
    data[4000:4004] = b"\xff\x00\xfe\x01"
    path.write_bytes(bytes(data))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "not plain text")


@pytest.mark.parametrize("header", ["time v(rfout)\n", "\n"], ids=["names", "blank"])
def test_extra_line(tmp_path, header):
    path = good_case(tmp_path)
    path.write_text(header + path.read_text())
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "line 1")


def test_two_vectors(tmp_path):
    path = good_case(tmp_path, FILES[1])
    time = time_axis()
    values = np.sin(2 * np.pi * TONE1 * time)
    np.savetxt(path, np.column_stack([time, values, time, values]), fmt=" %.8e")
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "holds 4 fields")


def test_row_off_grid(tmp_path):
    path = good_case(tmp_path)
    time = time_axis()
    values = tones(time, [(TONE1, 0.3, 0.0), (TONE2, 0.3, 0.0)])
    time[7000] += 0.3 * (STOP - START) / (ROWS - 1)
    write_wrdata(path, time, values)
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "row 7001")


def test_simulator_time_steps(tmp_path):
    path = good_case(tmp_path, FILES[2])
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.5, 1.5, ROWS - 1)
    time = START + (STOP - START) * np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps)])
    write_wrdata(path, time, tones(time, [(TONE1, 0.3, 0.0), (TONE2, 0.3, 0.0)]))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "a uniform grid")


def test_window_other_than_the_file(tmp_path):
    good_case(tmp_path)
    check_refused(run(arguments(-25.0, start=0.0, stop=100e-9), signoff_dir=tmp_path),
                  "the window starts at")


def test_partial_periods(tmp_path):
    time = time_axis(stop=105e-9)
    for name in FILES:
        write_wrdata(tmp_path / name, time, tones(time, [(TONE1, 0.3, 0.0), (TONE2, 0.3, 0.0)]))
    check_refused(run(arguments(-25.0, stop=105e-9), signoff_dir=tmp_path), "not a whole number")


@pytest.mark.parametrize("name", FILES)
def test_no_intermodulation(tmp_path, name):
    path = good_case(tmp_path, name)
    write_wrdata(path, time_axis(), np.zeros(ROWS))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "not a finite number")
