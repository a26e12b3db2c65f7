# ---------------------------------------------------------------------------
# model_fit.py  Parameters of the Verilog-A model from block runs
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares, nnls

CENTER = 2.14e9
REFERENCE_OHMS = 50.0
LIMIT_BOUND = 10.0
SAMPLES_PER_PERIOD = 64
HARMONIC_POINTS = 4096
SOLVE_LOW = 1e-6
SOLVE_HIGH = 1e4
SOLVE_STEPS = 200
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

MODES = ("hg", "lg")

# The tank's inductance is held at Ld's 5 nH, and C and R are fitted around it.
TANK_HENRIES = 5e-9

# supply path: four second-order sections, time in units of 1 / (2 pi 1 GHz)
PATH_HERTZ = 1e9
PATH_SECTIONS = 4
PATH_ITERATIONS = 40
PATH_START_LOW = 20e6
PATH_START_HIGH = 8e9
PATH_START_DAMPING = 0.02
PATH_FLOOR = 1e-3

# Poles are held within three times the top of the supply grid. Left free,
# the fit put a pair near 300 GHz, whose large residues nearly cancel the
# direct term.
PATH_POLE_LIMIT = 30.0

# compression, and the supply current's fit at the level nearest 1 dB
COMPRESSION_LEAST_DB = 0.5
COMPRESSION_AIM_DB = 1.0
FIRST_LEVEL_WEIGHT = 30.0

# drawn supply network, the starting point of its fit
SUPPLY_START = (2.9, 16.6e-12, 8.0, 33.2e-12, 4.0, 41.5e-12)
CONDUCTANCE_START = 5e-3


class FitError(ValueError):
    """Block results from which the model cannot be fitted."""


class Series(NamedTuple):
    r: float
    l: float
    c: float


class Output(NamedTuple):
    """Follower resistance, Cout in series, and the follower's pull on the tank."""
    r: float
    c: float
    tau: float


class Tank(NamedTuple):
    gm: float
    r: float
    l: float
    c: float


class Supply(NamedTuple):
    r_s: float
    c_hf: float
    r_d: float
    c_bulk: float
    r_f: float
    c_f: float


class SupplyPath(NamedTuple):
    """Shared denominators s^2 + a1 s + a0, and per mode b1 s + b0 and d."""
    a0: tuple
    a1: tuple
    b0: dict
    b1: dict
    d: dict


class Limit(NamedTuple):
    v_lim: float
    bounded: bool


def omega(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def finite(values, what):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what} holds values that are not finite")
    return values


# ---------------------------------------------------------------------------
# Port impedances
# ---------------------------------------------------------------------------

def impedance(reflection):
    """Port impedance from its reflection coefficient in 50 ohm."""
    reflection = finite(np.asarray(reflection, dtype=complex), "the reflection")
    if np.any(np.abs(1 - reflection) < 1e-12):
        raise FitError("a reflection of +1 is an open port, its impedance is not finite")
    z = REFERENCE_OHMS * (1 + reflection) / (1 - reflection)
    return complex(z) if z.ndim == 0 else z


def reflection(z):
    z = np.asarray(z, dtype=complex)
    return (z - REFERENCE_OHMS) / (z + REFERENCE_OHMS)


def series_impedance(series, frequency):
    w = omega(frequency)
    return series.r + 1j * w * series.l + 1 / (1j * w * series.c)


