# ---------------------------------------------------------------------------
# test_fourport.py  Four-port reader, mixed-mode figures and post_diff
# ---------------------------------------------------------------------------
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_fourport_cases as cases
from beilna_meas.fourport import (COLUMNS, FLOOR_DB, HEADER, PORTS, FourPortError, conversion_below,
                                  figures, mixed_mode, output_imbalance, read_fourport)

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "fourport.spice"
BAND = cases.BAND_GRID
FULL = cases.SIGNOFF_GRID
FULL_ARGUMENTS = ["--start", "0.1e9", "--stop", "10e9", "--points", "991"]
BAND_ARGUMENTS = ["--start", "2.11e9", "--stop", "2.17e9", "--points", "7", "--no-stability"]
NAMES = ["sdd21_hg_db", "sdd21_lg_db", "step_db", "sdd11_hg_db", "sdd11_lg_db",
         "sdd22_hg_db", "sdd22_lg_db", "scd21_below_hg_db", "scd21_below_lg_db",
         "imbalance_hg_db", "imbalance_lg_db", "imbalance_hg_deg", "imbalance_lg_deg",
         "kdd_hg_min", "kdd_lg_min", "kcc_hg_min", "kcc_lg_min"]
BAND_NAMES = NAMES[:13]

# Elements of the deck's transconductance pair in each mode
PAIR = {"hg": (0.5, 0.45), "lg": (0.15, 0.135)}
PAIR_CAPACITANCE = 0.3e-12

# Mixed-mode matrix written out, apart from the generator's
MIXED_HAND = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def db(magnitude):
    return 20 * math.log10(abs(magnitude))


def k_real(s11, s22, s21, s12):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def element(s, row, column):
    """S_row_column in the project's numbering."""
    return s[..., row - 1, column - 1]


def hand_sdd21(s):
    return (element(s, 3, 1) - element(s, 3, 2) - element(s, 4, 1) + element(s, 4, 2)) / 2


def hand_scd21(s):
    return (element(s, 3, 1) - element(s, 3, 2) + element(s, 4, 1) - element(s, 4, 2)) / 2


def hand_ratio(s):
    """RFOUT_P over RFOUT_N, sign removed, under a differential drive."""
    return -(element(s, 3, 1) - element(s, 3, 2)) / (element(s, 4, 1) - element(s, 4, 2))


def pi_pad_s21(series, shunt, reference):
    """S21 of a symmetric pi pad from its ABCD matrix."""
    a = 1 + series / shunt
    b = series
    c = (2 + series / shunt) / shunt
    return 2 / (2 * a + b / reference + c * reference)


def write(directory, name, frequency, s):
    return cases.write(directory, name, cases.wrdata_text(frequency, s))


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("ngspice")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("pad.dat", "hg.dat", "lg.dat"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}\n{result.stdout}{result.stderr}"
    return folder


def test_ngspice_writes_the_expected_format(ngspice_run):
    text = (ngspice_run / "pad.dat").read_text()
    lines = text.splitlines()
    assert tuple(lines[0].split()) == HEADER
    assert len(lines) == 1 + BAND[2]
    assert all(len(line.split()) == COLUMNS for line in lines[1:])

    # The generator must write byte for byte what ngspice writes
    network = read_fourport(ngspice_run / "pad.dat", *BAND)
    assert cases.wrdata_text(network.f, network.s) == text


def test_ngspice_vectors_match_nodal_analysis(ngspice_run):
    for mode, (gm_p, gm_n) in PAIR.items():
        network = read_fourport(ngspice_run / f"{mode}.dat", *FULL)
        elements = cases.pad_elements() + [("g", 2, 0, gm_p), ("g", 3, 1, gm_n),
                                           ("c", 2, None, PAIR_CAPACITANCE)]
        expected = cases.nodal(network.f, elements)

        # The pair is one-way, so a transposed S_i_j would show
        assert np.abs(element(expected, 3, 1) - element(expected, 1, 3)).min() > 0.1
        assert np.allclose(network.s, expected, rtol=0, atol=2e-8), mode


