# ---------------------------------------------------------------------------
# model_fit.py  Parameters of the Verilog-A model from block runs
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

CENTER = 2.14e9
REFERENCE_OHMS = 50.0
SHORT_FARADS = 1.0
LIMIT_BOUND = 10.0
SAMPLES_PER_PERIOD = 64
HARMONIC_POINTS = 4096
SOLVE_LOW = 1e-6
SOLVE_HIGH = 1e4
SOLVE_STEPS = 200
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

MODE_FIELDS = ("r_in", "l_in", "c_in", "a", "v_lim", "r_out", "l_out", "c_out", "k_s")
MODES = ("hg", "lg")


class FitError(ValueError):
    """Block results from which the model cannot be fitted."""


class Series(NamedTuple):
    r: float
    l: float
    c: float


class Mode(NamedTuple):
    r_in: float
    l_in: float
    c_in: float
    a: float
    v_lim: float
    r_out: float
    l_out: float
    c_out: float
    k_s: float


class Limit(NamedTuple):
    v_lim: float
    bounded: bool


# ---------------------------------------------------------------------------
# Small signal
# ---------------------------------------------------------------------------

def impedance(reflection):
    """Port impedance from its reflection coefficient in 50 ohm."""
    reflection = complex(reflection)
    if not (math.isfinite(reflection.real) and math.isfinite(reflection.imag)):
        raise FitError(f"reflection {reflection} is not finite")
    if abs(1 - reflection) < 1e-12:
        raise FitError("a reflection of +1 is an open port, its impedance is not finite")
    return REFERENCE_OHMS * (1 + reflection) / (1 - reflection)


def gain_factor(s11, s21, s22):
    """Source gain a of the model that reproduces |S21| between 50 ohm ports."""
    z_in = impedance(s11)
    z_out = impedance(s22)
    if abs(z_in) == 0:
        raise FitError("the input is a short, so no source gain reproduces S21")
    return (abs(complex(s21)) * abs(z_in + REFERENCE_OHMS) * abs(z_out + REFERENCE_OHMS)
            / (2 * REFERENCE_OHMS * abs(z_in)))


def supply_factor(supply_gain, s22):
    """Supply feed-through k_s from V(RFOUT) over the supply source, 50 ohm load."""
    z_out = impedance(s22)
    return abs(complex(supply_gain)) * abs(z_out + REFERENCE_OHMS) / REFERENCE_OHMS


def series_elements(z, frequency=CENTER):
    """Series R, L, C with impedance z at frequency, no branch switched.

    A positive reactance is an inductor with a 1 F short beside it, a
    negative one a capacitor with no inductance.
    """
    z = complex(z)
    if not z.real > 0:
        raise FitError(f"impedance {z.real:.4g}{z.imag:+.4g}j ohm has no positive resistance")
    omega = 2 * math.pi * frequency
    if z.imag >= 0:
        return Series(z.real, z.imag / omega, SHORT_FARADS)
    return Series(z.real, 0.0, -1 / (omega * z.imag))


def series_impedance(series, frequency=CENTER):
    omega = 2 * math.pi * frequency
    return series.r + 1j * omega * series.l + 1 / (1j * omega * series.c)


# ---------------------------------------------------------------------------
# Fundamental of a waveform
# ---------------------------------------------------------------------------

