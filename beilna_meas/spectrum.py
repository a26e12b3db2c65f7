# ---------------------------------------------------------------------------
# spectrum.py  Waveform reader and two-tone intermodulation figures
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

LOAD_OHMS = 50.0
STEP_TOLERANCE = 0.01
CYCLE_TOLERANCE = 1e-6
COLUMNS = 2
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class WaveformError(ValueError):
    """A waveform file that cannot be trusted for the requested window."""


class Waveform(NamedTuple):
    start: float
    stop: float
    values: np.ndarray


class TwoTone(NamedTuple):
    iip3_dbm: float
    p_fund_dbm: float
    p_im3_low_dbm: float
    p_im3_high_dbm: float


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def read_waveform(path, start, stop):
    """Read a wrdata file sampled uniformly from start to stop, both included.

    The sample at stop repeats the one at start a whole number of periods
    later, so it is left out of the returned values.
    """
    path = Path(path)
    if not (math.isfinite(start) and math.isfinite(stop) and 0 <= start < stop):
        raise WaveformError(f"the requested window {start:g} to {stop:g} s does not rise")
    rows = parse_rows(path, read_text(path))
    check_grid(path, rows[:, 0], start, stop)
    return Waveform(start, stop, rows[:-1, 1].copy())


def read_text(path):
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path}: not plain text ({error.reason} at byte {error.start})") from None
    if not text.strip():
        raise WaveformError(f"{path}: the file is empty")
    return text


def parse_rows(path, text):
    """Return the (time, value) rows as an (n, 2) array."""
    lines = text.splitlines()
    rows = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if len(tokens) != COLUMNS:
            raise WaveformError(
                f"{path}: line {number} holds {len(tokens)} fields, a time and a voltage are expected")
        for token in tokens:
            if not NUMBER.fullmatch(token):
                raise WaveformError(f"{path}: line {number}: '{token}' is not a finite number")
        rows.append([float(token) for token in tokens])

    # A cut inside the last number still leaves two valid tokens, so a file
    # whose last line has no line end is refused.
    if not text.endswith(("\n", "\r")):
        raise WaveformError(f"{path}: line {len(lines)} has no line end, the file looks cut mid-line")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: holds values that are not finite")
    return rows


def check_grid(path, time, start, stop):
    """Refuse any time axis but the uniform grid from start to stop."""
    count = len(time)
    if count < 3:
        raise WaveformError(f"{path}: holds {count} rows, too few for a spectrum")
    step = (stop - start) / (count - 1)
    allowed = STEP_TOLERANCE * step
    if abs(time[0] - start) > allowed:
        raise WaveformError(f"{path}: starts at {time[0]:.9g} s, the window starts at {start:.9g} s")
    if abs(time[-1] - stop) > allowed:
        raise WaveformError(f"{path}: ends at {time[-1]:.9g} s, the window stops at {stop:.9g} s")

    ideal = start + step * np.arange(count)
    off = np.flatnonzero(np.abs(time - ideal) > allowed)
    if off.size:
        index = off[0]
        raise WaveformError(
            f"{path}: row {index + 1} is at {time[index]:.9g} s, "
            f"a uniform grid of {count} rows puts it at {ideal[index]:.9g} s")


# ---------------------------------------------------------------------------
# Tone powers
# ---------------------------------------------------------------------------

def frequency_bin(waveform, frequency):
    """DFT bin of frequency, which must hold a whole number of periods."""
    span = waveform.stop - waveform.start
    cycles = frequency * span
    index = round(cycles)
    if abs(cycles - index) > CYCLE_TOLERANCE:
        raise WaveformError(
            f"the {span * 1e9:.6g} ns window holds {cycles:.6f} periods of "
            f"{frequency / 1e6:.6g} MHz, not a whole number")
    if not 0 < index < len(waveform.values) / 2:
        raise WaveformError(
            f"{frequency / 1e9:.6g} GHz is not between DC and half the sample rate "
            f"of {len(waveform.values) / span / 1e9:.6g} GHz")
    return index


def tone_dbm(waveform, frequency):
    """Power of one tone in dBm into LOAD_OHMS from its single DFT bin.

    Every tone sits on a bin, so the rectangular window leaks nothing.
    """
    index = frequency_bin(waveform, frequency)
    count = len(waveform.values)

    # Reduce the phase index modulo count to keep the exponent small and exact
    phase = (index * np.arange(count)) % count
    product = np.dot(waveform.values, np.exp(-2j * np.pi * phase / count))
    amplitude = 2 * abs(product) / count
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(amplitude ** 2 / (2 * LOAD_OHMS) / 1e-3))


# ---------------------------------------------------------------------------
# Intermodulation
# ---------------------------------------------------------------------------

def two_tone(waveform, tone1, tone2, pin_dbm):
    """IIP3 from the worst third-order product.

    pin_dbm is the available power of each tone. The larger of the two IM3
    products is set against the mean of the two fundamentals in dB, so the
    lower of the two IIP3 values is returned.
    """
    low, high = sorted((tone1, tone2))
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise WaveformError(f"the tones {tone1:g} and {tone2:g} Hz must be positive and distinct")
    if not math.isfinite(pin_dbm):
        raise WaveformError(f"the input power {pin_dbm} dBm is not finite")
    if 2 * low - high <= 0:
        raise WaveformError(f"the lower IM3 product of {low:g} and {high:g} Hz falls at or below DC")

    # Whole periods of both tones and of their spacing
    frequency_bin(waveform, high - low)
    fundamentals = [tone_dbm(waveform, frequency) for frequency in (low, high)]
    im3_low = tone_dbm(waveform, 2 * low - high)
    im3_high = tone_dbm(waveform, 2 * high - low)

    p_fund = sum(fundamentals) / 2
    worst = max(im3_low, im3_high)
    result = TwoTone(
        iip3_dbm=pin_dbm + (p_fund - worst) / 2,
        p_fund_dbm=p_fund,
        p_im3_low_dbm=im3_low,
        p_im3_high_dbm=im3_high,
    )
    for name, value in result._asdict().items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is {value}, not a finite number")
    return result


def im3_slope(lower, upper, lower_dbm, upper_dbm):
    """Rise of the worst IM3 product in dB per dB of input, lower to upper level.

    lower and upper are two_tone results at the available powers lower_dbm
    and upper_dbm per tone. A weakly non-linear stage gives 3.
    """
    if not (math.isfinite(lower_dbm) and math.isfinite(upper_dbm)):
        raise WaveformError(f"the levels {lower_dbm} and {upper_dbm} dBm are not both finite")
    if upper_dbm <= lower_dbm:
        raise WaveformError(
            f"the upper level {upper_dbm:g} dBm must lie above the lower level {lower_dbm:g} dBm")
    rise = (max(upper.p_im3_low_dbm, upper.p_im3_high_dbm)
            - max(lower.p_im3_low_dbm, lower.p_im3_high_dbm))
    return rise / (upper_dbm - lower_dbm)