def test_ngspice_pad(ngspice_run):
    network = read_fourport(ngspice_run / "pad.dat", *BAND)
    frequency = network.f
    blocks = mixed_mode(frequency, network.s)
    center = 3

    # Differential half-circuit: series 2 x 37.35 ohm, shunts 301 ohm in 100 ohm
    sdd21 = pi_pad_s21(2 * 37.35, 301.0, 100.0)
    assert db(sdd21) == pytest.approx(-6.0, abs=0.01)
    assert blocks.sdd[center, 1, 0] == pytest.approx(sdd21, abs=1e-8)

    # Common mode sees both legs in parallel and no shunt, in 25 ohm
    assert blocks.scc[center, 1, 0] == pytest.approx(50 / (50 + 37.35 / 2), abs=1e-8)

    assert conversion_below(frequency, blocks.sdd[:, 1, 0], blocks.scd[:, 1, 0]) == FLOOR_DB
    imbalance = output_imbalance(frequency, network.s)
    assert imbalance.amplitude_db == pytest.approx(0, abs=1e-6)
    assert imbalance.phase_deg == pytest.approx(0, abs=1e-6)

    # A pad is reciprocal, so it reads as swapped
    with pytest.raises(FourPortError, match="ports look swapped"):
        figures(frequency, network.s, stability=False)


def test_ngspice_post_script(ngspice_run):
    frequency = cases.grid(*FULL)
    band = np.flatnonzero((frequency > 2.105e9) & (frequency < 2.175e9))
    center = int(np.argmin(np.abs(frequency - 2.14e9)))
    assert len(band) == 7

    expected = {}
    for mode, (gm_p, gm_n) in PAIR.items():
        elements = cases.pad_elements() + [("g", 2, 0, gm_p), ("g", 3, 1, gm_n),
                                           ("c", 2, None, PAIR_CAPACITANCE)]
        s = cases.nodal(frequency, elements)
        mixed = MIXED_HAND @ s @ MIXED_HAND.T
        ratio = hand_ratio(s[band])
        expected[f"sdd21_{mode}_db"] = db(hand_sdd21(s[center]))
        expected[f"sdd11_{mode}_db"] = max(db(value) for value in mixed[band, 0, 0])
        expected[f"sdd22_{mode}_db"] = max(db(value) for value in mixed[band, 1, 1])
        expected[f"scd21_below_{mode}_db"] = min(db(wanted) - db(unwanted) for wanted, unwanted
                                                 in zip(hand_sdd21(s[band]), hand_scd21(s[band])))
        expected[f"imbalance_{mode}_db"] = max(abs(db(value)) for value in ratio)
        expected[f"imbalance_{mode}_deg"] = max(abs(math.degrees(cmath.phase(value))) for value in ratio)
        expected[f"kdd_{mode}_min"] = min(k_real(*point[[0, 1, 1, 0], [0, 1, 0, 1]]) for point in mixed)
        expected[f"kcc_{mode}_min"] = min(k_real(*point[[2, 3, 3, 2], [2, 3, 2, 3]]) for point in mixed)
    expected["step_db"] = expected["sdd21_hg_db"] - expected["sdd21_lg_db"]
    check_figures(run([*FULL_ARGUMENTS, "--dir", str(ngspice_run)]), expected, NAMES, 1e-5)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def numbered(frequency, ports=4):
    """S whose every entry tells its own row and column."""
    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            s[:, row, column] = (row + 1) / 10 + (column + 1) / 100 - 1j * (row + 1) * (column + 1) / 1000
    return s


def test_reads_columns_in_order(tmp_path):
    frequency = cases.grid(*BAND)
    s = numbered(frequency)
    network = read_fourport(write(tmp_path, "hg.dat", frequency, s), *BAND)
    assert np.array_equal(network.f, frequency)
    assert np.allclose(network.s, s, rtol=0, atol=1e-15)
    assert element(network.s, 3, 1) == pytest.approx(0.31 - 0.003j)
    assert np.all(network.z0 == 50)
    assert list(network.port_names) == list(PORTS) == ["RFIN_P", "RFIN_N", "RFOUT_P", "RFOUT_N"]


def damaged(tmp_path, change):
    frequency = cases.grid(*BAND)
    text = cases.wrdata_text(frequency, numbered(frequency))
    return cases.write(tmp_path, "hg.dat", change(text))


def cut_row(text, line, keep):
    lines = text.splitlines(keepends=True)
    lines[line] = " ".join(lines[line].split()[:keep]) + "\n"
    return "".join(lines)


