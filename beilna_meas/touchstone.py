# ---------------------------------------------------------------------------
# touchstone.py  Touchstone reader with strict grid checks
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import skrf

BAND_LOW = 2.11e9
BAND_HIGH = 2.17e9
REFERENCE_OHMS = 50.0
RELATIVE_TOLERANCE = 1e-9
COLUMNS = 9

UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
PARAMETERS = {"S", "Y", "Z", "H", "G"}
FORMATS = {"RI", "MA", "DB"}
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = {"nan", "inf", "infinity"}


class TouchstoneError(ValueError):
    """A Touchstone file that cannot be trusted for the requested grid."""


def read_touchstone(path, start, stop, points):
    """Read a 2-port RI Touchstone file that holds exactly the requested grid."""
    path = Path(path)
    check_request(start, stop, points)
    text = read_text(path)
    unit, rows = parse_rows(path, text)
    check_grid(path, rows[:, 0] * unit, start, stop, points)
    network = load_network(path)
    compare(path, network, rows, unit)
    return network


# ---------------------------------------------------------------------------
# Raw text
# ---------------------------------------------------------------------------

def check_request(start, stop, points):
    if isinstance(points, bool) or int(points) != points or points < 2:
        raise TouchstoneError(f"the requested point count {points} is not an integer of 2 or more")
    if not (math.isfinite(start) and math.isfinite(stop) and 0 < start < stop):
        raise TouchstoneError(f"the requested sweep {start:g} to {stop:g} Hz does not rise")


def read_text(path):
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: a 2-port Touchstone file must be named .s2p")
    return read_ascii(path)


def read_ascii(path):
    """Whole text of a data file that must exist, be ASCII and not be empty."""
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError as error:
        raise TouchstoneError(f"{path}: not plain text ({error.reason} at byte {error.start})") from None
    if not text.strip():
        raise TouchstoneError(f"{path}: the file is empty")
    return text


def parse_option(path, number, body):
    unit, parameter, data_format, reference = "GHZ", "S", "MA", REFERENCE_OHMS
    tokens = body[1:].upper().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in UNITS:
            unit = token
        elif token in PARAMETERS:
            parameter = token
        elif token in FORMATS:
            data_format = token
        elif token == "R" and index + 1 < len(tokens) and NUMBER.fullmatch(tokens[index + 1]):
            reference = float(tokens[index + 1])
            index += 1
        else:
            raise TouchstoneError(f"{path}: line {number}: option line token '{token}' is not understood")
        index += 1
    if parameter != "S":
        raise TouchstoneError(f"{path}: line {number}: holds {parameter} parameters, not S parameters")
    if data_format != "RI":
        raise TouchstoneError(
            f"{path}: line {number}: data format is {data_format}, not RI as ngspice writes it")
    if reference != REFERENCE_OHMS:
        raise TouchstoneError(f"{path}: line {number}: reference impedance is {reference:g} ohm, not 50 ohm")
    return UNITS[unit]


def parse_row(path, number, body, columns=COLUMNS, kind="2-port"):
    tokens = body.split()
    if len(tokens) != columns:
        raise TouchstoneError(
            f"{path}: line {number} holds {len(tokens)} numbers, a {kind} row holds {columns}")
    values = []
    for token in tokens:
        if token.lower().lstrip("+-") in NOT_FINITE:
            raise TouchstoneError(f"{path}: line {number} holds '{token}', which is not finite")
        if not NUMBER.fullmatch(token):
            raise TouchstoneError(f"{path}: line {number}: '{token}' is not a number")
        value = float(token)
        if not math.isfinite(value):
            raise TouchstoneError(f"{path}: line {number} holds '{token}', which is not finite")
        values.append(value)
    return values


