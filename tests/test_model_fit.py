# ---------------------------------------------------------------------------
# test_model_fit.py  Fit of the Verilog-A model on known networks
# ---------------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from beilna_meas import model_bench, model_fit

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * model_fit.CENTER
EMF = 0.0632

# Gain block of the model's own form
BLOCK_IN = 40 + 10j
BLOCK_OUT = 60 - 20j
BLOCK_GAIN = 3.7
BLOCK_SUPPLY = 0.02
BLOCK_LIMIT = 0.05


def reflection(z):
    return (z - 50) / (z + 50)


def tanh_fundamental(x):
    """b1(x) by adaptive quadrature, independent of the fit's own rule."""
    value, _ = quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, math.pi,
                    epsabs=1e-13, epsrel=1e-13, limit=200)
    return 2 / math.pi * value


def block(z_in=BLOCK_IN, z_out=BLOCK_OUT, gain=BLOCK_GAIN, supply=BLOCK_SUPPLY, limit=BLOCK_LIMIT):
    """S11, S21, S22, supply gain and output fundamental of the model's equations."""
    s21 = 2 * gain * z_in * 50 / ((z_in + 50) * (z_out + 50))
    feed = supply * 50 / (z_out + 50)
    amplitude = EMF * abs(z_in / (z_in + 50))
    output = gain * limit * tanh_fundamental(amplitude / limit) * abs(50 / (z_out + 50))
    return reflection(z_in), s21, reflection(z_out), feed, output


# ---------------------------------------------------------------------------
# Known networks
# ---------------------------------------------------------------------------

def test_matched_pad():
    mode, ratio, bounded = model_fit.fit_mode(0, 0.5, 0, 0, 0.5 * EMF / 2, EMF)
    assert mode.r_in == pytest.approx(50, rel=1e-12)
    assert mode.r_out == pytest.approx(50, rel=1e-12)
    assert mode.a == pytest.approx(1, rel=1e-12)
    assert mode.k_s == 0
    assert (mode.l_in, mode.c_in) == (0, model_fit.SHORT_FARADS)
    assert ratio == pytest.approx(1, rel=1e-12)
    assert bounded and mode.v_lim == model_fit.LIMIT_BOUND


def test_gain_block():
    s11, s21, s22, feed, output = block()
    mode, ratio, bounded = model_fit.fit_mode(s11, s21, s22, feed, output, EMF)
    assert not bounded and ratio < 1
    assert mode.r_in == pytest.approx(40, rel=1e-9)
    assert mode.l_in == pytest.approx(10 / OMEGA, rel=1e-9)
    assert mode.c_in == model_fit.SHORT_FARADS
    assert mode.r_out == pytest.approx(60, rel=1e-9)
    assert mode.l_out == 0
    assert mode.c_out == pytest.approx(1 / (20 * OMEGA), rel=1e-9)
    assert mode.a == pytest.approx(BLOCK_GAIN, rel=1e-9)
    assert mode.k_s == pytest.approx(BLOCK_SUPPLY, rel=1e-9)
    assert mode.v_lim == pytest.approx(BLOCK_LIMIT, rel=1e-6)
    assert abs(model_fit.model_s21(mode)) == pytest.approx(abs(s21), rel=1e-9)


def test_swapped_ports_give_another_block():
    s11, s21, s22, feed, output = block()
    mode, _, _ = model_fit.fit_mode(s22, s21, s11, feed, output, EMF)
    assert mode.r_in == pytest.approx(60, rel=1e-9)
    assert mode.a == pytest.approx(BLOCK_GAIN * abs(BLOCK_IN) / abs(BLOCK_OUT), rel=1e-9)
    assert abs(mode.a / BLOCK_GAIN - 1) > 0.3
    assert abs(mode.k_s / BLOCK_SUPPLY - 1) > 0.05


