# ---------------------------------------------------------------------------
# model_bench.py  Fit of the Verilog-A model and its rows against the macro
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from beilna_meas import model_fit
from beilna_meas.command import Parser, UsageError, run, run_folder
from beilna_meas.sparam import db, grid_index, span
from beilna_meas.touchstone import BAND_HIGH, BAND_LOW, read_touchstone

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "netlists" / "beilna.spice"
MACRO_CELL = ROOT / "netlists" / "beilna_macro.spice"
INDUCTOR = ROOT / "netlists" / "inductor_q10.spice"
SURROUNDINGS = ROOT / "benches" / "surroundings.spice"
MODEL_SUBCKT = ROOT / "model" / "beilna_model.spice"
MODEL_SOURCE = ROOT / "model" / "beilna.va"
MODEL_OSDI = ROOT / "build" / "model" / "beilna.osdi"
KIT = "ihp-sg13g2"

CENTER = model_fit.CENTER
MODES = model_fit.MODES
CARD_NAME = "beilna_fit"
REFERENCE_AMPS = 200e-6

# the fixture's Xdut ports, for the transistors and the model alike
PORTS = ("RFIN_PAD", "RFOUT", "VDD", "VSS", "LS_RTN", "IBIAS", "GAIN_HI", "EN")

# S-parameters, 1 to 4 GHz in 10 MHz steps, and the span of the wide rows
SWEEP_LOW, SWEEP_HIGH, SWEEP_POINTS = 1e9, 4e9, 301
WIDE_LOW, WIDE_HIGH = 1.5e9, 3e9

# passes of the input, tank and output fits, which share the tank
FIT_PASSES = 4

# supply source to output
SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_PER_DECADE = 10e6, 10e9, 50

# Stepped drive: a quiet start, then each level held until the supply
# current has settled to about 0.1 percent, measured over its last periods.
# High gain reaches -6 dBm, so that a macro with 8 dB less gain still
# compresses by 1 dB and its model is fitted and judged.
LEVELS_DBM = {"hg": (-40.0, -27.0, -24.0, -21.0, -18.0, -15.0, -12.0, -9.0, -6.0),
              "lg": (-40.0, -15.0, -12.0, -9.0, -6.0, -3.0, 0.0)}
QUIET = 8e-9
HOLD = 16e-9
RAMP = 0.5e-9
WINDOW_PERIODS = 8
STEPS_PER_PERIOD = 64

FAILURE = re.compile(r"^\s*error\b|error!|aborted|timestep too small|singular matrix", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation that failed or left no usable result."""


class Drive(NamedTuple):
    levels: np.ndarray
    outputs: np.ndarray
    currents: np.ndarray
    rest: float


def note(text):
    print(f"model_bench: {text}", file=sys.stderr)


def parse(argv):
    parser = Parser(prog="python3 -m beilna_meas.model_bench",
                    description="Fit the Verilog-A model at this corner and print its rows "
                                "against the transistors.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--fit-only", action="store_true",
                        help="fit from the block results already in the run folder and stop")
    return parser.parse_args(argv)


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise UsageError(f"{name} is not set")
    path = Path(value).resolve()
    if not path.is_file():
        raise UsageError(f"{name}: {path}: no such file")
    return path


def supply_volts():
    value = os.environ.get("SIGNOFF_VDD")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise UsageError(f"SIGNOFF_VDD is '{value}', not a supply voltage") from None
    if not (math.isfinite(volts) and volts > 0):
        raise UsageError(f"SIGNOFF_VDD is {volts}, not a supply voltage")
    return volts


def emf_volts(power_dbm):
    """EMF of a 50 ohm source with this available power."""
    return math.sqrt(8 * model_fit.REFERENCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def sweep_grid():
    return np.linspace(SWEEP_LOW, SWEEP_HIGH, SWEEP_POINTS)


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def kit_osdi_lines():
    """The kit's osdi lines with $PDK_ROOT and $PDK written out."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise UsageError("PDK_ROOT is not set")
    init = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise UsageError(f"{init}: no such file")

    lines = []
    for line in init.read_text().splitlines():
        if not line.startswith("osdi"):
            continue
        path = line.split(None, 1)[1].strip().strip("'\"")
        path = Path(path.replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT))
        if not path.is_file():
            raise UsageError(f"{init}: {path}: no such file")
        lines.append(f"osdi {path}")
    if not lines:
        raise UsageError(f"{init}: holds no osdi line")
    return lines


