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
NAMES = ["iip3_dbm", "p_fund_dbm", "p_im3_low_dbm", "p_im3_high_dbm"]
TOLERANCE_DB = 0.05

# Cubic amplifier y = a1 x + a3 x^3 with an IIP3 amplitude of sqrt(4 a1 / (3 |a3|))
A1 = 5.0
A3 = 30.0
CUBIC_IIP3_DBM = 10 * math.log10(20 / 9)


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


def arguments(pin_dbm, name="iip3.dat", tone1=TONE1, tone2=TONE2, start=START, stop=STOP):
    return ["--file", name, "--tone1", repr(tone1), "--tone2", repr(tone2),
            "--pin-dbm", repr(pin_dbm), "--start", repr(start), "--stop", repr(stop)]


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


def cubic_case(folder, sign):
    """Write the cubic amplifier's output 40 dB below its IIP3 and return Pin."""
    pin_dbm = CUBIC_IIP3_DBM - 40
    level = amplitude(pin_dbm)
    time = time_axis()
    drive = tones(time, [(TONE1, level, 0.3), (TONE2, level, -1.1)])
    write_wrdata(folder / "iip3.dat", time, A1 * drive + sign * A3 * drive ** 3)
    return pin_dbm, level


def good_case(folder):
    time = time_axis()
    write_wrdata(folder / "iip3.dat", time, tones(time, [(TONE1, 0.3, 0.0), (TONE2, 0.3, 0.0),
                                                         (2.11e9, 1e-3, 0.0), (2.17e9, 1e-3, 0.0)]))
    return folder / "iip3.dat"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_cubic_iip3_arithmetic():
    assert CUBIC_IIP3_DBM == pytest.approx(dbm(math.sqrt(4 * A1 / (3 * A3))), abs=1e-12)
    assert CUBIC_IIP3_DBM == pytest.approx(3.4679, abs=1e-4)


@pytest.mark.parametrize("sign", [-1, 1], ids=["compressive", "expansive"])
def test_cubic_amplifier(tmp_path, sign):
    pin_dbm, level = cubic_case(tmp_path, sign)
    values = figures(run(arguments(pin_dbm), signoff_dir=tmp_path))
    assert values["iip3_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=TOLERANCE_DB)
    assert values["p_fund_dbm"] == pytest.approx(dbm(A1 * level), abs=TOLERANCE_DB)
    for name in ("p_im3_low_dbm", "p_im3_high_dbm"):
        assert values[name] == pytest.approx(dbm(0.75 * A3 * level ** 3), abs=TOLERANCE_DB)


def test_tone_order_and_directory_option(tmp_path):
    pin_dbm, _ = cubic_case(tmp_path, -1)
    forward = run(arguments(pin_dbm, tone1=TONE1, tone2=TONE2), signoff_dir=tmp_path)
    reverse = run([*arguments(pin_dbm, tone1=TONE2, tone2=TONE1), "--dir", str(tmp_path)])
    assert figures(forward) == figures(reverse)


@pytest.mark.parametrize("low, high", [(2e-3, 5e-3), (5e-3, 2e-3)], ids=["high_worse", "low_worse"])
def test_worst_side(tmp_path, low, high):
    time = time_axis()
    parts = [(TONE1, 0.30, 0.2), (TONE2, 0.36, 1.0), (2.11e9, low, -0.7), (2.17e9, high, 2.5)]
    write_wrdata(tmp_path / "iip3.dat", time, tones(time, parts))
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


def test_missing_file(tmp_path):
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "iip3.dat: no such file")


def test_empty_file(tmp_path):
    (tmp_path / "iip3.dat").write_text("")
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "the file is empty")


def test_truncated_at_row(tmp_path):
    path = good_case(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-40]))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "the window stops at")


def test_cut_mid_line(tmp_path):
    path = good_case(tmp_path)
    text = path.read_text()
    path.write_text(text[:-6])
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "no line end")


@pytest.mark.parametrize("token", ["1.2.3e-4", "nan", "-inf", "x"])
def test_garbled_number(tmp_path, token):
    path = good_case(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = f" {lines[500].split()[0]}  {token} \n"
    path.write_text("".join(lines))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "line 501")


def test_binary_garbage(tmp_path):
    path = good_case(tmp_path)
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
    time = time_axis()
    values = np.sin(2 * np.pi * TONE1 * time)
    np.savetxt(tmp_path / "iip3.dat", np.column_stack([time, values, time, values]), fmt=" %.8e")
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "holds 4 fields")


def test_row_off_grid(tmp_path):
    time = time_axis()
    values = tones(time, [(TONE1, 0.3, 0.0), (TONE2, 0.3, 0.0)])
    time[7000] += 0.3 * (STOP - START) / (ROWS - 1)
    write_wrdata(tmp_path / "iip3.dat", time, values)
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "row 7001")


def test_simulator_time_steps(tmp_path):
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.5, 1.5, ROWS - 1)
    time = START + (STOP - START) * np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps)])
    write_wrdata(tmp_path / "iip3.dat", time, tones(time, [(TONE1, 0.3, 0.0), (TONE2, 0.3, 0.0)]))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "a uniform grid")


def test_window_other_than_the_file(tmp_path):
    good_case(tmp_path)
    check_refused(run(arguments(-25.0, start=0.0, stop=100e-9), signoff_dir=tmp_path),
                  "the window starts at")


def test_partial_periods(tmp_path):
    time = time_axis(stop=105e-9)
    write_wrdata(tmp_path / "iip3.dat", time, tones(time, [(TONE1, 0.3, 0.0), (TONE2, 0.3, 0.0)]))
    check_refused(run(arguments(-25.0, stop=105e-9), signoff_dir=tmp_path), "not a whole number")


def test_no_intermodulation(tmp_path):
    time = time_axis()
    write_wrdata(tmp_path / "iip3.dat", time, np.zeros(ROWS))
    check_refused(run(arguments(-25.0), signoff_dir=tmp_path), "not a finite number")