def test_series_elements_keep_their_branch():
    assert model_fit.series_elements(30 + 0j) == (30, 0, model_fit.SHORT_FARADS)
    inductive = model_fit.series_elements(30 + 5j)
    capacitive = model_fit.series_elements(30 - 5j)
    assert model_fit.series_impedance(inductive) == pytest.approx(30 + 5j, abs=1e-9)
    assert model_fit.series_impedance(capacitive) == pytest.approx(30 - 5j, abs=1e-9)
    with pytest.raises(model_fit.FitError, match="no positive resistance"):
        model_fit.series_elements(-1 + 5j)


# ---------------------------------------------------------------------------
# Fundamental and soft limiting
# ---------------------------------------------------------------------------

def test_fundamental_of_a_known_sine():
    generator = np.random.default_rng(11)
    periods = 20
    steps = generator.uniform(0.5, 1.5, 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)]) / np.sum(steps) * (periods + 3) / model_fit.CENTER
    phase = 2 * math.pi * model_fit.CENTER * time
    values = 0.04 + 0.3 * np.sin(phase + 0.7) + 0.05 * np.sin(3 * phase)
    amplitude = model_fit.fundamental(time, values, periods)
    assert abs(amplitude) == pytest.approx(0.3, rel=2e-4)


def test_fundamental_needs_the_whole_window():
    time = np.linspace(0, 5 / model_fit.CENTER, 400)
    with pytest.raises(model_fit.FitError, match="periods need"):
        model_fit.fundamental(time, np.sin(2 * math.pi * model_fit.CENTER * time), 8)


@pytest.mark.parametrize("x", [0.01, 0.5, 1.0, 2.5, 10.0])
def test_compression_against_quadrature(x):
    assert model_fit.compression(x) == pytest.approx(tanh_fundamental(x) / x, rel=1e-10)


def test_compression_limits():
    assert model_fit.compression(0) == 1
    assert model_fit.compression(1e-3) == pytest.approx(1 - 1e-6 / 4, rel=1e-12)
    assert model_fit.compression(1e3) == pytest.approx(4 / (math.pi * 1e3), rel=1e-4)


@pytest.mark.parametrize("ratio", [0.999, 0.891, 0.5, 0.01])
def test_solve_drive(ratio):
    assert model_fit.compression(model_fit.solve_drive(ratio)) == pytest.approx(ratio, rel=1e-9)


def test_expansion_gives_the_bound():
    assert model_fit.limit_voltage(1.02, 0.03) == (model_fit.LIMIT_BOUND, True)


@pytest.mark.parametrize("ratio", [0.0, -0.5, float("nan"), 1e-9])
def test_no_compression_point(ratio):
    with pytest.raises(model_fit.FitError, match="no compression point found"):
        model_fit.limit_voltage(ratio, 0.03)


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" 1.0e-12  2.5e-01 \n 2.0e-12 -3.0e-01 \n")
    assert model_fit.read_table(path, 2).tolist() == [[1e-12, 0.25], [2e-12, -0.3]]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "the file is empty"),
    (" 1.0e-12  2.5e-01 \n 2.0e-12  3.0e-0", "cut mid-line"),
    (" 1.0e-12  2.5e-01 \n 2.0e-12 \n", "line 2 holds 1 fields"),
    (" 1.0e-12  2.5e-01 \n 2.0e-12  nan \n", "'nan' is not a finite number"),
    (" 1.0e-12  x \n", "'x' is not a finite number"),
], ids=["missing", "empty", "cut", "truncated", "nan", "text"])
def test_read_table_refuses(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.read_table(path, 2)


# ---------------------------------------------------------------------------
# Bench, fit from prepared block results
# ---------------------------------------------------------------------------

def write_touchstone(path, s11, s21, s22):
    lines = ["# Hz S RI R 50"]
    for frequency in np.linspace(model_bench.BAND_LOW, model_bench.BAND_HIGH, model_bench.BAND_POINTS):
        numbers = [complex(value) for value in (s11, s21, 0, s22)]
        pairs = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in numbers)
        lines.append(f"{frequency:.7e} {pairs}")
    path.write_text("\n".join(lines) + "\n")