def parse_rows(path, text):
    """Return the frequency unit scale and the data rows as an (n, 9) array."""
    unit = None
    rows = []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if unit is not None:
                raise TouchstoneError(f"{path}: line {number} is a second option line")
            unit = parse_option(path, number, body)
            continue
        if unit is None:
            raise TouchstoneError(f"{path}: line {number} holds data before the option line")
        rows.append(parse_row(path, number, body))
    if unit is None:
        raise TouchstoneError(f"{path}: no option line ('# Hz S RI R 50')")
    if not rows:
        raise TouchstoneError(f"{path}: holds no data rows")

    # A cut inside the last number can leave nine valid tokens ('2.47e-0'),
    # so a file whose last data line has no line end is refused.
    if not text.endswith(("\n", "\r")) and lines[-1].split("!", 1)[0].strip():
        raise TouchstoneError(f"{path}: line {len(lines)} has no line end, the file looks cut mid-line")
    return unit, np.array(rows)


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

def close(value, target):
    return abs(value - target) <= RELATIVE_TOLERANCE * abs(target)


def check_grid(path, frequency, start, stop, points):
    """Refuse any grid but the linear sweep from start to stop in points."""
    count = len(frequency)
    if count != points:
        raise TouchstoneError(f"{path}: holds {count} data rows, the deck asked for {points}")
    if not close(frequency[0], start):
        raise TouchstoneError(f"{path}: starts at {frequency[0]:.7g} Hz, the deck asked for {start:.7g} Hz")
    if not close(frequency[-1], stop):
        raise TouchstoneError(f"{path}: ends at {frequency[-1]:.7g} Hz, the deck asked for {stop:.7g} Hz")

    falls = np.flatnonzero(np.diff(frequency) <= 0)
    if falls.size:
        raise TouchstoneError(f"{path}: frequency does not rise after {frequency[falls[0]]:.7g} Hz")

    # ngspice prints seven significant digits, so each point may sit up to
    # 5e-7 of its value off the ideal sweep. A hundredth of a step is the cap.
    ideal = np.linspace(start, stop, points)
    step = (stop - start) / (points - 1)
    allowed = np.minimum(1e-6 * np.abs(ideal), 0.01 * step)
    off = np.flatnonzero(np.abs(frequency - ideal) > allowed)
    if off.size:
        index = off[0]
        raise TouchstoneError(
            f"{path}: point {index + 1} is at {frequency[index]:.7g} Hz, "
            f"a linear sweep puts it at {ideal[index]:.7g} Hz")

    below = frequency[0] > BAND_LOW * (1 + RELATIVE_TOLERANCE)
    above = frequency[-1] < BAND_HIGH * (1 - RELATIVE_TOLERANCE)
    if below or above:
        raise TouchstoneError(
            f"{path}: the sweep {frequency[0]:.7g} to {frequency[-1]:.7g} Hz does not cover 2.11-2.17 GHz")


# ---------------------------------------------------------------------------
# scikit-rf
# ---------------------------------------------------------------------------

def load_network(path):
    try:
        return skrf.Network(str(path))
    except Exception as error:
        message = f"{type(error).__name__}: {error}"
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({message})") from error


def compare(path, network, rows, unit):
    """Refuse a network that differs from the raw rows in any number."""
    if network.nports != 2 or network.s.shape != (len(rows), 2, 2):
        raise TouchstoneError(f"{path}: scikit-rf read {network.nports} ports and {len(network.f)} points")
    if not np.allclose(network.z0, REFERENCE_OHMS, rtol=1e-12, atol=0):
        raise TouchstoneError(f"{path}: scikit-rf read a reference impedance other than 50 ohm")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path}: scikit-rf read values that are not finite")

    # Column order of a 2-port row: S11 S21 S12 S22
    expected = np.empty((len(rows), 2, 2), dtype=complex)
    expected[:, 0, 0] = rows[:, 1] + 1j * rows[:, 2]
    expected[:, 1, 0] = rows[:, 3] + 1j * rows[:, 4]
    expected[:, 0, 1] = rows[:, 5] + 1j * rows[:, 6]
    expected[:, 1, 1] = rows[:, 7] + 1j * rows[:, 8]
    if not np.allclose(network.f, rows[:, 0] * unit, rtol=1e-12, atol=0):
        raise TouchstoneError(f"{path}: scikit-rf read other frequencies than the file holds")
    if not np.allclose(network.s, expected, rtol=1e-12, atol=0):
        raise TouchstoneError(f"{path}: scikit-rf read other S-parameters than the file holds")
