# ---------------------------------------------------------------------------
# test_model_fit.py  Fit of the Verilog-A model on known networks
# ---------------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

import model_case
from beilna_meas import model_bench, model_fit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
OSDI = ROOT / "build" / "model" / "beilna.osdi"
BAND = np.linspace(1.5e9, 3e9, 151)


def tanh_fundamental(x):
    """b1(x) by adaptive quadrature, independent of the fit's own rule."""
    value, _ = quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, math.pi,
                    epsabs=1e-13, epsrel=1e-13, limit=200)
    return 2 / math.pi * value


def worst_db(model, reference):
    return float(np.max(np.abs(20 * np.log10(np.abs(np.asarray(model) / np.asarray(reference))))))


# ---------------------------------------------------------------------------
# Port impedances
# ---------------------------------------------------------------------------

def test_series_fit_recovers_a_network():
    known = model_fit.Series(45.0, 2.3e-9, 1.14e-12)
    fitted = model_fit.series_fit(BAND, model_fit.series_impedance(known, BAND))
    assert fitted.r == pytest.approx(known.r, rel=1e-9)
    assert fitted.l == pytest.approx(known.l, rel=1e-9)
    assert fitted.c == pytest.approx(known.c, rel=1e-9)


def test_series_fit_holds_a_negative_inductance_at_zero():
    capacitor = model_fit.Series(30.0, 0.0, 5e-12)
    z = model_fit.series_impedance(capacitor, BAND) - 2j * np.pi * BAND * 0.2e-9
    fitted = model_fit.series_fit(BAND, z)
    assert fitted.l == 0
    assert fitted.c > 0