def fundamental(time, values, periods, frequency=CENTER, samples=SAMPLES_PER_PERIOD):
    """Complex amplitude at frequency over the last whole periods of a waveform.

    The waveform is resampled evenly by linear interpolation, then a single
    DFT bin is taken, so simulator time steps of any spacing serve.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise FitError("time and values must be two vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise FitError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("the time axis does not rise")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise FitError(f"{periods} is not a whole number of periods")

    periods = int(periods)
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-6 * span:
        raise FitError(
            f"the waveform spans {(time[-1] - time[0]) * 1e9:.4g} ns, "
            f"{periods} periods need {span * 1e9:.4g} ns")

    count = periods * samples
    grid = start + span * np.arange(count) / count
    resampled = np.interp(grid, time, values)

    # Reduce the phase index modulo count to keep the exponent small and exact
    phase = (periods * np.arange(count)) % count
    return complex(2 * np.dot(resampled, np.exp(-2j * np.pi * phase / count)) / count)


# ---------------------------------------------------------------------------
# Soft limiting
# ---------------------------------------------------------------------------

def harmonic_one(x, points=HARMONIC_POINTS):
    """b1(x), the fundamental of tanh(x sin t).

    The integrand is periodic in t with period pi, so the midpoint rule
    converges fast and needs no special points.
    """
    x = float(x)
    if not math.isfinite(x):
        raise FitError(f"the drive {x} is not finite")
    t = (np.arange(points) + 0.5) * math.pi / points
    return float(2 / math.pi * np.sum(np.tanh(x * np.sin(t)) * np.sin(t)) * math.pi / points)


def compression(x):
    """g(x) = b1(x) / x, the large-signal gain of tanh against its slope."""
    x = float(x)
    if x == 0:
        return 1.0
    return harmonic_one(x) / x


def solve_drive(ratio):
    """The drive x at which g(x) equals ratio, for 0 < ratio < 1."""
    low, high = SOLVE_LOW, SOLVE_HIGH
    if not compression(high) < ratio < compression(low):
        raise FitError(
            f"no compression point found: a gain ratio of {ratio:.6g} lies outside "
            f"{compression(high):.3g} to {compression(low):.9g}")

    # g falls monotonically in x, bisect in log x
    for _ in range(SOLVE_STEPS):
        middle = math.sqrt(low * high)
        if compression(middle) > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def limit_voltage(ratio, amplitude):
    """v_lim from the measured gain ratio c at input amplitude A at the pin.

    A ratio of 1 or more (no compression, or expansion) gives LIMIT_BOUND.
    """
    ratio = float(ratio)
    amplitude = float(amplitude)
    if not math.isfinite(ratio) or ratio <= 0:
        raise FitError(f"no compression point found: the gain ratio is {ratio}")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise FitError(f"the input amplitude {amplitude} V is not positive")
    if ratio >= 1:
        return Limit(LIMIT_BOUND, True)
    return Limit(amplitude / solve_drive(ratio), False)


def pin_amplitude(emf, z_in):
    """Amplitude at the model's input pin for a 50 ohm source of this EMF."""
    z_in = complex(z_in)
    return emf * abs(z_in / (z_in + REFERENCE_OHMS))


# ---------------------------------------------------------------------------
# One mode
# ---------------------------------------------------------------------------

def fit_mode(s11, s21, s22, supply_gain, output, emf):
    """Fit one gain mode.

    s11, s21, s22 are the transistors' S-parameters at the centre, supply_gain
    is V(RFOUT) over the supply source, and output the fundamental amplitude
    of V(RFOUT) with a tone of this EMF through 50 ohm.
    """
    z_in = impedance(s11)
    z_out = impedance(s22)
    source = series_elements(z_in)
    load = series_elements(z_out)
    a = gain_factor(s11, s21, s22)

    expected = abs(complex(s21)) * emf / 2
    if not expected > 0:
        raise FitError("S21 is zero, so no compression can be measured")
    ratio = abs(output) / expected
    limit = limit_voltage(ratio, pin_amplitude(emf, z_in))

    mode = Mode(
        r_in=source.r, l_in=source.l, c_in=source.c,
        a=a, v_lim=limit.v_lim,
        r_out=load.r, l_out=load.l, c_out=load.c,
        k_s=supply_factor(supply_gain, s22),
    )
    return mode, ratio, limit.bounded


def model_s21(mode, frequency=CENTER):
    """S21 of the fitted model between 50 ohm ports, small signal."""
    z_in = series_impedance(Series(mode.r_in, mode.l_in, mode.c_in), frequency)
    z_out = series_impedance(Series(mode.r_out, mode.l_out, mode.c_out), frequency)
    return (2 * mode.a * z_in * REFERENCE_OHMS
            / ((z_in + REFERENCE_OHMS) * (z_out + REFERENCE_OHMS)))


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def read_table(path, columns):
    """Rows of a wrdata file as an (n, columns) array, every field a number."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError as error:
        raise FitError(f"{path}: not plain text ({error.reason} at byte {error.start})") from None
    if not text.strip():
        raise FitError(f"{path}: the file is empty")

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if len(tokens) != columns:
            raise FitError(f"{path}: line {number} holds {len(tokens)} fields, {columns} are expected")
        for token in tokens:
            if not NUMBER.fullmatch(token):
                raise FitError(f"{path}: line {number}: '{token}' is not a finite number")
        rows.append([float(token) for token in tokens])

    # A cut inside the last number still leaves valid tokens, so a file
    # whose last line has no line end is refused.
    if not text.endswith(("\n", "\r")):
        raise FitError(f"{path}: the last line has no line end, the file looks cut mid-line")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise FitError(f"{path}: holds values that are not finite")
    return rows


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

def parameters(modes, vdd0, idd, r_bias):
    """Flat parameter dictionary of the model from a Mode per gain mode."""
    values = {}
    for name in MODES:
        for field in MODE_FIELDS:
            values[f"{field}_{name}"] = float(getattr(modes[name], field))
    values.update(vdd0=float(vdd0), idd=float(idd), r_bias=float(r_bias))
    for key, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {key} is {value}, not a finite number")
    return values


def model_card(values, name="beilna_fit"):
    lines = [f".model {name} beilna"]
    width = max(len(key) for key in values)
    lines += [f"+ {key:<{width}} = {value:.9g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