def model_osdi():
    if not MODEL_OSDI.is_file():
        raise UsageError(f"{MODEL_OSDI}: no such file, run make model")
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise UsageError(f"{MODEL_OSDI} is older than {MODEL_SOURCE}, run make model")
    return MODEL_OSDI


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set norefvalue", *kit_osdi_lines(), f"osdi {model_osdi()}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def defines(lines, name):
    return any(line.lower().split()[:2] == [".subckt", name] for line in lines if line.strip())


def without_includes(path):
    return [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]


def write_macro(folder, netlist):
    """netlists/beilna.spice without its .include lines.

    The listed blocks must come from $SIGNOFF_NETLIST alone, so the extracted
    cells are simulated and not their schematics. beilna_macro and the
    inductor are added from their schematics only while they are not listed
    cells.
    """
    lines = without_includes(MACRO)
    if not defines(lines, "beilna"):
        raise BenchError(f"{MACRO}: holds no .subckt beilna")
    listed = netlist.read_text(errors="replace").splitlines()
    for name, path in (("beilna_macro", MACRO_CELL), ("inductor_q10", INDUCTOR)):
        if not defines(listed, name):
            lines += without_includes(path)
    path = folder / "macro.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def xdut(ports):
    return f"Xdut     {' '.join(ports)} beilna"


def fixture_head(title, includes, ports):
    """Title, the given includes and the macro's fixture with Xdut."""
    lines = "\n".join(f".include {path}" for path in includes)
    return f"""{title}
{lines}
.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include {SURROUNDINGS}

{xdut(ports)}
"""


def transistor_head(title, header, netlist, macro):
    return fixture_head(f"beilna model fit: {title}", [header, netlist, macro], PORTS)


def model_head(title, header, card):
    return fixture_head(f"beilna model: {title}", [header, card, MODEL_SUBCKT], PORTS)


def modes_block(lines_for):
    """The same analysis in high gain, then in low gain."""
    lines = ["* high gain", *lines_for("hg"), "", "* low gain", "alterparam gain_hi=0", "reset",
             *lines_for("lg")]
    return "\n".join(lines)


def small_signal_run(prefix):
    """Ports on the die's pads, operating point and an .sp in each mode.

    The model stands for the macro between its pads, so both it and the
    transistors are read there, with the rest of the package in place.
    """
    sweep = f"sp lin {SWEEP_POINTS} {SWEEP_LOW:g} {SWEEP_HIGH:g} 0"
    analyses = modes_block(lambda mode: [sweep, f"wrs2p {prefix}_{mode}.s2p"])
    return f"""Vsupply  vsupply  0        dc {{vdd}}
Vin      RFIN_PAD VSS      dc 0 ac 1 portnum 1 z0 50
Vout     RFOUT    VSS      dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50

op
let supply_amps = -i(Vsupply)
let pad = v(VDD) - v(VSS)
wrdata {prefix}_op.dat v(IBIAS) supply_amps pad

* EN low, the reference still driven
alterparam en=0
reset
op
let off_amps = -i(Vsupply)
let off_ibias = v(IBIAS) - v(VSS)
wrdata {prefix}_off.dat off_amps off_ibias
alterparam en=1
reset

{analyses}
.endc

.end
"""