def series_fit(frequency, z, weight=None):
    """Series R, L and C closest to z over the given points.

    R is the weighted mean of the resistance, and the reactance w L - 1/(w C)
    is linear in L and 1/C, so both come from one least-squares solve. A
    negative L is held at zero.
    """
    w = omega(finite(frequency, "the frequency"))
    z = finite(np.asarray(z, dtype=complex), "the impedance")
    weight = np.ones_like(w) if weight is None else np.asarray(weight, dtype=float)
    if not (w.shape == z.shape == weight.shape and w.size >= 3):
        raise FitError("a series fit needs three or more points of frequency, impedance and weight")

    resistance = float(np.sum(weight * z.real) / np.sum(weight))
    if not resistance > 0:
        raise FitError(f"the fitted series resistance is {resistance:.4g} ohm, not positive")
    # columns in units of the mean angular frequency, to keep them comparable
    scale = float(np.mean(w))
    root = np.sqrt(weight)
    matrix = np.column_stack([w / scale, -scale / w]) * root[:, None]
    (inductance, elastance), *_ = np.linalg.lstsq(matrix, z.imag * root, rcond=None)
    inductance, elastance = inductance / scale, elastance * scale
    if inductance < 0:
        inductance = 0.0
        elastance = float(np.sum(weight * (-z.imag / w)) / np.sum(weight / w ** 2))
    if not elastance > 0:
        raise FitError("the reactance falls with frequency, so no series capacitance fits it")
    return Series(resistance, float(inductance), float(1 / elastance))


# ---------------------------------------------------------------------------
# Gain: the input's capacitor voltage into the drain tank
# ---------------------------------------------------------------------------

def tank_impedance(tank, frequency):
    w = omega(frequency)
    return 1 / (1 / tank.r + 1j * w * tank.c + 1 / (1j * w * tank.l))


def output_impedance(output, tank, frequency):
    """The follower's output impedance: r, Cout, and j w tau times the tank.

    A source follower's output impedance rises by j w Cgs / gm times its
    gate's source impedance, here the drain tank.
    """
    w = omega(frequency)
    return output.r + 1 / (1j * w * output.c) + 1j * w * output.tau * tank_impedance(tank, frequency)


def output_fit(frequency, z, tank):
    """r, Cout and tau closest to z, one linear least-squares solve.

    The real and imaginary parts are linear in r, 1/Cout and tau. A negative
    tau is held at zero.
    """
    w = omega(finite(frequency, "the frequency"))
    z = finite(np.asarray(z, dtype=complex), "the output impedance")
    if not (w.shape == z.shape and w.size >= 3):
        raise FitError("an output fit needs three or more points of frequency and impedance")
    pull = 1j * w * tank_impedance(tank, frequency)
    scale = float(np.mean(w))
    count = w.size
    matrix = np.zeros((2 * count, 3))
    matrix[:count, 0] = 1
    matrix[count:, 1] = -scale / w
    matrix[:count, 2], matrix[count:, 2] = pull.real / scale, pull.imag / scale
    target = np.concatenate([z.real, z.imag])
    (resistance, elastance, tau), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if tau < 0:
        (resistance, elastance), *_ = np.linalg.lstsq(matrix[:, :2], target, rcond=None)
        tau = 0.0
    elastance, tau = elastance * scale, tau / scale
    if not (resistance > 0 and elastance > 0):
        raise FitError(f"the output fit gave {resistance:.4g} ohm and 1/C of {elastance:.4g}, "
                       "not a resistance with a series capacitor")
    return Output(float(resistance), float(1 / elastance), float(tau))


def divider(z_out):
    """Output voltage over the follower's source voltage into 50 ohm."""
    return REFERENCE_OHMS / (np.asarray(z_out) + REFERENCE_OHMS)


def model_s21(frequency, z_port, c_in, tank, z_out):
    """S21 between 50 ohm ports of the model, small signal.

    z_port is the impedance that port 1 sees, the series R L C with its return
    path, and the tank current is gm times the voltage across c_in.
    """
    w = omega(frequency)
    current = 1 / (REFERENCE_OHMS + np.asarray(z_port))
    return 2 * current / (1j * w * c_in) * (-tank.gm) * tank_impedance(tank, frequency) * divider(z_out)


def tank_from(gm, center, quality, inductance=TANK_HENRIES):
    w0 = 2 * math.pi * center
    return Tank(gm, quality * w0 * inductance, inductance, 1 / (w0 ** 2 * inductance))