def blank_line(text, line):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:line] + ["\n"] + lines[line:])


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-273], "line 8 holds 16 numbers, a four-port row holds 33"),
    (lambda text: text.rstrip()[:-1], "line 8 has no line end"),
    (lambda text: "".join(text.splitlines(keepends=True)[:-2]), "holds 5 data rows, the deck asked for 7"),
    (lambda text: cut_row(text, 3, 32), "line 4 holds 32 numbers"),
    (lambda text: text.splitlines(keepends=True)[0], "holds no data rows"),
    (lambda text: "", "the file is empty"),
    (lambda text: "".join(text.splitlines(keepends=True)[1:]), "wr_vecnames"),
    (lambda text: text.replace("S_1_2", "frequency", 1), "wr_singlescale"),
    (lambda text: text.replace("S_1_1           S_1_1           S_1_2           S_1_2",
                               "S_1_2           S_1_2           S_1_1           S_1_1"),
     "header column 2 is 'S_1_2', expected 'S_1_1'"),
    (lambda text: text.replace("frequency", "time     "), "starts with 'time'"),
    (lambda text: text.replace("1.10000000e-01", "1.1O000000e-01", 1), "'1.1O000000e-01' is not a number"),
    (lambda text: text.replace("1.10000000e-01", "nan", 1), "'nan', which is not finite"),
    (lambda text: text.replace("1.10000000e-01", "-inf", 1), "'-inf', which is not finite"),
    (lambda text: text.replace("1.10000000e-01", "1e999", 1), "'1e999', which is not finite"),
    (lambda text: blank_line(text, 4), "line 5 is blank"),
])
def test_refuses_damaged_file(tmp_path, change, message):
    with pytest.raises(FourPortError, match=re.escape(message)):
        read_fourport(damaged(tmp_path, change), *BAND)


@pytest.mark.parametrize("ports, message", [
    (2, "the header names the 4 S vectors of a 2-port, a four-port file names 16"),
    (3, "the header names the 9 S vectors of a 3-port, a four-port file names 16"),
])
def test_refuses_other_port_counts(tmp_path, ports, message):
    frequency = cases.grid(*BAND)
    path = write(tmp_path, "hg.dat", frequency, numbered(frequency, ports))
    with pytest.raises(FourPortError, match=message):
        read_fourport(path, *BAND)


def test_refuses_two_port_rows_under_a_four_port_header(tmp_path):
    frequency = cases.grid(*BAND)
    header = cases.wrdata_text(frequency, numbered(frequency)).splitlines(keepends=True)[0]
    rows = cases.wrdata_text(frequency, numbered(frequency, 2)).splitlines(keepends=True)[1:]
    path = cases.write(tmp_path, "hg.dat", header + "".join(rows))
    with pytest.raises(FourPortError, match="line 2 holds 9 numbers, a four-port row holds 33"):
        read_fourport(path, *BAND)


@pytest.mark.parametrize("written, requested, message", [
    (BAND, (2.11e9, 2.17e9, 8), "holds 7 data rows, the deck asked for 8"),
    (BAND, (2.10e9, 2.17e9, 7), "starts at 2.11e+09 Hz, the deck asked for 2.1e+09 Hz"),
    (BAND, (2.11e9, 2.18e9, 7), "ends at 2.17e+09 Hz, the deck asked for 2.18e+09 Hz"),
    ((2.12e9, 2.17e9, 6), (2.12e9, 2.17e9, 6), "does not cover 2.11-2.17 GHz"),
    (FULL, (0.1e9, 10e9, 990), "holds 991 data rows, the deck asked for 990"),
])
def test_refuses_wrong_grid(tmp_path, written, requested, message):
    frequency = cases.grid(*written)
    path = write(tmp_path, "hg.dat", frequency, numbered(frequency))
    with pytest.raises(FourPortError, match=re.escape(message)):
        read_fourport(path, *requested)


def test_refuses_uneven_and_falling_grids(tmp_path):
    frequency = cases.grid(*BAND)
    uneven = frequency.copy()
    uneven[3] += 3e6
    with pytest.raises(FourPortError, match=re.escape("point 4 is at 2.143e+09 Hz")):
        read_fourport(write(tmp_path, "uneven.dat", uneven, numbered(frequency)), *BAND)
    falling = frequency.copy()
    falling[[2, 3]] = falling[[3, 2]]
    with pytest.raises(FourPortError, match=re.escape("does not rise after 2.14e+09 Hz")):
        read_fourport(write(tmp_path, "falling.dat", falling, numbered(frequency)), *BAND)


def test_refuses_missing_file(tmp_path):
    with pytest.raises(FourPortError, match="no such file"):
        read_fourport(tmp_path / "hg.dat", *BAND)


# ---------------------------------------------------------------------------
# Mixed mode
# ---------------------------------------------------------------------------