def supply_run(prefix):
    """Supply source to output and the VDD pin's impedance, RFIN's source on the board."""
    def lines(mode):
        return [f"ac dec {SUPPLY_PER_DECADE} {SUPPLY_LOW:g} {SUPPLY_HIGH:g}",
                "let output = v(RFOUT) - v(VSS)", "let pad = v(VDD) - v(VSS)",
                "let pad_amps = -i(Vsupply)", f"wrdata {prefix}_{mode}.dat output pad pad_amps"]

    return f"""Vsupply  vsupply  0        dc {{vdd}} ac 1
Rsource  RFIN     0        50
Rload    RFOUT    VSS      50

.control
save RFOUT VSS VDD vsupply#branch
{modes_block(lines)}
.endc

.end
"""


def level_expression(levels):
    """Tone amplitude over time: quiet, then each level held.

    Each change is a tanh step, centred RAMP after the end of the level
    before, so that level's window closes before the step starts.
    """
    terms, previous = [], 0.0
    for index, level in enumerate(levels):
        amplitude = emf_volts(level)
        middle = QUIET + index * HOLD + RAMP
        terms.append(f"{(amplitude - previous) / 2:.6e} * (1 + tanh((time - {middle:.6e}) / {RAMP / 5:.6e}))")
        previous = amplitude
    return " + ".join(terms)


def drive_stop(levels):
    return QUIET + len(levels) * HOLD


def drive_run(prefix):
    """One tone at 2.14 GHz from the board, stepped through each mode's levels."""
    sources = [f"Blevel_{mode} level_{mode} 0 v = {level_expression(LEVELS_DBM[mode])}" for mode in MODES]
    step = 1 / (CENTER * STEPS_PER_PERIOD)

    def lines(mode):
        stop = drive_stop(LEVELS_DBM[mode])
        return [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", "let output = v(RFOUT) - v(VSS)",
                "let supply_amps = -i(Vsupply)", f"wrdata {prefix}_{mode}.dat output supply_amps"]

    return f"""Vsupply  vsupply  0        dc {{vdd}}
{chr(10).join(sources)}
Bemf     emf      0        v = (gain_hi * v(level_hg) + (1 - gain_hi) * v(level_lg)) * sin(2 * pi * {CENTER:g} * time)
Rsource  emf      RFIN     50
Rload    RFOUT    VSS      50

.control
save RFOUT VSS vsupply#branch
{modes_block(lines)}
.endc

.end
"""


def simulate(folder, name, text):
    """Run one deck in the run folder, refusing any sign of failure in its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with exit {result.returncode} on {deck}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{log}: {line.strip()}")


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def sparameters(path):
    """Frequency, S11, S21 and S22 of an .sp run over the sweep."""
    network = read_touchstone(path, SWEEP_LOW, SWEEP_HIGH, SWEEP_POINTS)
    return network.f, network.s[:, 0, 0], network.s[:, 1, 0], network.s[:, 1, 1]


def operating_point(path):
    rows = model_fit.read_table(path, 6)
    if len(rows) != 1:
        raise model_fit.FitError(f"{path}: holds {len(rows)} rows, an operating point has one")
    ibias_volts, supply_amps, pad_volts = rows[0, 1], rows[0, 3], rows[0, 5]
    if not ibias_volts > 0:
        raise model_fit.FitError(f"{path}: V(IBIAS) is {ibias_volts:g} V, the mirror is off")
    if not supply_amps > 0:
        raise model_fit.FitError(f"{path}: the supply current is {supply_amps:g} A")
    return ibias_volts, supply_amps, pad_volts


def off_state(path):
    """VDD pin current and IBIAS's resistance to VSS at the operating point with EN low."""
    rows = model_fit.read_table(path, 4)
    if len(rows) != 1:
        raise model_fit.FitError(f"{path}: holds {len(rows)} rows, an operating point has one")
    amps, ibias_volts = rows[0, 1], rows[0, 3]
    if not 0 <= amps < 1e-3:
        raise model_fit.FitError(f"{path}: the off current is {amps:g} A")
    if not 0 < ibias_volts < 0.1:
        raise model_fit.FitError(f"{path}: V(IBIAS) is {ibias_volts:g} V with EN low")
    return amps, ibias_volts / REFERENCE_AMPS


