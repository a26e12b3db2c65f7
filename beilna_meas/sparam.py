# ---------------------------------------------------------------------------
# sparam.py  Gain, match and stability figures from S-parameters
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from beilna_meas.touchstone import BAND_HIGH, BAND_LOW, RELATIVE_TOLERANCE

CENTER = 2.14e9
STABILITY_LOW = 0.1e9
STABILITY_HIGH = 10e9


class SparamError(ValueError):
    """S-parameters from which a figure cannot be taken."""


class Stability(NamedTuple):
    k_min: float
    delta_max: float


class Figures(NamedTuple):
    s21_db: float
    s11_db: float
    s22_db: float
    k_min: float
    delta_max: float


def db(values):
    """20 log10 |values|, -inf where a value is zero."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


# ---------------------------------------------------------------------------
# Grid points
# ---------------------------------------------------------------------------

def grid_index(frequency, target):
    """Index of the grid point at target, never an interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0 or np.any(np.diff(frequency) <= 0):
        raise SparamError("the frequency grid is empty or does not rise")
    hits = np.flatnonzero(np.abs(frequency - target) <= RELATIVE_TOLERANCE * abs(target))
    if hits.size != 1:
        raise SparamError(f"{target / 1e9:g} GHz is not a point of the frequency grid")
    return int(hits[0])


def span(frequency, low, high):
    """Slice from the grid point at low to the one at high, inclusive."""
    if not low < high:
        raise SparamError(f"the range {low:g} to {high:g} Hz does not rise")
    return slice(grid_index(frequency, low), grid_index(frequency, high) + 1)


def check_length(frequency, *arrays):
    for values in arrays:
        if np.shape(values) != np.shape(frequency):
            raise SparamError("S-parameter and frequency arrays differ in length")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def s21_db_at(frequency, s21, target=CENTER):
    """S21 in dB at the grid point at target."""
    check_length(frequency, s21)
    return float(db(np.asarray(s21)[grid_index(frequency, target)]))


def worst_db(frequency, values, low=BAND_LOW, high=BAND_HIGH):
    """Largest 20 log10 |values| from low to high, both edges included."""
    check_length(frequency, values)
    return float(np.max(db(np.asarray(values)[span(frequency, low, high)])))


def rollett(s11, s12, s21, s22):
    """Rollett K and |Delta| at every point."""
    s11, s12, s21, s22 = (np.asarray(values, dtype=complex) for values in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise SparamError("K is undefined where S12*S21 is zero")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def least_k(frequency, s11, s12, s21, s22, low=STABILITY_LOW, high=STABILITY_HIGH):
    """Least K and largest |Delta| from low to high, both edges included."""
    check_length(frequency, s11, s12, s21, s22)
    window = span(frequency, low, high)
    k, delta = rollett(*(np.asarray(values)[window] for values in (s11, s12, s21, s22)))
    return Stability(float(np.min(k)), float(np.max(delta)))


def check_direction(frequency, s12, s21, target=CENTER):
    """Refuse data whose reverse gain is not below its forward gain."""
    check_length(frequency, s12, s21)
    index = grid_index(frequency, target)
    forward = abs(np.asarray(s21)[index])
    reverse = abs(np.asarray(s12)[index])
    if reverse >= forward:
        raise SparamError(
            f"|S12| {reverse:.4g} is not below |S21| {forward:.4g} at {target / 1e9:g} GHz, "
            "the ports look swapped")


def figures(frequency, s, stability_low=STABILITY_LOW, stability_high=STABILITY_HIGH):
    """All figures of one gain mode from an (n, 2, 2) S array."""
    s = np.asarray(s)
    if s.shape != (len(frequency), 2, 2):
        raise SparamError(f"S array has shape {s.shape}, a 2-port sweep needs ({len(frequency)}, 2, 2)")
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    check_direction(frequency, s12, s21)
    stability = least_k(frequency, s11, s12, s21, s22, stability_low, stability_high)
    return Figures(
        s21_db=s21_db_at(frequency, s21),
        s11_db=worst_db(frequency, s11),
        s22_db=worst_db(frequency, s22),
        k_min=stability.k_min,
        delta_max=stability.delta_max,
    )