def fit_tank(frequency, s21, z_port, c_in, z_out):
    """gm, R and C of the tank (L held) from |S21| in dB over the points given."""
    frequency = finite(frequency, "the frequency")
    magnitude = np.abs(finite(np.asarray(s21, dtype=complex), "S21"))
    if np.any(magnitude <= 0):
        raise FitError("S21 is zero at some frequency, so no tank fits it")
    unit = np.abs(model_s21(frequency, z_port, c_in, Tank(1.0, 1e12, 1e12, 0.0), z_out))

    # start at the peak of the needed transimpedance, Q of 4
    needed = magnitude / unit
    peak = int(np.argmax(needed))
    start = tank_from(1.0, frequency[peak], 4.0)
    start = np.array([math.log(needed[peak] / start.r), frequency[peak] / 1e9, math.log(4.0)])

    def residual(x):
        tank = tank_from(math.exp(x[0]), x[1] * 1e9, math.exp(x[2]))
        return 20 * np.log10(np.abs(model_s21(frequency, z_port, c_in, tank, z_out)) / magnitude)

    result = least_squares(residual, start, x_scale=[1.0, 0.1, 0.3], max_nfev=2000)
    if not result.success:
        raise FitError(f"the tank fit did not converge: {result.message}")
    gm, center, quality = math.exp(result.x[0]), result.x[1] * 1e9, math.exp(result.x[2])
    if not (frequency[0] / 2 < center < frequency[-1] * 2 and 0.3 < quality < 100):
        raise FitError(f"the tank fit ended at {center / 1e9:.4g} GHz with Q {quality:.3g}")
    return tank_from(gm, center, quality)


# ---------------------------------------------------------------------------
# VDD pin: Rs and the damped decap
# ---------------------------------------------------------------------------

def supply_impedance(supply, conductance, frequency):
    """Impedance of the VDD pin to VSS."""
    w = omega(frequency)
    admittance = (1j * w * supply.c_hf
                  + 1 / (supply.r_d + 1 / (1j * w * supply.c_bulk))
                  + 1 / (supply.r_f + 1 / (1j * w * supply.c_f))
                  + conductance)
    return supply.r_s + 1 / admittance


def fit_supply(frequency, impedances):
    """Supply network shared by the modes, and each mode's conductance.

    impedances maps a mode to the pin's impedance over frequency. The log of
    the impedance is fitted, so every decade weighs the same.
    """
    frequency = finite(frequency, "the frequency")
    modes = list(impedances)
    measured = [finite(np.asarray(impedances[mode], dtype=complex), f"the {mode} pin impedance")
                for mode in modes]
    for values in measured:
        if values.shape != frequency.shape or np.any(values == 0):
            raise FitError("a pin impedance is zero or off the frequency grid")
    scale = np.array([1, 1e-12, 1, 1e-12, 1, 1e-12])

    def unpack(x):
        return Supply(*(x[:6] * scale)), dict(zip(modes, x[6:] * 1e-3))

    def residual(x):
        supply, conductances = unpack(x)
        parts = []
        for mode, values in zip(modes, measured):
            ratio = np.log(supply_impedance(supply, conductances[mode], frequency) / values)
            parts += [ratio.real, ratio.imag]
        return np.concatenate(parts)

    start = np.concatenate([np.array(SUPPLY_START) / scale, [CONDUCTANCE_START * 1e3] * len(modes)])
    lower = np.concatenate([np.full(6, 1e-3), np.zeros(len(modes))])
    result = least_squares(residual, start, bounds=(lower, np.inf), max_nfev=5000)
    if not result.success:
        raise FitError(f"the supply fit did not converge: {result.message}")
    return unpack(result.x)


# ---------------------------------------------------------------------------
# Supply path: vector fitting with poles shared by the modes
# ---------------------------------------------------------------------------