def test_mixed_mode_against_definitions():
    frequency = cases.grid(*BAND)
    generator = np.random.default_rng(7)
    s = (generator.normal(size=(7, 4, 4)) + 1j * generator.normal(size=(7, 4, 4))) / 4
    blocks = mixed_mode(frequency, s)

    assert np.allclose(blocks.sdd[:, 1, 0], hand_sdd21(s), rtol=0, atol=1e-14)
    assert np.allclose(blocks.scd[:, 1, 0], hand_scd21(s), rtol=0, atol=1e-14)
    sdd11 = (element(s, 1, 1) - element(s, 1, 2) - element(s, 2, 1) + element(s, 2, 2)) / 2
    sdc21 = (element(s, 3, 1) + element(s, 3, 2) - element(s, 4, 1) - element(s, 4, 2)) / 2
    scc21 = (element(s, 3, 1) + element(s, 3, 2) + element(s, 4, 1) + element(s, 4, 2)) / 2
    assert np.allclose(blocks.sdd[:, 0, 0], sdd11, rtol=0, atol=1e-14)
    assert np.allclose(blocks.sdc[:, 1, 0], sdc21, rtol=0, atol=1e-14)
    assert np.allclose(blocks.scc[:, 1, 0], scc21, rtol=0, atol=1e-14)

    whole = np.block([[blocks.sdd, blocks.sdc], [blocks.scd, blocks.scc]])
    assert np.allclose(whole, MIXED_HAND @ s @ MIXED_HAND.T, rtol=0, atol=1e-14)


def test_mixed_mode_refuses_other_shapes():
    frequency = cases.grid(*BAND)
    with pytest.raises(FourPortError, match="needs \\(7, 4, 4\\)"):
        mixed_mode(frequency, np.zeros((7, 2, 2)))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_balanced_through():
    frequency = cases.grid(*FULL)
    s = cases.halves(frequency, 1.0, 1.0, reverse=1.0)
    blocks = mixed_mode(frequency, s)
    assert np.allclose(blocks.sdd[:, 1, 0], 1, rtol=0, atol=1e-15)
    assert conversion_below(frequency, blocks.sdd[:, 1, 0], blocks.scd[:, 1, 0]) == FLOOR_DB
    assert output_imbalance(frequency, s) == (0.0, 0.0)

    # Reciprocal, so the direction check refuses it
    with pytest.raises(FourPortError, match=re.escape("|S12| 1 is not below |S21| 1 at 2.14 GHz")):
        figures(frequency, s)


def test_balanced_pad():
    frequency = cases.grid(*BAND)
    s = cases.nodal(frequency, cases.pad_elements(leg=71.15, across=192.5))
    blocks = mixed_mode(frequency, s)

    # The 50 ohm 10 dB pi pad doubled: series 142.3 ohm, shunts 192.5 ohm in 100 ohm
    assert db(blocks.sdd[3, 1, 0]) == pytest.approx(db(pi_pad_s21(142.3, 192.5, 100.0)), abs=1e-12)
    assert db(blocks.sdd[3, 1, 0]) == pytest.approx(-10.0, abs=0.01)
    assert conversion_below(frequency, blocks.sdd[:, 1, 0], blocks.scd[:, 1, 0]) == FLOOR_DB
    assert output_imbalance(frequency, s).amplitude_db == pytest.approx(0, abs=1e-12)


def unequal_halves(frequency, gain_db, phase_deg):
    """Halves whose P gain is gain_db and phase_deg above the N gain inside the band, 3 dB out of it."""
    inside = (frequency >= 2.11e9 * (1 - 1e-9)) & (frequency <= 2.17e9 * (1 + 1e-9))
    forward_n = -4.0 + 0j
    ratio = np.where(inside, 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(phase_deg)), 10 ** (3 / 20))
    return cases.halves(frequency, forward_n * ratio, forward_n, match=0.1, reverse=0.02)


@pytest.mark.parametrize("gain_db, phase_deg", [(0.5, 2.0), (-0.5, -2.0), (0.5, -2.0)])
def test_unequal_halves(gain_db, phase_deg):
    frequency = cases.grid(*FULL)
    result = figures(frequency, unequal_halves(frequency, gain_db, phase_deg))
    assert result.imbalance_db == pytest.approx(0.5, abs=1e-12)
    assert result.imbalance_deg == pytest.approx(2.0, abs=1e-12)

    # Sdd21 = (A_P + A_N) / 2 and Scd21 = (A_P - A_N) / 2 for uncoupled halves
    ratio = 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(phase_deg))
    assert result.sdd21_db == pytest.approx(db(4 * (ratio + 1) / 2), abs=1e-12)
    assert result.scd21_below_db == pytest.approx(db((ratio + 1) / (ratio - 1)), abs=1e-9)
    assert result.scd21_below_db == pytest.approx(29.46, abs=0.01)


