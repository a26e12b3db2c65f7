# ---------------------------------------------------------------------------
# model_case.py  Block results of a known model, as the model bench reads them
# ---------------------------------------------------------------------------
import math

import numpy as np

from beilna_meas import model_bench, model_fit

RETURN_OHMS = 0.58
RETURN_HENRIES = 1.17e-9
PAD_VOLTS = 1.197
IBIAS_VOLTS = 0.6468
OFF_AMPS = 12e-9
OFF_IBIAS_VOLTS = 0.0125
WIRE_HENRIES = 1e-9
WIRE_OHMS = 0.5

INPUTS = {"hg": model_fit.Series(45.0, 2.3e-9, 1.14e-12), "lg": model_fit.Series(48.0, 2.0e-9, 1.14e-12)}
TANKS = {"hg": model_fit.tank_from(0.0235, 2.15e9, 4.3), "lg": model_fit.tank_from(0.0065, 2.16e9, 3.9)}
OUTPUTS = {"hg": model_fit.Output(38.0, 8.5e-12, 2.5e-12), "lg": model_fit.Output(38.5, 8.8e-12, 2.6e-12)}
SUPPLY = model_fit.Supply(3.0, 20e-12, 10.0, 30e-12, 3.5, 45e-12)
CONDUCTANCES = {"hg": 3e-3, "lg": 3.5e-3}
PATH = model_fit.SupplyPath(
    (2.5e-4, 0.3, 4.6, 110.0), (0.04, 1.2, 0.6, 5.0),
    {"hg": [-3e-5, 0.08, 1.2, -190.0], "lg": [-3e-5, 0.1, -0.5, -50.0]},
    {"hg": [1e-3, 0.7, 0.6, -19.0], "lg": [1e-3, 0.8, 0.1, -5.0]},
    {"hg": 1.4, "lg": 0.33})
LIMITS = {"hg": 0.45, "lg": 0.42}
REST = {"hg": 5.856e-3, "lg": 6.151e-3}
DRIVES = {"hg": 1e-3, "lg": 3e-2}
SWINGS = {"hg": 2e-2, "lg": 0.0}
GAIN = {"hg": 5.3, "lg": 1.3}


# ---------------------------------------------------------------------------
# Responses of the known model
# ---------------------------------------------------------------------------

def returning(frequency):
    return RETURN_OHMS + 2j * np.pi * frequency * RETURN_HENRIES


def port(mode, frequency):
    """Port impedance at the pad, M1's whole current (high gain's gm / C) on the return."""
    ratio = TANKS["hg"].gm / INPUTS["hg"].c
    return (model_fit.series_impedance(INPUTS[mode], frequency)
            + returning(frequency) * (1 + ratio / (2j * np.pi * frequency)))


def output(mode, frequency):
    return model_fit.output_impedance(OUTPUTS[mode], TANKS[mode], frequency)


def s21(mode, frequency):
    return model_fit.model_s21(frequency, port(mode, frequency), INPUTS[mode].c, TANKS[mode],
                               output(mode, frequency))


def pin(mode, frequency):
    return model_fit.supply_impedance(SUPPLY, CONDUCTANCES[mode], frequency)


def pin_current(mode, frequency):
    """Current into the VDD pin for 1 V at the supply source through its wire."""
    return 1 / (pin(mode, frequency) + WIRE_OHMS + 2j * np.pi * frequency * WIRE_HENRIES)


def supply_output(mode, frequency):
    current = pin_current(mode, frequency)
    chip = (pin(mode, frequency) - SUPPLY.r_s) * current
    return model_fit.path_response(PATH, mode, frequency) * chip * model_fit.divider(output(mode, frequency))


def swing(mode, power_dbm):
    """Amplitude at the tanh for this available power."""
    series = OUTPUTS[mode]._replace(tau=0.0)
    load = abs(model_fit.divider(model_fit.output_impedance(series, TANKS[mode], model_fit.CENTER)))
    return GAIN[mode] * model_bench.emf_volts(power_dbm) / 2 / load