def supply_response(path):
    """Frequency, output, VDD pad voltage and pin current of a supply run."""
    frequency, (output, pad, pad_amps) = model_fit.read_vectors(path, 3)
    expected = np.geomspace(SUPPLY_LOW, SUPPLY_HIGH, 3 * SUPPLY_PER_DECADE + 1)
    if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=1e-6):
        raise model_fit.FitError(f"{path}: not the {SUPPLY_LOW / 1e6:g} MHz to "
                                 f"{SUPPLY_HIGH / 1e9:g} GHz grid of the supply run")
    if np.any(pad_amps == 0):
        raise model_fit.FitError(f"{path}: no current enters the VDD pin")
    return frequency, output, pad, pad_amps


def drive_response(path, levels):
    """Output fundamental and mean supply current at each level of a stepped run."""
    rows = model_fit.read_table(path, 4)
    time, output, current = rows[:, 0], rows[:, 1], rows[:, 3]
    stop = drive_stop(levels)
    if abs(time[-1] - stop) > 1e-3 / CENTER:
        raise model_fit.FitError(f"{path}: ends at {time[-1]:.6g} s, the run stops at {stop:.6g} s")

    span_seconds = WINDOW_PERIODS / CENTER
    rest = model_fit.window_mean(time, current, QUIET - span_seconds, QUIET)
    outputs, currents = [], []
    for index in range(len(levels)):
        end = QUIET + (index + 1) * HOLD
        outputs.append(abs(model_fit.fundamental(time, output, WINDOW_PERIODS, end=end)))
        currents.append(model_fit.window_mean(time, current, end - span_seconds, end))
    return Drive(np.array(levels), np.array(outputs), np.array(currents), rest)


def worst_db(model, reference):
    return float(np.max(np.abs(db(model) - db(reference))))


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def first_fit(folder):
    """Supply network and a provisional input, enough to measure the fixture."""
    frequency = sweep_grid()
    wide = span(frequency, WIDE_LOW, WIDE_HIGH)
    _, _, pad_volts = operating_point(folder / "fit_op.dat")

    impedances, inputs, rest = {}, {}, {}
    for mode in MODES:
        _, s11, _, _ = sparameters(folder / f"fit_{mode}.s2p")
        supply_frequency, _, pad, pad_amps = supply_response(folder / f"supply_{mode}.dat")
        impedances[mode] = pad / pad_amps
        inputs[mode] = model_fit.series_fit(frequency[wide], model_fit.impedance(s11[wide]))
        rest[mode] = drive_response(folder / f"drive_{mode}.dat", LEVELS_DBM[mode]).rest

    supply, conductances = model_fit.fit_supply(supply_frequency, impedances)
    for mode in MODES:
        fitted = model_fit.supply_impedance(supply, conductances[mode], supply_frequency)
        note(f"{mode}: VDD pin within {worst_db(fitted, impedances[mode]):.2f} dB of the transistors")
    return {"supply": supply, "conductances": conductances, "inputs": inputs, "rest": rest,
            "pad_volts": pad_volts, "off": off_state(folder / "fit_off.dat")}


