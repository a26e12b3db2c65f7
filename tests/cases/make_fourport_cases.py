# ---------------------------------------------------------------------------
# make_fourport_cases.py  Four-port wrdata files for the fourport tests
# ---------------------------------------------------------------------------
"""Run `python3 tests/cases/make_fourport_cases.py DIR` to write hg.dat and lg.dat into DIR.

The tests write every other case into their own scratch folders, so no file made here is committed.
"""
import math
import sys
from pathlib import Path

import numpy as np

import make_cases

BAND_GRID = make_cases.BAND_GRID
SIGNOFF_GRID = make_cases.SIGNOFF_GRID
REFERENCE_OHMS = 50.0

# Single-ended ports RFIN_P, RFIN_N, RFOUT_P, RFOUT_N to modes d1, d2, c1, c2
MIXED = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / math.sqrt(2)

grid = make_cases.grid


# ---------------------------------------------------------------------------
# Networks
# ---------------------------------------------------------------------------

def halves(frequency, forward_p, forward_n, match=0.0, reverse=0.0):
    """Two uncoupled halves, RFIN_P to RFOUT_P and RFIN_N to RFOUT_N."""
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    for port in range(4):
        s[:, port, port] = match
    s[:, 2, 0], s[:, 3, 1] = forward_p, forward_n
    s[:, 0, 2], s[:, 1, 3] = reverse, reverse
    return s


def from_mixed(sdd, sdc, scd, scc):
    """Single-ended S from mixed-mode blocks, each (n, 2, 2)."""
    mixed = np.block([[sdd, sdc], [scd, scc]])
    return MIXED.T @ mixed @ MIXED


def nodal(frequency, elements):
    """S of a network whose every node is a port, from (kind, node, node, value) elements.

    Kinds: 'r' ohm and 'c' farad between two nodes (None is ground), 'g' siemens
    as a current out of the first node set by the voltage of the second.
    """
    s = np.empty((len(frequency), 4, 4), dtype=complex)
    identity = np.eye(4)
    for index, value in enumerate(frequency):
        admittance = np.zeros((4, 4), dtype=complex)
        for kind, first, second, size in elements:
            if kind == "g":
                admittance[first, second] += size
                continue
            conductance = 1 / size if kind == "r" else 2j * math.pi * value * size
            for node, other in ((first, second), (second, first)):
                if node is not None:
                    admittance[node, node] += conductance
                    if other is not None:
                        admittance[node, other] -= conductance
        s[index] = np.linalg.solve(identity + REFERENCE_OHMS * admittance,
                                   identity - REFERENCE_OHMS * admittance)
    return s


def pad_elements(leg=37.35, across=301.0):
    """Differential pi pad: a series leg per half and a shunt across each pair."""
    return [("r", 0, 2, leg), ("r", 1, 3, leg), ("r", 0, 1, across), ("r", 2, 3, across)]


def exchange(s, first, second):
    """S with two ports exchanged."""
    order = list(range(s.shape[1]))
    order[first], order[second] = second, first
    return s[:, order][:, :, order]


def amplifier(frequency, mode):
    """Differential amplifier whose balance worst cases sit at known band points."""
    sdd = make_cases.amplifier(frequency, mode)
    low, high = make_cases.BAND_LOW * (1 - 1e-9), make_cases.BAND_HIGH * (1 + 1e-9)
    inside = (frequency >= low) & (frequency <= high)

    # Scd21 over Sdd21: worst amplitude and phase at inner points, far worse out of band
    ratio = np.where(inside, 0.01 + 0j, 0.3)
    amplitude_at, phase_at = (2.12e9, 2.16e9) if mode == "hg" else (2.16e9, 2.11e9)
    amplitude, phase = (0.03, 0.05) if mode == "hg" else (0.02, 0.04)
    ratio[np.argmin(np.abs(frequency - amplitude_at))] = amplitude
    ratio[np.argmin(np.abs(frequency - phase_at))] = 1j * phase

    count = len(frequency)
    scd = np.zeros((count, 2, 2), dtype=complex)
    scd[:, 0, 0], scd[:, 0, 1], scd[:, 1, 1] = 0.01, 0.001, 0.01
    scd[:, 1, 0] = ratio * sdd[:, 1, 0]
    sdc = np.full((count, 2, 2), 0.01, dtype=complex)
    scc = make_cases.constant(frequency, 0.5, -2.0 if mode == "hg" else -0.5, 0.05, 0.4)
    return from_mixed(sdd, sdc, scd, scc)


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def wrdata_text(frequency, s):
    """Text of wrdata under wr_singlescale and wr_vecnames, for any port count."""
    ports = s.shape[1]
    names = [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    lines = [" " + " ".join(f"{name:<15}" for name in ["frequency"] + [name for name in names for _ in "ri"])]
    for index, value in enumerate(frequency):
        row = [value]
        for parameter in s[index].reshape(-1):
            row += [parameter.real, parameter.imag]
        lines.append("".join(f"{number: .8e} " for number in row))
    return "\n".join(lines) + "\n"


def write(directory, name, text):
    path = Path(directory) / name
    path.write_text(text)
    return path


def write_modes(directory, grid_values=SIGNOFF_GRID):
    """hg.dat and lg.dat as the beilna_diff S-parameter bench writes them."""
    frequency = grid(*grid_values)
    for mode in ("hg", "lg"):
        write(directory, f"{mode}.dat", wrdata_text(frequency, amplifier(frequency, mode)))


if __name__ == "__main__":
    write_modes(sys.argv[1])