def pole_basis(s, poles):
    """Real basis of partial fractions: one column a real pole, two a pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        elif pole.imag > 0:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def pole_matrix(poles):
    """State matrix and input vector of the same basis."""
    size = sum(1 if pole.imag == 0 else (2 if pole.imag > 0 else 0) for pole in poles)
    matrix, vector, index = np.zeros((size, size)), np.zeros(size), 0
    for pole in poles:
        if pole.imag == 0:
            matrix[index, index] = pole.real
            vector[index] = 1
            index += 1
        elif pole.imag > 0:
            matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            vector[index] = 2
            index += 2
    return matrix, vector


def tidy_poles(values):
    """Stable poles, the real ones first, each pair as p and its conjugate."""
    values = np.where(values.real > 0, -values.real + 1j * values.imag, values)
    values = np.where(np.abs(values) > PATH_POLE_LIMIT, values * PATH_POLE_LIMIT / np.abs(values), values)
    real = sorted(float(value.real) for value in values if abs(value.imag) <= 1e-9 * abs(value))
    pairs = sorted((value for value in values if value.imag > 1e-9 * abs(value)), key=abs)
    poles = [complex(value, 0) for value in real]
    for pole in pairs:
        poles += [complex(pole), complex(pole).conjugate()]
    return poles


def stacked(blocks):
    matrix = np.concatenate(blocks)
    return np.concatenate([matrix.real, matrix.imag])


def vector_fit(s, responses, poles, iterations=PATH_ITERATIONS, weights=None):
    """Relaxed vector fitting of responses (modes by points) with common poles.

    Returns the poles and, per response, the basis coefficients and the direct
    term.
    """
    responses = np.atleast_2d(responses)
    count, points = responses.shape
    weights = np.ones(responses.shape) if weights is None else np.atleast_2d(weights)

    for _ in range(iterations):
        basis = pole_basis(s, poles)
        size = basis.shape[1]
        blocks, targets = [], []
        for index in range(count):
            block = np.zeros((points, count * (size + 1) + size + 1), dtype=complex)
            start = index * (size + 1)
            block[:, start:start + size] = basis
            block[:, start + size] = 1
            block[:, count * (size + 1):count * (size + 1) + size] = -responses[index][:, None] * basis
            block[:, -1] = -responses[index]
            blocks.append(block * weights[index][:, None])
            targets.append(np.zeros(points, dtype=complex))

        # relaxation: the sigma function's mean is held at 1
        relax = np.zeros((1, blocks[0].shape[1]), dtype=complex)
        relax[0, count * (size + 1):count * (size + 1) + size] = np.sum(basis, axis=0).real / points
        relax[0, -1] = 1
        matrix = np.concatenate([stacked(blocks), relax.real * math.sqrt(points * count)])
        target = np.concatenate([np.zeros(2 * count * points), [math.sqrt(points * count)]])
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        sigma, sigma_direct = solution[count * (size + 1):-1], solution[-1]
        if abs(sigma_direct) < 1e-8:
            sigma_direct = 1e-8
        state, vector = pole_matrix(poles)
        poles = tidy_poles(np.linalg.eigvals(state - np.outer(vector, sigma) / sigma_direct))

    basis = pole_basis(s, poles)
    matrix = np.column_stack([basis, np.ones(points)])
    coefficients = []
    for index in range(count):
        weighted = matrix * weights[index][:, None]
        solution, *_ = np.linalg.lstsq(stacked([weighted]), stacked([weights[index] * responses[index]]),
                                       rcond=None)
        coefficients.append(solution)
    return poles, coefficients


def sections(poles, coefficients):
    """Second-order sections (a0, a1, b0, b1) from the real basis.

    Real poles are taken two at a time; a pair p, p* with basis coefficients
    (c, c') is the residue r = c + j c'.
    """
    a0, a1, b0, b1, index, real = [], [], [], [], 0, []
    for pole in poles:
        if pole.imag == 0:
            real.append((pole.real, coefficients[index]))
            index += 1
        elif pole.imag > 0:
            residue = complex(coefficients[index], coefficients[index + 1])
            a0.append(abs(pole) ** 2)
            a1.append(-2 * pole.real)
            b1.append(2 * residue.real)
            b0.append(-2 * (residue * pole.conjugate()).real)
            index += 2
    if len(real) % 2:
        raise FitError("the supply path fit left an odd number of real poles")
    for (p1, r1), (p2, r2) in zip(real[::2], real[1::2]):
        a0.append(p1 * p2)
        a1.append(-(p1 + p2))
        b1.append(r1 + r2)
        b0.append(-(r1 * p2 + r2 * p1))
    return a0, a1, b0, b1


def path_response(path, mode, frequency):
    s = 1j * np.asarray(frequency, dtype=float) / PATH_HERTZ
    total = path.d[mode] + 0 * s
    for a0, a1, b0, b1 in zip(path.a0, path.a1, path.b0[mode], path.b1[mode]):
        total = total + (b1 * s + b0) / (s ** 2 + a1 * s + a0)
    return total


def fit_path(frequency, targets):
    """Supply path from the on-chip supply to the follower, one response a mode."""
    frequency = finite(frequency, "the frequency")
    modes = list(targets)
    responses = np.array([finite(np.asarray(targets[mode], dtype=complex), f"the {mode} supply path")
                          for mode in modes])
    if responses.shape[1] != frequency.size:
        raise FitError("a supply path target is off the frequency grid")
    magnitude = np.abs(responses)
    weights = 1 / np.maximum(magnitude, PATH_FLOOR * magnitude.max(axis=1, keepdims=True))

    s = 1j * frequency / PATH_HERTZ
    start = []
    for hertz in np.geomspace(PATH_START_LOW, PATH_START_HIGH, PATH_SECTIONS):
        pole = complex(-PATH_START_DAMPING * hertz, hertz) / PATH_HERTZ
        start += [pole, pole.conjugate()]
    poles, coefficients = vector_fit(s, responses, start, weights=weights)

    b0, b1, d = {}, {}, {}
    for mode, solution in zip(modes, coefficients):
        a0, a1, b0[mode], b1[mode] = sections(poles, solution[:-1])
        d[mode] = float(solution[-1])
    if len(a0) != PATH_SECTIONS or not all(value > 0 for value in a0 + a1):
        raise FitError("the supply path fit gave sections that are not stable")
    return SupplyPath(tuple(a0), tuple(a1), b0, b1, d)


# ---------------------------------------------------------------------------
# Fundamental of a waveform
# ---------------------------------------------------------------------------

def fundamental(time, values, periods, frequency=CENTER, samples=SAMPLES_PER_PERIOD, end=None):
    """Complex amplitude at frequency over whole periods ending at end (default the last).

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
    end = time[-1] if end is None else float(end)
    start = end - span
    if start < time[0] - 1e-6 * span or end > time[-1] + 1e-6 * span:
        raise FitError(
            f"the waveform spans {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
            f"{periods} periods need {start * 1e9:.4g} to {end * 1e9:.4g} ns")

    count = periods * samples
    grid = start + span * np.arange(count) / count
    resampled = np.interp(grid, time, values)

    # Reduce the phase index modulo count to keep the exponent small and exact
    phase = (periods * np.arange(count)) % count
    return complex(2 * np.dot(resampled, np.exp(-2j * np.pi * phase / count)) / count)


def window_mean(time, values, start, end):
    """Time average of a waveform from start to end, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < end <= time[-1] * (1 + 1e-12)):
        raise FitError(f"the window {start * 1e9:.4g} to {end * 1e9:.4g} ns lies outside the run")
    grid = np.linspace(start, end, 4097)
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (end - start))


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
    """v_lim from the measured gain ratio at this amplitude at the tanh.

    A ratio of 1 or more (no compression, or expansion) gives LIMIT_BOUND.
    """
    ratio = float(ratio)
    amplitude = float(amplitude)
    if not math.isfinite(ratio) or ratio <= 0:
        raise FitError(f"no compression point found: the gain ratio is {ratio}")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise FitError(f"the amplitude {amplitude} V at the tanh is not positive")
    if ratio >= 1:
        return Limit(LIMIT_BOUND, True)
    return Limit(amplitude / solve_drive(ratio), False)


# ---------------------------------------------------------------------------
# Stepped drive
# ---------------------------------------------------------------------------

def compression_db(levels_dbm, outputs):
    """Compression at each level against the first, in dB.

    outputs are the fundamental amplitudes at the output, and the first level
    is the small-signal one, taken at the same time step.
    """
    levels = finite(np.asarray(levels_dbm, dtype=float), "the drive levels")
    outputs = finite(np.abs(np.asarray(outputs, dtype=float)), "the output amplitudes")
    if levels.shape != outputs.shape or levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise FitError("the drive levels must rise, with one output each, three or more")
    if np.any(outputs <= 0):
        raise FitError("the output is dead at some drive level")
    gain = 20 * np.log10(outputs) - levels
    return gain[0] - gain


def fit_level(compressions):
    """Index of the level whose compression is nearest 1 dB among those of 0.5 dB or more."""
    compressions = np.asarray(compressions, dtype=float)
    candidates = [index for index in range(1, compressions.size)
                  if compressions[index] >= COMPRESSION_LEAST_DB]
    if not candidates:
        raise FitError(f"no drive level compresses by {COMPRESSION_LEAST_DB} dB "
                       f"(the most is {np.max(compressions):.3g} dB)")
    return min(candidates, key=lambda index: abs(compressions[index] - COMPRESSION_AIM_DB))


def input_p1db(levels_dbm, compressions):
    """Available input power where the compression first reaches 1 dB, linear between levels."""
    levels = np.asarray(levels_dbm, dtype=float)
    compressions = np.asarray(compressions, dtype=float)
    beyond = np.flatnonzero(compressions >= 1.0)
    if beyond.size == 0:
        raise FitError(f"the drive does not compress by 1 dB up to {levels[-1]:g} dBm")
    index = int(beyond[0])
    if index == 0:
        raise FitError("the small-signal level is already compressed")
    share = (1.0 - compressions[index - 1]) / (compressions[index] - compressions[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def mean_square_tanh(x, points=HARMONIC_POINTS):
    """Mean of tanh(x sin t)^2 over a period."""
    t = (np.arange(points) + 0.5) * 2 * math.pi / points
    return float(np.mean(np.tanh(x * np.sin(t)) ** 2))


def drive_factors(extra_currents, amplitudes, v_lim):
    """k_drive and k_swing, neither negative, from the extra current at two or more levels.

    amplitudes are the tank's swings at those levels. k_drive multiplies the
    mean square of the tank voltage, which stands for the input stage's
    drive, and k_swing the mean square of the follower's limited swing. The
    first level weighs FIRST_LEVEL_WEIGHT times the others, so it is held
    where one factor falls to zero.
    """
    extra = finite(np.asarray(extra_currents, dtype=float), "the extra supply current")
    amplitudes = finite(np.asarray(amplitudes, dtype=float), "the tank amplitudes")
    if extra.shape != amplitudes.shape or extra.size < 2 or np.any(amplitudes <= 0):
        raise FitError("the current fit needs two or more levels with a positive tank amplitude")
    drive = amplitudes ** 2 / 2
    swing = np.array([v_lim ** 2 * mean_square_tanh(value / v_lim) for value in amplitudes])

    # unknowns scaled to milliamps per the first level's mean squares
    weight = np.ones_like(extra)
    weight[0] = FIRST_LEVEL_WEIGHT
    matrix = np.column_stack([drive / drive[0], swing / swing[0]]) * weight[:, None]
    solution, _ = nnls(matrix, extra * 1e3 * weight)
    return float(solution[0] / drive[0] / 1e3), float(solution[1] / swing[0] / 1e3)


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


def read_vectors(path, count):
    """Frequency and count complex vectors of an .ac wrdata file."""
    rows = read_table(path, 3 * count)
    frequency = rows[:, 0]
    for index in range(1, count):
        if not np.array_equal(rows[:, 3 * index], frequency):
            raise FitError(f"{path}: vector {index + 1} lies on another frequency grid")
    return frequency, [rows[:, 3 * index + 1] + 1j * rows[:, 3 * index + 2] for index in range(count)]


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

def model_card(values, name="beilna_fit"):
    for key, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {key} is {value}, not a finite number")
    lines = [f".model {name} beilna"]
    width = max(len(key) for key in values)
    lines += [f"+ {key:<{width}} = {value:.9g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
