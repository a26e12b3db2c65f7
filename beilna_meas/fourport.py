# ---------------------------------------------------------------------------
# fourport.py  Four-port wrdata reader and differential figures
# ---------------------------------------------------------------------------
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

from beilna_meas.sparam import (CENTER, STABILITY_HIGH, STABILITY_LOW, check_direction,
                                check_length, db, least_k, s21_db_at, span, worst_db)
from beilna_meas.touchstone import (BAND_HIGH, BAND_LOW, NUMBER, REFERENCE_OHMS, TouchstoneError,
                                    check_grid, check_request, parse_row, read_ascii)

# Port order of every beilna_diff bench, ports 1 to 4
PORTS = ("RFIN_P", "RFIN_N", "RFOUT_P", "RFOUT_N")

VECTORS = tuple(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))
HEADER = ("frequency",) + tuple(name for name in VECTORS for _ in ("real", "imaginary"))
COLUMNS = len(HEADER)

DIFFERENTIAL_OHMS = 2 * REFERENCE_OHMS
COMMON_OHMS = REFERENCE_OHMS / 2
FLOOR_DB = 100.0


class FourPortError(ValueError):
    """A four-port file or network from which no figure can be taken."""


class MixedMode(NamedTuple):
    sdd: np.ndarray
    sdc: np.ndarray
    scd: np.ndarray
    scc: np.ndarray


class Imbalance(NamedTuple):
    amplitude_db: float
    phase_deg: float


class Figures(NamedTuple):
    sdd21_db: float
    sdd11_db: float
    sdd22_db: float
    scd21_below_db: float
    imbalance_db: float
    imbalance_deg: float
    kdd_min: float | None
    kcc_min: float | None


def read_fourport(path, start, stop, points):
    """Read one wrdata file of S_1_1 to S_4_4 on exactly the requested grid."""
    path = Path(path)
    try:
        check_request(start, stop, points)
        text = read_ascii(path)
        rows = parse_rows(path, text)
        check_grid(path, rows[:, 0], start, stop, points)
    except TouchstoneError as error:
        raise FourPortError(str(error)) from None
    return build_network(path, rows)


# ---------------------------------------------------------------------------
# Raw text
# ---------------------------------------------------------------------------