def card_values(first, inputs=None, tanks=None, outputs=None, path=None, limits=None, drives=None,
                vdd=1.2, r_bias=5e3):
    """Flat parameter dictionary of the model card, the model's defaults where a part is not fitted."""
    inputs = inputs or first["inputs"]
    values = {}
    for mode in MODES:
        source = inputs[mode]
        values.update({f"r_in_{mode}": source.r, f"l_in_{mode}": source.l, f"c_in_{mode}": source.c})
        if tanks:
            tank = tanks[mode]
            values.update({f"gm_{mode}": tank.gm, f"r_t_{mode}": tank.r, f"l_t_{mode}": tank.l,
                           f"c_t_{mode}": tank.c})
        if limits:
            values[f"v_lim_{mode}"] = limits[mode]
        if outputs:
            load = outputs[mode]
            values.update({f"r_out_{mode}": load.r, f"c_out_{mode}": load.c, f"tau_f_{mode}": load.tau})
        values[f"idd_{mode}"] = first["rest"][mode]
        if drives:
            values[f"k_drive_{mode}"], values[f"k_swing_{mode}"] = drives[mode]
        if path:
            values[f"d_{mode}"] = path.d[mode]
            for index in range(model_fit.PATH_SECTIONS):
                values[f"b0_{index + 1}_{mode}"] = path.b0[mode][index]
                values[f"b1_{index + 1}_{mode}"] = path.b1[mode][index]
    if path:
        for index in range(model_fit.PATH_SECTIONS):
            values[f"a0_{index + 1}"] = path.a0[index]
            values[f"a1_{index + 1}"] = path.a1[index]

    supply = first["supply"]
    values.update(supply._asdict())
    values["g_dd"] = (first["conductances"]["hg"] + first["conductances"]["lg"]) / 2
    values["v_chip0"] = first["pad_volts"] - first["rest"]["hg"] * supply.r_s
    values.update(vdd0=vdd, r_bias=r_bias, i_off=first["off"][0], r_switch=first["off"][1])
    return {key: float(value) for key, value in values.items()}