@pytest.mark.parametrize("z, message", [
    (-5 - 20j * 2.14e9 / BAND, "not positive"),
    (30 + 20j * 2.14e9 / BAND, "no series capacitance"),
], ids=["resistance", "falling reactance"])
def test_series_fit_refuses(z, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.series_fit(BAND, z)


def test_output_fit_recovers_the_pull_on_the_tank():
    tank = model_fit.tank_from(0.02, 2.15e9, 4.3)
    known = model_fit.Output(38.0, 8.5e-12, 2.5e-12)
    fitted = model_fit.output_fit(BAND, model_fit.output_impedance(known, tank, BAND), tank)
    assert fitted.r == pytest.approx(known.r, rel=1e-9)
    assert fitted.c == pytest.approx(known.c, rel=1e-9)
    assert fitted.tau == pytest.approx(known.tau, rel=1e-9)


def test_output_fit_holds_a_negative_tau_at_zero():
    tank = model_fit.tank_from(0.02, 2.15e9, 4.3)
    z = model_fit.output_impedance(model_fit.Output(38.0, 8.5e-12, -1e-12), tank, BAND)
    assert model_fit.output_fit(BAND, z, tank).tau == 0


def test_impedance_and_reflection_are_inverse():
    z = np.array([50, 10 - 5j, 200 + 80j])
    assert model_fit.impedance(model_fit.reflection(z)) == pytest.approx(z, rel=1e-12)
    with pytest.raises(model_fit.FitError, match="open port"):
        model_fit.impedance(1.0)


# ---------------------------------------------------------------------------
# Tank and supply network
# ---------------------------------------------------------------------------

def test_tank_fit_recovers_gain_centre_and_q():
    frequency = model_bench.sweep_grid()
    for mode in model_fit.MODES:
        known = model_case.TANKS[mode]
        fitted = model_fit.fit_tank(frequency, model_case.s21(mode, frequency),
                                    model_case.port(mode, frequency), model_case.INPUTS[mode].c,
                                    model_case.output(mode, frequency))
        assert fitted.gm == pytest.approx(known.gm, rel=1e-6)
        assert fitted.c == pytest.approx(known.c, rel=1e-6)
        assert fitted.r == pytest.approx(known.r, rel=1e-6)


def test_supply_fit_matches_the_pin():
    frequency = np.geomspace(10e6, 10e9, 151)
    impedances = {mode: model_case.pin(mode, frequency) for mode in model_fit.MODES}
    supply, conductances = model_fit.fit_supply(frequency, impedances)
    for mode in model_fit.MODES:
        fitted = model_fit.supply_impedance(supply, conductances[mode], frequency)
        assert worst_db(fitted, impedances[mode]) < 1e-3
    assert supply.r_s == pytest.approx(model_case.SUPPLY.r_s, rel=1e-3)


# ---------------------------------------------------------------------------
# Supply path
# ---------------------------------------------------------------------------

def test_path_fit_recovers_shared_poles():
    frequency = np.geomspace(10e6, 10e9, 151)
    targets = {mode: model_fit.path_response(model_case.PATH, mode, frequency) for mode in model_fit.MODES}
    path = model_fit.fit_path(frequency, targets)
    for mode in model_fit.MODES:
        assert worst_db(model_fit.path_response(path, mode, frequency), targets[mode]) < 1e-6
    assert sorted(path.a0) == pytest.approx(sorted(model_case.PATH.a0), rel=1e-6)


def test_sections_pair_real_poles():
    poles = [complex(-1, 0), complex(-3, 0), complex(-0.5, 2), complex(-0.5, -2)]
    a0, a1, b0, b1 = model_fit.sections(poles, [2.0, 5.0, 0.3, -0.4])
    s = 0.7j
    direct = 2 / (s + 1) + 5 / (s + 3) + (0.3 - 0.4j) / (s + 0.5 - 2j) + (0.3 + 0.4j) / (s + 0.5 + 2j)
    total = sum((b1[k] * s + b0[k]) / (s ** 2 + a1[k] * s + a0[k]) for k in range(2))
    assert total == pytest.approx(direct, rel=1e-12)


def test_path_fit_refuses_a_short_grid():
    with pytest.raises(model_fit.FitError, match="off the frequency grid"):
        model_fit.fit_path(np.geomspace(10e6, 10e9, 151), {"hg": np.ones(10)})


# ---------------------------------------------------------------------------
# Waveforms and soft limiting
# ---------------------------------------------------------------------------

def test_fundamental_of_a_known_sine():
    generator = np.random.default_rng(11)
    periods = 20
    steps = generator.uniform(0.5, 1.5, 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)]) / np.sum(steps) * (periods + 3) / model_fit.CENTER
    phase = 2 * math.pi * model_fit.CENTER * time
    values = 0.04 + 0.3 * np.sin(phase + 0.7) + 0.05 * np.sin(3 * phase)
    assert abs(model_fit.fundamental(time, values, periods)) == pytest.approx(0.3, rel=2e-4)
    middle = (periods + 3) / 2 / model_fit.CENTER
    assert abs(model_fit.fundamental(time, values, 8, end=middle)) == pytest.approx(0.3, rel=2e-4)


def test_fundamental_needs_the_whole_window():
    time = np.linspace(0, 5 / model_fit.CENTER, 400)
    with pytest.raises(model_fit.FitError, match="periods need"):
        model_fit.fundamental(time, np.sin(2 * math.pi * model_fit.CENTER * time), 8)


def test_window_mean():
    time = np.linspace(0, 10e-9, 1001)
    values = 2.0 + np.sin(2 * math.pi * 1e9 * time)
    assert model_fit.window_mean(time, values, 2e-9, 7e-9) == pytest.approx(2.0, abs=1e-6)
    with pytest.raises(model_fit.FitError, match="outside the run"):
        model_fit.window_mean(time, values, 8e-9, 12e-9)


@pytest.mark.parametrize("x", [0.01, 0.5, 1.0, 2.5, 10.0])
def test_compression_against_quadrature(x):
    assert model_fit.compression(x) == pytest.approx(tanh_fundamental(x) / x, rel=1e-10)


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
# Stepped drive
# ---------------------------------------------------------------------------

LEVELS = np.array([-40.0, -24.0, -21.0, -18.0, -15.0])


def test_compression_against_the_small_signal_level():
    outputs = 10 ** ((LEVELS + 20 - np.array([0, 0.2, 0.6, 1.4, 3.0])) / 20)
    assert model_fit.compression_db(LEVELS, outputs) == pytest.approx([0, 0.2, 0.6, 1.4, 3.0], abs=1e-12)


