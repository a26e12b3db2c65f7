# ---------------------------------------------------------------------------
# test_post_sparam.py  S-parameter post script run end to end
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases

ROOT = Path(__file__).resolve().parents[1]
GRID = ["--start", "0.1e9", "--stop", "10e9", "--points", "991"]
NAMES = ["s21_hg_db", "s21_lg_db", "s11_hg_db", "s11_lg_db",
         "s22_hg_db", "s22_lg_db", "k_hg_min", "k_lg_min"]


def db(magnitude):
    return 20 * math.log10(magnitude)


def k_real(s11, s22, s21, s12):
    delta = s11 * s22 - s12 * s21
    return (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * abs(s12 * s21))


# The generator's amplifier: worst S11 and S22 at opposite band edges, least K
# at 0.1 GHz in hg and at 10 GHz in lg, all values real
EXPECTED = {
    "s21_hg_db": db(5.0),
    "s21_lg_db": db(1.5),
    "s11_hg_db": db(0.30),
    "s11_lg_db": db(0.32),
    "s22_hg_db": db(0.25),
    "s22_lg_db": db(0.27),
    "k_hg_min": k_real(0.6, -0.5, -3.98, 0.08),
    "k_lg_min": k_real(0.6, -0.5, -3.072, 0.08),
}


def run(arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "beilna_meas.post_sparam", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def check_figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    for line in lines:
        name, value = line.split(" = ")
        assert float(value) == pytest.approx(EXPECTED[name], abs=2e-6), name


def check_refused(result, text):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert text in result.stderr


def test_good_files(tmp_path):
    make_cases.write_signoff(tmp_path)
    check_figures(run([*GRID, "--dir", str(tmp_path)]))


def test_directory_from_environment(tmp_path):
    make_cases.write_signoff(tmp_path)
    check_figures(run(GRID, signoff_dir=tmp_path))


def test_expected_figures_arithmetic():
    assert len({round(value, 3) for value in EXPECTED.values()}) == len(EXPECTED)
    assert EXPECTED["k_hg_min"] == pytest.approx(0.39033856 / 0.6368, abs=1e-9)
    assert EXPECTED["k_lg_min"] == pytest.approx(0.3929419776 / 0.49152, abs=1e-9)


def test_no_directory():
    check_refused(run(GRID), "SIGNOFF_DIR")


def test_low_gain_file_cut_at_line_boundary(tmp_path):
    make_cases.write_signoff(tmp_path)
    path = tmp_path / "lg.s2p"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-6]))
    check_refused(run([*GRID, "--dir", str(tmp_path)]), "lg.s2p: holds 985 data rows")


def test_high_gain_file_with_ports_exchanged(tmp_path):
    make_cases.write_signoff(tmp_path)
    frequency = np.linspace(*make_cases.SIGNOFF_GRID)
    swapped = make_cases.swap_ports(make_cases.amplifier(frequency, "hg"))
    make_cases.write(tmp_path, "hg.s2p", make_cases.touchstone_text(frequency, swapped, "swapped"))
    check_refused(run([*GRID, "--dir", str(tmp_path)]), "ports look swapped")


def test_grid_other_than_the_deck(tmp_path):
    make_cases.write_signoff(tmp_path)
    arguments = ["--start", "0.1e9", "--stop", "10e9", "--points", "990", "--dir", str(tmp_path)]
    check_refused(run(arguments), "the deck asked for 990")


def test_missing_file(tmp_path):
    make_cases.write_signoff(tmp_path)
    (tmp_path / "lg.s2p").unlink()
    check_refused(run([*GRID, "--dir", str(tmp_path)]), "lg.s2p: no such file")