def test_identical_halves_read_the_floor_exactly():
    frequency = cases.grid(*FULL)
    result = figures(frequency, unequal_halves(frequency, 0.0, 0.0))
    assert result.scd21_below_db == FLOOR_DB
    assert result.imbalance_db == 0.0
    assert result.imbalance_deg == 0.0


def test_figures_of_the_generated_amplifier():
    frequency = cases.grid(*FULL)
    result = figures(frequency, cases.amplifier(frequency, "hg"))
    assert result.sdd21_db == pytest.approx(db(5.0), abs=1e-12)
    assert result.sdd11_db == pytest.approx(db(0.30), abs=1e-12)
    assert result.sdd22_db == pytest.approx(db(0.25), abs=1e-12)
    assert result.scd21_below_db == pytest.approx(-db(0.05), abs=1e-12)
    assert result.imbalance_db == pytest.approx(db(1.03 / 0.97), abs=1e-12)
    assert result.imbalance_deg == pytest.approx(math.degrees(2 * math.atan(0.05)), abs=1e-12)
    assert result.kdd_min == pytest.approx(k_real(0.6, -0.5, -3.98, 0.08), abs=1e-12)
    assert result.kcc_min == pytest.approx(k_real(0.5, 0.4, -2.0, 0.05), abs=1e-12)


def test_without_stability_on_the_band_grid():
    frequency = cases.grid(*BAND)
    s = cases.amplifier(frequency, "lg")
    result = figures(frequency, s, stability=False)
    assert result.kdd_min is None and result.kcc_min is None
    assert result.imbalance_deg == pytest.approx(math.degrees(2 * math.atan(0.04)), abs=1e-12)
    with pytest.raises(ValueError, match="0.1 GHz is not a point of the frequency grid"):
        figures(frequency, s)


def test_undefined_balance_is_refused():
    frequency = cases.grid(*BAND)
    with pytest.raises(FourPortError, match="Sdd21 is zero"):
        conversion_below(frequency, np.zeros(7), np.ones(7))
    with pytest.raises(FourPortError, match="RFOUT_N carries no signal"):
        output_imbalance(frequency, cases.halves(frequency, 1.0, 0.0))


# ---------------------------------------------------------------------------
# Swapped ports
# ---------------------------------------------------------------------------

def test_swapped_pairs():
    """A P-N swap at either pair changes the sign of Sdd21 and no printed figure.

    Input swap: Sdd21 and Scd21 change sign, b_P and b_N both change sign, so
    the output ratio is unchanged. Output swap: Sdd21 changes sign, Scd21 does
    not, and the output ratio becomes its inverse, whose dB and angle change
    sign only. Both swaps together leave Sdd21 as it was.
    """
    frequency = cases.grid(*FULL)
    s = cases.amplifier(frequency, "hg")
    inputs = cases.exchange(s, 0, 1)
    outputs = cases.exchange(s, 2, 3)
    both = cases.exchange(inputs, 2, 3)

    assert np.allclose(hand_sdd21(inputs), -hand_sdd21(s), rtol=0, atol=1e-14)
    assert np.allclose(hand_scd21(inputs), -hand_scd21(s), rtol=0, atol=1e-14)
    assert np.allclose(hand_ratio(inputs), hand_ratio(s), rtol=1e-14, atol=0)
    assert np.allclose(hand_sdd21(outputs), -hand_sdd21(s), rtol=0, atol=1e-14)
    assert np.allclose(hand_scd21(outputs), hand_scd21(s), rtol=0, atol=1e-14)
    assert np.allclose(hand_ratio(outputs), 1 / hand_ratio(s), rtol=1e-14, atol=0)
    assert np.allclose(hand_sdd21(both), hand_sdd21(s), rtol=0, atol=1e-14)

    reference = figures(frequency, s)
    for swapped in (inputs, outputs, both):
        assert figures(frequency, swapped) == pytest.approx(reference, abs=1e-12)


def test_inputs_and_outputs_exchanged():
    frequency = cases.grid(*FULL)
    s = cases.exchange(cases.exchange(cases.amplifier(frequency, "hg"), 0, 2), 1, 3)
    with pytest.raises(FourPortError, match="ports look swapped"):
        figures(frequency, s)