def test_fit_level_and_p1db():
    compressions = np.array([0.0, 0.2, 0.6, 1.4, 3.0])
    assert model_fit.fit_level(compressions) == 3
    assert model_fit.fit_level(np.array([0.0, 0.2, 0.55, 1.6, 3.0])) == 2
    assert model_fit.input_p1db(LEVELS, compressions) == pytest.approx(-21 + 3 * 0.4 / 0.8, rel=1e-12)


@pytest.mark.parametrize("compressions, message", [
    ([0.0, 0.1, 0.2, 0.3, 0.4], "compresses by 0.5 dB"),
    ([0.0, 0.45, 0.49, 0.3, 0.2], "compresses by 0.5 dB"),
], ids=["none", "expanding"])
def test_fit_level_refuses(compressions, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.fit_level(np.array(compressions))


def test_p1db_refuses_a_drive_short_of_it():
    with pytest.raises(model_fit.FitError, match="does not compress by 1 dB"):
        model_fit.input_p1db(LEVELS, np.array([0.0, 0.1, 0.2, 0.5, 0.9]))


def test_drive_factors():
    amplitudes = np.array([0.2, 0.8])
    v_lim = 0.4
    swing = np.array([v_lim ** 2 * model_fit.mean_square_tanh(x / v_lim) for x in amplitudes])
    extra = 2e-3 * amplitudes ** 2 / 2 + 5e-3 * swing
    assert model_fit.drive_factors(extra, amplitudes, v_lim) == pytest.approx((2e-3, 5e-3), rel=1e-9)
    falling = model_fit.drive_factors([1e-4, 0.5e-4], amplitudes, v_lim)
    assert min(falling) >= 0


def test_mean_square_tanh():
    assert model_fit.mean_square_tanh(1e-3) == pytest.approx(0.5e-6, rel=1e-5)
    assert model_fit.mean_square_tanh(1e3) == pytest.approx(1.0, abs=2e-3)


# ---------------------------------------------------------------------------
# Data files and the card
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


def test_read_vectors_refuses_two_grids(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 1e9 1 0 1e9 2 0\n 2e9 1 0 3e9 2 0\n")
    with pytest.raises(model_fit.FitError, match="another frequency grid"):
        model_fit.read_vectors(path, 2)


def test_model_card_refuses_a_value_that_is_not_finite():
    with pytest.raises(model_fit.FitError, match="r_s is nan"):
        model_fit.model_card({"r_s": float("nan")})


# ---------------------------------------------------------------------------
# Bench, fit from the block results of a known model
# ---------------------------------------------------------------------------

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
    model_case.write_folder(tmp_path)
    result = run_fit(tmp_path)
    assert result.returncode == 0, result.stderr
    values = json.loads((tmp_path / "fit.json").read_text())["parameters"]
    for mode in model_fit.MODES:
        source, tank, load = model_case.INPUTS[mode], model_case.TANKS[mode], model_case.OUTPUTS[mode]
        assert values[f"r_in_{mode}"] == pytest.approx(source.r, rel=1e-4)
        assert values[f"l_in_{mode}"] == pytest.approx(source.l, rel=1e-4)
        assert values[f"c_in_{mode}"] == pytest.approx(source.c, rel=1e-4)
        assert values[f"gm_{mode}"] == pytest.approx(tank.gm, rel=1e-4)
        assert values[f"c_t_{mode}"] == pytest.approx(tank.c, rel=1e-4)
        assert values[f"tau_f_{mode}"] == pytest.approx(load.tau, rel=1e-4)
        assert values[f"c_out_{mode}"] == pytest.approx(load.c, rel=1e-4)
        assert values[f"idd_{mode}"] == pytest.approx(model_case.REST[mode], rel=1e-6)
        dump = model_case.TANKS["hg"].gm / model_case.INPUTS["hg"].c * source.c - tank.gm
        assert values[f"gm_dump_{mode}"] == pytest.approx(dump, rel=1e-4, abs=1e-9)

        # P1dB is interpolated between drive levels, so the limit is near, not
        # exact, and the current is held at the two levels that it is fitted at
        v_lim = values[f"v_lim_{mode}"]
        assert v_lim == pytest.approx(model_case.LIMITS[mode], rel=0.05)
        levels = model_bench.LEVELS_DBM[mode]
        for level in (json.loads((tmp_path / "fit.json").read_text())["transistors"][mode]["drive_level_dbm"],
                      levels[-1]):
            x = model_case.swing(mode, level)
            fitted = model_case.current(mode, x, v_lim, values[f"k_drive_{mode}"], values[f"k_swing_{mode}"])
            assert fitted == pytest.approx(model_case.drive_level(mode, level)[1], rel=2e-3)

    card = (tmp_path / "beilna_fit.model").read_text()
    assert card.startswith(".model beilna_fit beilna\n")
    assert card.count("\n+ ") == len(values)
    assert values["r_bias"] == pytest.approx(model_case.IBIAS_VOLTS / 200e-6, rel=1e-9)


def test_bench_fit_recovers_the_supply_path(tmp_path):
    model_case.write_folder(tmp_path)
    assert run_fit(tmp_path).returncode == 0
    values = json.loads((tmp_path / "fit.json").read_text())["parameters"]
    sections = range(1, model_fit.PATH_SECTIONS + 1)
    path = model_fit.SupplyPath(
        tuple(values[f"a0_{k}"] for k in sections), tuple(values[f"a1_{k}"] for k in sections),
        {mode: [values[f"b0_{k}_{mode}"] for k in sections] for mode in model_fit.MODES},
        {mode: [values[f"b1_{k}_{mode}"] for k in sections] for mode in model_fit.MODES},
        {mode: values[f"d_{mode}"] for mode in model_fit.MODES})
    frequency = np.geomspace(10e6, 10e9, 151)
    for mode in model_fit.MODES:
        known = model_fit.path_response(model_case.PATH, mode, frequency)
        assert worst_db(model_fit.path_response(path, mode, frequency), known) < 0.05


def test_bench_missing_file(tmp_path):
    model_case.write_folder(tmp_path)
    (tmp_path / "drive_lg.dat").unlink()
    check_refused(run_fit(tmp_path), "drive_lg.dat: no such file")


def test_bench_truncated_waveform(tmp_path):
    model_case.write_folder(tmp_path)
    path = tmp_path / "drive_hg.dat"
    path.write_text(path.read_text()[:-9])
    check_refused(run_fit(tmp_path), "cut mid-line")


def test_bench_non_numeric_line(tmp_path):
    model_case.write_folder(tmp_path)
    path = tmp_path / "supply_hg.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split()[1], "garbled", 1)
    path.write_text("\n".join(lines) + "\n")
    check_refused(run_fit(tmp_path), "'garbled' is not a finite number")


def test_bench_no_compression_point(tmp_path):
    model_case.write_folder(tmp_path, flat_mode="lg")
    check_refused(run_fit(tmp_path), "does not compress by 1 dB")


def test_bench_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "beilna_meas.model_bench"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    check_refused(result, "SIGNOFF_DIR")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_fixture_takes_en_as_its_eighth_port():
    assert model_bench.PORTS.index("EN") == 7
    assert model_bench.xdut(model_bench.PORTS).split()[-2:] == ["EN", "beilna"]


def test_drive_levels_are_held_and_smooth():
    levels = model_bench.LEVELS_DBM["hg"]
    expression = model_bench.level_expression(levels)
    assert "pwl" not in expression and expression.count("tanh") == len(levels)


# ---------------------------------------------------------------------------
# Off state, on the compiled model alone
# ---------------------------------------------------------------------------

def off_state(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI}: no such file, run make model")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    result = subprocess.run(["ngspice", "-b", str(CASES / "model_off.spice")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("gain_on", "gain_off", "supply_on", "supply_off"):
            figures[parts[0].strip()] = float(parts[1].split()[0].split(",")[0])
    assert len(figures) == 4, result.stdout
    return figures


def test_model_off_state(tmp_path):
    figures = off_state(tmp_path)
    assert figures["gain_on"] > 1
    assert figures["gain_off"] < 1e-9
    assert figures["supply_on"] == pytest.approx(5.9e-3, rel=1e-3)
    assert figures["supply_off"] == pytest.approx(12e-9, rel=1e-6)
