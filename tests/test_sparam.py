# ---------------------------------------------------------------------------
# test_sparam.py  Gain, match and stability figures on known networks
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from beilna_meas.sparam import (SparamError, check_direction, figures, least_k, rollett,
                                s21_db_at, worst_db)
from beilna_meas.touchstone import read_touchstone

CASES = Path(__file__).resolve().parent / "cases"
BAND = (2.11e9, 2.17e9, 7)
GHZ = 1e9


def columns(name):
    network = read_touchstone(CASES / name, *BAND)
    s = network.s
    return network.f, s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def db(magnitude):
    return 20 * math.log10(magnitude)


# ---------------------------------------------------------------------------
# Known networks
# ---------------------------------------------------------------------------

def test_ideal_through():
    frequency, s11, s12, s21, s22 = columns("through.s2p")
    assert s21_db_at(frequency, s21) == pytest.approx(0.0, abs=1e-9)
    assert worst_db(frequency, s11) == -math.inf
    stability = least_k(frequency, s11, s12, s21, s22, 2.11e9, 2.17e9)
    assert stability.k_min == pytest.approx(1.0, abs=1e-9)
    assert stability.delta_max == pytest.approx(1.0, abs=1e-9)


def test_shunt_50_ohm_load():
    frequency, s11, s12, s21, s22 = columns("shunt50.s2p")
    assert s21_db_at(frequency, s21) == pytest.approx(db(2 / 3), abs=1e-3)
    assert worst_db(frequency, s11) == pytest.approx(db(1 / 3), abs=1e-3)
    assert worst_db(frequency, s22) == pytest.approx(db(1 / 3), abs=1e-3)
    stability = least_k(frequency, s11, s12, s21, s22, 2.11e9, 2.17e9)
    assert stability.k_min == pytest.approx(1.0, abs=1e-4)
    assert stability.delta_max == pytest.approx(1 / 3, abs=1e-4)


def test_pi_pad_6_db():
    series, shunt, reference = 37.35, 150.5, 50.0

    # ABCD of shunt, series, shunt
    admittance = 1 / shunt
    a = d = 1 + series * admittance
    b = series
    c = 2 * admittance + series * admittance ** 2
    denominator = a + b / reference + c * reference + d
    s11 = (a + b / reference - c * reference - d) / denominator
    s21 = 2 / denominator
    k = 2 * (1 + series / shunt) ** 2 - 1

    frequency, file_s11, file_s12, file_s21, file_s22 = columns("pad6db.s2p")
    assert s21_db_at(frequency, file_s21) == pytest.approx(db(s21), abs=1e-3)
    assert worst_db(frequency, file_s11) == pytest.approx(db(abs(s11)), abs=1e-3)
    assert worst_db(frequency, file_s22) == pytest.approx(db(abs(s11)), abs=1e-3)
    stability = least_k(frequency, file_s11, file_s12, file_s21, file_s22, 2.11e9, 2.17e9)
    assert stability.k_min == pytest.approx(k, abs=1e-4)
    assert s21_db_at(frequency, file_s21) == pytest.approx(-6.0, abs=0.01)


@pytest.mark.parametrize("s11, s22, k, delta", [
    (0.5, 0.5, 1.25625, 0.05),
    (0.5j, 0.5j, 1.75625, 0.45),
])
def test_rollett_known_points(s11, s22, k, delta):
    result_k, result_delta = rollett([s11], [0.1], [2.0], [s22])
    assert result_k[0] == pytest.approx(k, abs=1e-9)
    assert result_delta[0] == pytest.approx(delta, abs=1e-9)


def test_rollett_refuses_zero_reverse_gain():
    with pytest.raises(SparamError, match="S12\\*S21 is zero"):
        rollett([0.1], [0.0], [4.0], [0.1])


# ---------------------------------------------------------------------------
# Amplifier and swapped ports
# ---------------------------------------------------------------------------

def test_amplifier_as_written():
    network = read_touchstone(CASES / "amplifier.s2p", *BAND)
    result = figures(network.f, network.s, 2.11e9, 2.17e9)
    assert result.s21_db == pytest.approx(db(4.0), abs=1e-3)
    assert result.s11_db == pytest.approx(db(0.2), abs=1e-3)
    assert result.s22_db == pytest.approx(db(0.3), abs=1e-3)
    assert result.k_min == pytest.approx(5.44, abs=1e-4)
    assert result.delta_max == pytest.approx(0.02, abs=1e-6)


def test_amplifier_with_ports_exchanged_is_refused():
    network = read_touchstone(CASES / "amplifier_swapped.s2p", *BAND)
    with pytest.raises(SparamError, match="ports look swapped"):
        figures(network.f, network.s, 2.11e9, 2.17e9)


def test_equal_forward_and_reverse_gain_is_refused():
    network = read_touchstone(CASES / "through.s2p", *BAND)
    with pytest.raises(SparamError, match="ports look swapped"):
        figures(network.f, network.s, 2.11e9, 2.17e9)


def test_direction_is_judged_at_center():
    frequency = np.array([2.13, 2.14, 2.15]) * GHZ
    check_direction(frequency, s12=[5.0, 0.1, 5.0], s21=[1.0, 4.0, 1.0])
    with pytest.raises(SparamError, match="ports look swapped"):
        check_direction(frequency, s12=[0.1, 5.0, 0.1], s21=[4.0, 1.0, 4.0])


def test_stability_range_must_be_on_grid():
    network = read_touchstone(CASES / "amplifier.s2p", *BAND)
    with pytest.raises(SparamError, match="0.1 GHz is not a point"):
        figures(network.f, network.s)


# ---------------------------------------------------------------------------
# Exact grid point and worst values in both orders
# ---------------------------------------------------------------------------

def test_s21_at_center_point():
    frequency = np.linspace(*BAND)
    assert s21_db_at(frequency, [1, 2, 3, 4, 5, 6, 7]) == pytest.approx(db(4), abs=1e-9)


def test_s21_off_grid_is_refused():
    frequency = np.array([2.11, 2.13, 2.15, 2.17]) * GHZ
    with pytest.raises(SparamError, match="2.14 GHz is not a point"):
        s21_db_at(frequency, [1, 2, 3, 4])


WORST_AT_START = [0.9, 0.4, 0.2, 0.25, 0.2, 0.3, 0.2, 0.1, 0.9]


@pytest.mark.parametrize("values", [WORST_AT_START, WORST_AT_START[::-1]])
def test_worst_in_band_either_end(values):
    frequency = np.linspace(2.10e9, 2.18e9, 9)
    assert worst_db(frequency, values) == pytest.approx(db(0.4), abs=1e-9)


def test_band_edge_off_grid_is_refused():
    frequency = np.linspace(2.105e9, 2.175e9, 8)
    with pytest.raises(SparamError, match="not a point"):
        worst_db(frequency, np.ones(8))


LOOP_LEAST_K_AT_START = [0.9, 0.5, 0.2, 0.25, 0.1, 0.9]


@pytest.mark.parametrize("loop", [LOOP_LEAST_K_AT_START, LOOP_LEAST_K_AT_START[::-1]])
def test_least_k_either_end(loop):
    frequency = np.array([0.05, 0.1, 1.0, 5.0, 10.0, 10.5]) * GHZ
    zero = np.zeros(6)

    # Matched ports give K = (1 + p^2) / (2 p) for loop gain p
    stability = least_k(frequency, zero, np.array(loop), np.ones(6), zero)
    assert stability.k_min == pytest.approx(1.25, abs=1e-9)
    assert stability.delta_max == pytest.approx(0.5, abs=1e-9)