def drive_level(mode, power_dbm):
    """Output amplitude and supply current at one level of the stepped drive."""
    x = swing(mode, power_dbm)
    amplitude = GAIN[mode] * model_bench.emf_volts(power_dbm) / 2 * model_fit.compression(x / LIMITS[mode])
    return amplitude, current(mode, x, LIMITS[mode], DRIVES[mode], SWINGS[mode])


def current(mode, x, v_lim, k_drive, k_swing):
    """Supply current of the model for this swing at the tanh."""
    return (REST[mode] + k_drive * x ** 2 / 2
            + k_swing * v_lim ** 2 * model_fit.mean_square_tanh(x / v_lim))


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def write_touchstone(path, frequency, s11, s21, s22):
    lines = ["# Hz S RI R 50"]
    for index, hertz in enumerate(frequency):
        values = [complex(s11[index]), complex(s21[index]), 0j, complex(s22[index])]
        pairs = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in values)
        lines.append(f"{hertz:.10e} {pairs}")
    path.write_text("\n".join(lines) + "\n")


def write_vectors(path, frequency, vectors):
    rows = []
    for index, hertz in enumerate(frequency):
        rows.append(" ".join(f" {hertz:.10e} {vector[index].real:.12e} {vector[index].imag:.12e}"
                             for vector in vectors))
    path.write_text("\n".join(rows) + "\n")


def write_drive(path, mode, flat=False):
    levels = model_bench.LEVELS_DBM[mode]
    stop = model_bench.drive_stop(levels)
    time = np.linspace(0, stop, int(round(stop * model_fit.CENTER * model_bench.STEPS_PER_PERIOD)) + 1)
    amplitude = np.zeros_like(time)
    current = np.full_like(time, REST[mode])
    for index, level in enumerate(levels):
        held = time > model_bench.QUIET + index * model_bench.HOLD + model_bench.RAMP
        value, amps = drive_level(mode, level)
        if flat:
            value = GAIN[mode] * model_bench.emf_volts(level) / 2
        amplitude[held], current[held] = value, amps
    signal = amplitude * np.sin(2 * math.pi * model_fit.CENTER * time)
    np.savetxt(path, np.column_stack([time, signal, time, current]), fmt=" %.12e")


def write_folder(folder, flat_mode=None):
    """Every transistor result and first model run of the bench, for the known model."""
    frequency = model_bench.sweep_grid()
    wide = model_bench.span(frequency, model_bench.WIDE_LOW, model_bench.WIDE_HIGH)
    supply_frequency = np.geomspace(model_bench.SUPPLY_LOW, model_bench.SUPPLY_HIGH,
                                    3 * model_bench.SUPPLY_PER_DECADE + 1)
    (folder / "fit_op.dat").write_text(
        f" 0 {IBIAS_VOLTS:.8e} 0 {REST['hg']:.8e} 0 {PAD_VOLTS:.8e}\n")
    (folder / "fit_off.dat").write_text(f" 0 {OFF_AMPS:.8e} 0 {OFF_IBIAS_VOLTS:.8e}\n")

    for mode in model_fit.MODES:
        z_port, z_out = port(mode, frequency), output(mode, frequency)
        write_touchstone(folder / f"fit_{mode}.s2p", frequency, model_fit.reflection(z_port),
                         s21(mode, frequency), model_fit.reflection(z_out))

        # the first card's port: the bench's provisional input and the return path alone
        provisional = model_fit.series_fit(frequency[wide], z_port[wide])
        first = model_fit.series_impedance(provisional, frequency) + returning(frequency)
        write_touchstone(folder / f"first_{mode}.s2p", frequency, model_fit.reflection(first),
                         np.zeros_like(frequency), model_fit.reflection(z_out))

        current = pin_current(mode, supply_frequency)
        pad = pin(mode, supply_frequency) * current
        write_vectors(folder / f"supply_{mode}.dat", supply_frequency,
                      [supply_output(mode, supply_frequency), pad, current])
        write_vectors(folder / f"first_supply_{mode}.dat", supply_frequency,
                      [np.zeros_like(pad), pad, current])
        write_drive(folder / f"drive_{mode}.dat", mode, flat=mode == flat_mode)