def final_fit(folder, first, vdd):
    """Input, tank, supply path, limit and drive current, from the transistors and the first model runs."""
    frequency = sweep_grid()
    wide = span(frequency, WIDE_LOW, WIDE_HIGH)
    ibias_volts, _, _ = operating_point(folder / "fit_op.dat")

    inputs, tanks, outputs, targets, limits, drives, details = {}, {}, {}, {}, {}, {}, {}
    ratios, dumps = {}, {}
    for mode in MODES:
        _, s11, s21, s22 = sparameters(folder / f"fit_{mode}.s2p")
        _, first_s11, _, _ = sparameters(folder / f"first_{mode}.s2p")

        # The first card has no gm, so its port sees the series R L C and the
        # package's return path from LS_RTN alone.
        provisional = first["inputs"][mode]
        returning = (model_fit.impedance(first_s11)
                     - model_fit.series_impedance(provisional, frequency))

        # The return path carries M1's current too, its gm / C times the
        # input's over j w, S21 holds the tank's gm / C alone, and the output
        # impedance holds the tank, so the three are fitted in turn on the
        # port impedances that the model will have. M1 is the same in both
        # modes, and in high gain all of its current reaches the tank, so low
        # gain takes high gain's ratio and steers the rest to the dump.
        port = model_fit.impedance(s11)
        z_out = model_fit.impedance(s22)
        source, ratio = provisional, 0.0
        for _ in range(FIT_PASSES):
            total = ratios.get("hg", ratio)
            feedback = returning * (1 + total / (2j * np.pi * frequency))
            source = model_fit.series_fit(frequency[wide], port[wide] - feedback[wide])
            z_port = model_fit.series_impedance(source, frequency) + feedback
            tank = model_fit.fit_tank(frequency, s21, z_port, source.c, z_out)
            ratio = tank.gm / source.c
            load = model_fit.output_fit(frequency[wide], model_fit.impedance(s22[wide]), tank)
            z_out = model_fit.output_impedance(load, tank, frequency)
        inputs[mode], tanks[mode], outputs[mode] = source, tank, load
        ratios.setdefault(mode, ratio)
        dumps[mode] = max(ratios["hg"] * source.c - tank.gm, 0.0)

        # supply path, on the model's own on-chip supply
        supply_frequency, output, _, _ = supply_response(folder / f"supply_{mode}.dat")
        _, _, pad, pad_amps = supply_response(folder / f"first_supply_{mode}.dat")
        chip = pad - first["supply"].r_s * pad_amps
        divider = model_fit.divider(model_fit.output_impedance(load, tank, supply_frequency))
        targets[mode] = output / (chip * divider)

        # The tank's swing for a level scales the small-signal step, so the
        # transient's time-step error cancels in the ratio. The output current
        # drops across the follower's r and Cout alone.
        drive = drive_response(folder / f"drive_{mode}.dat", LEVELS_DBM[mode])
        compressions = model_fit.compression_db(drive.levels, drive.outputs)
        series = load._replace(tau=0.0)
        center_load = abs(model_fit.divider(model_fit.output_impedance(series, tank, CENTER)))

        def swing(power_dbm):
            return drive.outputs[0] * emf_volts(power_dbm) / emf_volts(drive.levels[0]) / center_load

        # tanh compressed by 1 dB at the transistors' P1dB, current at the
        # level nearest 1 dB and at the top level
        p1db = model_fit.input_p1db(drive.levels, compressions)
        limit = model_fit.limit_voltage(10 ** (-model_fit.COMPRESSION_AIM_DB / 20), swing(p1db))
        level = model_fit.fit_level(compressions)
        limits[mode] = limit.v_lim
        chosen = [level, len(drive.levels) - 1]
        drives[mode] = model_fit.drive_factors(drive.currents[chosen] - drive.rest,
                                               [swing(drive.levels[index]) for index in chosen], limit.v_lim)
        details[mode] = {"p1db_dbm": p1db, "drive_level_dbm": float(drive.levels[level]),
                         "compression_db": [float(value) for value in compressions],
                         "rest_amps": drive.rest, "currents_amps": [float(value) for value in drive.currents]}
        note(f"{mode}: input P1dB {p1db:.2f} dBm, v_lim {limit.v_lim:.4g} V; current fitted at "
             f"{drive.levels[level]:g} dBm ({compressions[level]:.2f} dB of compression); "
             f"tank {tanks[mode].c * 1e12:.4g} pF, Q {tanks[mode].r / (2 * math.pi * CENTER * tanks[mode].l):.3g}")

    path = model_fit.fit_path(supply_frequency, targets)
    for mode in MODES:
        fitted = model_fit.path_response(path, mode, supply_frequency)
        note(f"{mode}: supply path within {worst_db(fitted, targets[mode]):.2f} dB of its target")

    values = card_values(first, inputs, tanks, outputs, path, limits, drives, vdd,
                         ibias_volts / REFERENCE_AMPS)
    values.update({f"gm_dump_{mode}": dumps[mode] for mode in MODES})
    card = folder / f"{CARD_NAME}.model"
    card.write_text(model_fit.model_card(values, CARD_NAME))
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "parameters": values, "transistors": details}
    (folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    return card, details


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def rows(folder, details):
    """Every figure of the model against the transistors of the same run."""
    frequency = sweep_grid()
    center = grid_index(frequency, CENTER)
    band = span(frequency, BAND_LOW, BAND_HIGH)
    wide = span(frequency, WIDE_LOW, WIDE_HIGH)

    figures, own = {}, []
    for mode in MODES:
        _, s11, s21, s22 = sparameters(folder / f"fit_{mode}.s2p")
        _, model_s11, model_s21, model_s22 = sparameters(folder / f"model_{mode}.s2p")
        _, output, _, _ = supply_response(folder / f"supply_{mode}.dat")
        _, model_output, _, _ = supply_response(folder / f"model_supply_{mode}.dat")
        drive = drive_response(folder / f"drive_{mode}.dat", LEVELS_DBM[mode])
        model_drive = drive_response(folder / f"model_drive_{mode}.dat", LEVELS_DBM[mode])

        figures[mode] = {
            "s21": float(db(model_s21[center])),
            "s21_ref": float(db(s21[center])),
            "band": worst_db(model_s21[band], s21[band]),
        }
        level = int(np.flatnonzero(drive.levels == details[mode]["drive_level_dbm"])[0])
        model_p1db = model_fit.input_p1db(model_drive.levels,
                                          model_fit.compression_db(model_drive.levels, model_drive.outputs))
        own += [
            (f"wide_s21_error_{mode}_db", worst_db(model_s21[wide], s21[wide])),
            (f"s11_error_{mode}", float(np.max(np.abs(model_s11[band] - s11[band])))),
            (f"s22_error_{mode}", float(np.max(np.abs(model_s22[band] - s22[band])))),
            (f"supply_error_{mode}_db", worst_db(model_output, output)),
            (f"p1db_error_{mode}_db", abs(model_p1db - details[mode]["p1db_dbm"])),
            (f"idd_error_{mode}_pct", 100 * abs(model_drive.rest / drive.rest - 1)),
            (f"idd_drive_error_{mode}_pct", 100 * abs(model_drive.currents[level] / drive.currents[level] - 1)),
            (f"p1db_ref_{mode}_dbm", details[mode]["p1db_dbm"]),
            (f"idd_ref_{mode}_ma", drive.rest * 1e3),
        ]
        note(f"{mode}: input P1dB {details[mode]['p1db_dbm']:.2f} dBm, model {model_p1db:.2f} dBm; "
             f"supply current at {drive.levels[level]:g} dBm {drive.currents[level] * 1e3:.3f} mA, "
             f"model {model_drive.currents[level] * 1e3:.3f} mA")

    (off, _), (model_off, _) = off_state(folder / "fit_off.dat"), off_state(folder / "model_off.dat")
    own += [("idd_off_ref_na", off * 1e9), ("idd_off_na", model_off * 1e9)]

    hg, lg = figures["hg"], figures["lg"]
    return [
        ("s21_error_hg_db", abs(hg["s21"] - hg["s21_ref"])),
        ("s21_error_lg_db", abs(lg["s21"] - lg["s21_ref"])),
        ("s21_hg_db", hg["s21"]),
        ("s21_lg_db", lg["s21"]),
        ("step_db", hg["s21"] - lg["s21"]),
        ("band_error_hg_db", hg["band"]),
        ("band_error_lg_db", lg["band"]),
        ("s21_ref_hg_db", hg["s21_ref"]),
        ("s21_ref_lg_db", lg["s21_ref"]),
        *own,
    ]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def measure(arguments):
    """Return every (name, value) row, or raise before any is printed."""
    folder = run_folder(arguments).resolve()
    if not folder.is_dir():
        raise UsageError(f"{folder}: no such folder")
    vdd = supply_volts()
    if arguments.fit_only:
        first = first_fit(folder)
        _, details = final_fit(folder, first, vdd)
        return [(f"p1db_ref_{mode}_dbm", details[mode]["p1db_dbm"]) for mode in MODES]

    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    write_spiceinit(folder)
    macro = write_macro(folder, netlist)

    # transistors
    simulate(folder, "fit_small", transistor_head("operating point and S-parameters", header,
                                                  netlist, macro) + "\n" + small_signal_run("fit"))
    simulate(folder, "fit_supply", transistor_head("supply to output", header, netlist, macro)
             + "\n" + supply_run("supply"))
    simulate(folder, "fit_drive", transistor_head("stepped drive", header, netlist, macro)
             + "\n" + drive_run("drive"))

    # the first card measures the fixture around the model
    first = first_fit(folder)
    first_card = folder / "beilna_first.model"
    first_card.write_text(model_fit.model_card(card_values(first, vdd=vdd), CARD_NAME))
    simulate(folder, "first_small", model_head("first S-parameters", header, first_card)
             + "\n" + small_signal_run("first"))
    simulate(folder, "first_supply", model_head("first supply run", header, first_card)
             + "\n" + supply_run("first_supply"))

    # the fitted model in the same fixture
    card, details = final_fit(folder, first, vdd)
    simulate(folder, "model_small", model_head("operating point and S-parameters", header, card)
             + "\n" + small_signal_run("model"))
    simulate(folder, "model_supply", model_head("supply to output", header, card)
             + "\n" + supply_run("model_supply"))
    simulate(folder, "model_drive", model_head("stepped drive", header, card)
             + "\n" + drive_run("model_drive"))
    return rows(folder, details)


def main(argv=None):
    return run("model_bench", parse, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