def write_waveform(path, output):
    """Output of the tone run, a sine with some third harmonic, on simulator-like steps."""
    periods = model_bench.SETTLE_PERIODS + model_bench.WINDOW_PERIODS
    count = periods * model_bench.STEPS_PER_PERIOD
    time = np.linspace(0, periods / model_fit.CENTER, count + 1)
    phase = 2 * math.pi * model_fit.CENTER * time
    values = output * np.sin(phase) - 0.1 * output * np.sin(3 * phase)
    np.savetxt(path, np.column_stack([time, values]), fmt=" %.10e")


def write_case(folder):
    emf = model_bench.emf_volts(model_bench.DRIVE_DBM)
    (folder / "fit_op.dat").write_text(" 1.2e+00  6.5e-01  1.2e+00  5.6e-03 \n")
    for mode, gain in (("hg", BLOCK_GAIN), ("lg", BLOCK_GAIN / 4)):
        s11, s21, s22, feed, _ = block(gain=gain)
        amplitude = emf * abs(BLOCK_IN / (BLOCK_IN + 50))
        output = (gain * BLOCK_LIMIT * tanh_fundamental(amplitude / BLOCK_LIMIT)
                  * abs(50 / (BLOCK_OUT + 50)))
        write_touchstone(folder / f"fit_{mode}.s2p", s11, s21, s22)
        (folder / f"supply_{mode}.dat").write_text(
            f" {model_fit.CENTER:.8e}  {feed.real:.12e}  {feed.imag:.12e} \n")
        write_waveform(folder / f"tran_{mode}.dat", output)


def run_fit(folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_VDD"] = "1.2"
    command = [sys.executable, "-m", "beilna_meas.model_bench", "--fit-only", "--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def check_refused(result, text):
    assert result.returncode != 0
    assert result.stdout == ""
    errors = [line for line in result.stderr.splitlines() if "error:" in line]
    assert len(errors) == 1
    assert text in errors[0]


def test_bench_fit(tmp_path):
    write_case(tmp_path)
    result = run_fit(tmp_path)
    assert result.returncode == 0, result.stderr
    values = json.loads((tmp_path / "fit.json").read_text())["parameters"]
    assert values["a_hg"] == pytest.approx(BLOCK_GAIN, rel=1e-6)
    assert values["a_lg"] == pytest.approx(BLOCK_GAIN / 4, rel=1e-6)
    assert values["r_in_hg"] == pytest.approx(40, rel=1e-6)
    assert values["r_out_lg"] == pytest.approx(60, rel=1e-6)
    assert values["k_s_hg"] == pytest.approx(BLOCK_SUPPLY, rel=1e-6)
    assert values["v_lim_hg"] == pytest.approx(BLOCK_LIMIT, rel=1e-3)
    assert values["idd"] == pytest.approx(5.6e-3, rel=1e-12)
    assert values["r_bias"] == pytest.approx(0.65 / 200e-6, rel=1e-12)
    card = (tmp_path / "beilna_fit.model").read_text()
    assert card.startswith(".model beilna_fit beilna\n")
    assert card.count("\n+ ") == len(values)


def test_bench_missing_file(tmp_path):
    write_case(tmp_path)
    (tmp_path / "tran_lg.dat").unlink()
    check_refused(run_fit(tmp_path), "tran_lg.dat: no such file")


def test_bench_truncated_waveform(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "tran_hg.dat"
    path.write_text(path.read_text()[:-9])
    check_refused(run_fit(tmp_path), "cut mid-line")


def test_bench_non_numeric_line(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "supply_hg.dat"
    path.write_text(" 2.14e+09  garbled  1.0e-03 \n")
    check_refused(run_fit(tmp_path), "'garbled' is not a finite number")


def test_bench_no_compression_point(tmp_path):
    write_case(tmp_path)
    write_waveform(tmp_path / "tran_hg.dat", 0.0)
    check_refused(run_fit(tmp_path), "no compression point found")


def test_bench_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "beilna_meas.model_bench"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    check_refused(result, "SIGNOFF_DIR")