# ---------------------------------------------------------------------------
# post_diff end to end
# ---------------------------------------------------------------------------

EXPECTED = {
    "sdd21_hg_db": db(5.0),
    "sdd21_lg_db": db(1.5),
    "step_db": db(5.0 / 1.5),
    "sdd11_hg_db": db(0.30),
    "sdd11_lg_db": db(0.32),
    "sdd22_hg_db": db(0.25),
    "sdd22_lg_db": db(0.27),
    "scd21_below_hg_db": -db(0.05),
    "scd21_below_lg_db": -db(0.04),
    "imbalance_hg_db": db(1.03 / 0.97),
    "imbalance_lg_db": db(1.02 / 0.98),
    "imbalance_hg_deg": math.degrees(2 * math.atan(0.05)),
    "imbalance_lg_deg": math.degrees(2 * math.atan(0.04)),
    "kdd_hg_min": k_real(0.6, -0.5, -3.98, 0.08),
    "kdd_lg_min": k_real(0.6, -0.5, -3.072, 0.08),
    "kcc_hg_min": k_real(0.5, 0.4, -2.0, 0.05),
    "kcc_lg_min": k_real(0.5, 0.4, -0.5, 0.05),
}


def run(arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "beilna_meas.post_diff", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def check_figures(result, expected, names, tolerance=2e-6):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == names
    for line in lines:
        name, value = line.split(" = ")
        assert float(value) == pytest.approx(expected[name], abs=tolerance), name


def check_refused(result, text):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("post_diff: error: ")
    assert text in result.stderr


def test_post_full_sweep(tmp_path):
    cases.write_modes(tmp_path)
    check_figures(run([*FULL_ARGUMENTS, "--dir", str(tmp_path)]), EXPECTED, NAMES)


def test_post_directory_from_environment(tmp_path):
    cases.write_modes(tmp_path)
    check_figures(run(FULL_ARGUMENTS, signoff_dir=tmp_path), EXPECTED, NAMES)


def test_post_band_sweep_without_stability(tmp_path):
    cases.write_modes(tmp_path, BAND)
    check_figures(run([*BAND_ARGUMENTS, "--dir", str(tmp_path)]), EXPECTED, BAND_NAMES)


def test_post_band_sweep_needs_no_stability(tmp_path):
    cases.write_modes(tmp_path, BAND)
    check_refused(run([*BAND_ARGUMENTS[:-1], "--dir", str(tmp_path)]),
                  "the K figures need a sweep over 0.1-10 GHz")


def test_post_expected_figures_are_distinct():
    assert len({round(value, 3) for value in EXPECTED.values()}) == len(EXPECTED)


def test_post_no_directory():
    check_refused(run(FULL_ARGUMENTS), "SIGNOFF_DIR")


def test_post_truncated_low_gain_file(tmp_path):
    cases.write_modes(tmp_path)
    path = tmp_path / "lg.dat"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 100])
    check_refused(run([*FULL_ARGUMENTS, "--dir", str(tmp_path)]), "lg.dat: line 497 holds")


def test_post_three_port_file(tmp_path):
    cases.write_modes(tmp_path)
    frequency = cases.grid(*FULL)
    write(tmp_path, "hg.dat", frequency, numbered(frequency, 3))
    check_refused(run([*FULL_ARGUMENTS, "--dir", str(tmp_path)]),
                  "hg.dat: the header names the 9 S vectors of a 3-port")


def test_post_direction_swapped(tmp_path):
    cases.write_modes(tmp_path)
    frequency = cases.grid(*FULL)
    s = cases.exchange(cases.exchange(cases.amplifier(frequency, "lg"), 0, 2), 1, 3)
    write(tmp_path, "lg.dat", frequency, s)
    check_refused(run([*FULL_ARGUMENTS, "--dir", str(tmp_path)]), "lg.dat: differential: |S12|")


def test_post_grid_other_than_the_deck(tmp_path):
    cases.write_modes(tmp_path)
    arguments = ["--start", "0.1e9", "--stop", "10e9", "--points", "990", "--dir", str(tmp_path)]
    check_refused(run(arguments), "the deck asked for 990")


def test_post_missing_file(tmp_path):
    cases.write_modes(tmp_path)
    (tmp_path / "lg.dat").unlink()
    check_refused(run([*FULL_ARGUMENTS, "--dir", str(tmp_path)]), "lg.dat: no such file")