def port_count(names):
    """Ports of a header whose names come in S_i_j pairs, else None."""
    vectors = list(names[::2])
    if list(names[1::2]) != vectors:
        return None
    ports = math.isqrt(len(vectors))
    expected = [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    return ports if ports and vectors == expected else None


def check_header(path, line):
    names = tuple(line.split())
    if names == HEADER:
        return
    if not names or NUMBER.fullmatch(names[0]):
        raise FourPortError(f"{path}: line 1 is not a header, wrdata needs 'set wr_vecnames'")
    if names.count("frequency") > 1:
        raise FourPortError(
            f"{path}: the header repeats the frequency column, wrdata needs 'set wr_singlescale'")
    if names[0] != "frequency":
        raise FourPortError(f"{path}: the header starts with '{names[0]}', not 'frequency'")

    ports = port_count(names[1:]) if len(names) % 2 else None
    if ports is not None:
        raise FourPortError(
            f"{path}: the header names the {ports * ports} S vectors of a {ports}-port, "
            f"a four-port file names {len(VECTORS)}")
    for index, (found, expected) in enumerate(zip(names, HEADER), 1):
        if found != expected:
            raise FourPortError(f"{path}: header column {index} is '{found}', expected '{expected}'")
    raise FourPortError(f"{path}: the header holds {len(names)} columns, a four-port file holds {COLUMNS}")


def parse_rows(path, text):
    """Return the data rows as an (n, 33) array."""
    lines = text.splitlines()
    check_header(path, lines[0])

    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            raise FourPortError(f"{path}: line {number} is blank")
        try:
            rows.append(parse_row(path, number, line, COLUMNS, "four-port"))
        except TouchstoneError as error:
            raise FourPortError(str(error)) from None
    if not rows:
        raise FourPortError(f"{path}: holds no data rows")

    # A cut inside the last number still leaves 33 valid tokens ('1.3597e-0'),
    # so a file whose last line has no line end is refused.
    if not text.endswith(("\n", "\r")):
        raise FourPortError(f"{path}: line {len(lines)} has no line end, the file looks cut mid-line")
    return np.array(rows)


# ---------------------------------------------------------------------------
# Networks
# ---------------------------------------------------------------------------

def build_network(path, rows):
    # Columns after frequency: real and imaginary part of S_1_1, S_1_2, ... S_4_4
    s = (rows[:, 1::2] + 1j * rows[:, 2::2]).reshape(len(rows), 4, 4)
    try:
        frequency = skrf.Frequency.from_f(rows[:, 0], unit="Hz")
        network = skrf.Network(frequency=frequency, s=s, z0=REFERENCE_OHMS)
    except Exception as error:
        message = f"{type(error).__name__}: {error}"
        raise FourPortError(f"{path}: scikit-rf cannot build the network ({message})") from error
    network.port_names = list(PORTS)
    return network


def mixed_mode(frequency, s):
    """Sdd, Sdc, Scd and Scc blocks of a four-port in the port order of PORTS."""
    s = np.asarray(s)
    if s.shape != (len(frequency), 4, 4):
        raise FourPortError(
            f"S array has shape {s.shape}, a four-port sweep needs ({len(frequency)}, 4, 4)")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=REFERENCE_OHMS)

    # se2gmm pairs ports 0-1 and 2-3 (checked against the mixed-mode
    # definitions in the tests), which is the order of PORTS already.
    network.se2gmm(p=2)
    reference = [DIFFERENTIAL_OHMS, DIFFERENTIAL_OHMS, COMMON_OHMS, COMMON_OHMS]
    if not np.allclose(network.z0, reference, rtol=1e-12, atol=0):
        raise FourPortError(f"scikit-rf gave mixed-mode references {network.z0[0].real}, not {reference}")
    return MixedMode(sdd=network.s[:, :2, :2], sdc=network.s[:, :2, 2:],
                     scd=network.s[:, 2:, :2], scc=network.s[:, 2:, 2:])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def conversion_below(frequency, sdd21, scd21, low=BAND_LOW, high=BAND_HIGH):
    """Least Sdd21 over Scd21 in dB from low to high, Scd21 floored FLOOR_DB below."""
    check_length(frequency, sdd21, scd21)
    window = span(frequency, low, high)
    wanted = np.abs(np.asarray(sdd21)[window])
    unwanted = np.abs(np.asarray(scd21)[window])
    if np.any(wanted == 0):
        raise FourPortError("Sdd21 is zero inside the band, mode conversion is undefined")
    ratio = np.maximum(unwanted / wanted, 10.0 ** (-FLOOR_DB / 20))
    return float(np.min(-db(ratio)))


def output_imbalance(frequency, s, low=BAND_LOW, high=BAND_HIGH):
    """Largest amplitude and phase mismatch of the output halves under a differential drive."""
    s = np.asarray(s)
    check_length(frequency, s[:, 0, 0])
    window = span(frequency, low, high)
    positive = (s[window, 2, 0] - s[window, 2, 1]) / math.sqrt(2)
    negative = (s[window, 3, 0] - s[window, 3, 1]) / math.sqrt(2)
    if np.any(negative == 0):
        raise FourPortError("RFOUT_N carries no signal inside the band, the imbalance is undefined")
    ratio = -positive / negative
    return Imbalance(amplitude_db=float(np.max(np.abs(db(ratio)))),
                     phase_deg=float(np.max(np.abs(np.angle(ratio, deg=True)))))


def figures(frequency, s, stability=True):
    """All figures of one gain mode from an (n, 4, 4) S array in the order of PORTS."""
    blocks = mixed_mode(frequency, s)
    sdd = blocks.sdd
    sdd11, sdd12, sdd21, sdd22 = sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1]
    try:
        check_direction(frequency, sdd12, sdd21)
    except ValueError as error:
        raise FourPortError(f"differential: {error}") from None

    kdd_min = kcc_min = None
    if stability:
        kdd_min = least_k(frequency, sdd11, sdd12, sdd21, sdd22, STABILITY_LOW, STABILITY_HIGH).k_min
        scc = blocks.scc
        kcc_min = least_k(frequency, scc[:, 0, 0], scc[:, 0, 1], scc[:, 1, 0], scc[:, 1, 1],
                          STABILITY_LOW, STABILITY_HIGH).k_min

    imbalance = output_imbalance(frequency, s)
    return Figures(
        sdd21_db=s21_db_at(frequency, sdd21, CENTER),
        sdd11_db=worst_db(frequency, sdd11),
        sdd22_db=worst_db(frequency, sdd22),
        scd21_below_db=conversion_below(frequency, sdd21, blocks.scd[:, 1, 0]),
        imbalance_db=imbalance.amplitude_db,
        imbalance_deg=imbalance.phase_deg,
        kdd_min=kdd_min,
        kcc_min=kcc_min,
    )
