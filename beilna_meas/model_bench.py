# ---------------------------------------------------------------------------
# model_bench.py  Fit of the Verilog-A model and its S21 against the macro
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from beilna_meas import model_fit
from beilna_meas.command import Parser, UsageError, run, run_folder
from beilna_meas.sparam import db, grid_index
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
BAND_POINTS = 7
CARD_NAME = "beilna_fit"
REFERENCE_AMPS = 200e-6

# Compression transient: -20 dBm available, near IIP3 less 10 dB
DRIVE_DBM = -20.0
STEPS_PER_PERIOD = 64
SETTLE_PERIODS = 64
WINDOW_PERIODS = 16
SETTLE_TOLERANCE_DB = 0.05

FAILURE = re.compile(r"^\s*error\b|error!|aborted|timestep too small|singular matrix", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation that failed or left no usable result."""


def note(text):
    print(f"model_bench: {text}", file=sys.stderr)


def parse(argv):
    parser = Parser(prog="python3 -m beilna_meas.model_bench",
                    description="Fit the Verilog-A model at this corner and print its S21 "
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

def fixture_head(title, includes):
    """Title, the given includes and the macro's fixture with Xdut."""
    lines = "\n".join(f".include {path}" for path in includes)
    return f"""{title}
{lines}
.param gain_hi=1 gain_flip=1 en=1 en_rise=1
.include {SURROUNDINGS}

Xdut     RFIN_PAD RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN beilna
"""


def transistor_head(title, header, netlist, macro):
    return fixture_head(f"beilna model fit: {title}", [header, netlist, macro])


def sparameter_run(prefix):
    """Ports on the die's pads, operating point and an .sp in each mode, written to PREFIX_*.

    The model stands for the macro between its pads, so both it and the
    transistors are read there, with the rest of the package in place.
    """
    return f"""Vsupply  vsupply  0        dc {{vdd}}
Vin      RFIN_PAD VSS      dc 0 ac 1 portnum 1 z0 50
Vout     RFOUT    VSS      dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50

op
let supply_amps = -i(Vsupply)
wrdata {prefix}_op.dat v(IBIAS) supply_amps

* high gain
sp lin {BAND_POINTS} {BAND_LOW:g} {BAND_HIGH:g} 0
wrs2p {prefix}_hg.s2p

* low gain
alterparam gain_hi=0
reset
sp lin {BAND_POINTS} {BAND_LOW:g} {BAND_HIGH:g} 0
wrs2p {prefix}_lg.s2p
.endc

.end
"""


def small_signal_deck(header, netlist, macro):
    return (transistor_head("operating point and S-parameters", header, netlist, macro)
            + "\n" + sparameter_run("fit"))


def tone_transient():
    """The tran line of a tone run: settling periods, then the window."""
    step = 1 / (CENTER * STEPS_PER_PERIOD)
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) / CENTER
    return f"tran {step:.6e} {stop:.6e} 0 {step:.6e}"


def drive_deck(header, netlist, macro, emf):
    analyses = []
    for mode in model_fit.MODES:
        if mode == "lg":
            analyses += ["", "* low gain", "alterparam gain_hi=0", "reset"]
        else:
            analyses += ["* high gain"]
        analyses += [f"ac lin 1 {CENTER:g} {CENTER:g}", "let output = v(RFOUT) - v(VSS)",
                     f"wrdata supply_{mode}.dat output",
                     tone_transient(), "let output = v(RFOUT) - v(VSS)",
                     f"wrdata tran_{mode}.dat output"]
    analyses = "\n".join(analyses)

    return transistor_head("supply feed-through and compression", header, netlist, macro) + f"""
Vsupply  vsupply  0        dc {{vdd}} ac 1
Vemf     emf      VSS      dc 0 ac 0 sin(0 {emf:.6e} {CENTER:g})
Rsource  emf      RFIN_PAD 50
Rload    RFOUT    VSS      50

.control
save RFOUT VSS
{analyses}
.endc

.end
"""


def model_deck(header, card):
    return (fixture_head("beilna model: S-parameters of the fitted model",
                         [header, card, MODEL_SUBCKT])
            + "\n" + sparameter_run("model"))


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

def center_sparameters(path):
    network = read_touchstone(path, BAND_LOW, BAND_HIGH, BAND_POINTS)
    s = network.s[grid_index(network.f, CENTER)]
    return complex(s[0, 0]), complex(s[1, 0]), complex(s[1, 1])


def band_s21_db(path):
    network = read_touchstone(path, BAND_LOW, BAND_HIGH, BAND_POINTS)
    return db(network.s[:, 1, 0])


def operating_point(path):
    rows = model_fit.read_table(path, 4)
    if len(rows) != 1:
        raise model_fit.FitError(f"{path}: holds {len(rows)} rows, an operating point has one")
    ibias_volts, supply_amps = rows[0, 1], rows[0, 3]
    if not ibias_volts > 0:
        raise model_fit.FitError(f"{path}: V(IBIAS) is {ibias_volts:g} V, the mirror is off")
    if not supply_amps > 0:
        raise model_fit.FitError(f"{path}: the supply current is {supply_amps:g} A")
    return ibias_volts, supply_amps


def supply_gain(path):
    rows = model_fit.read_table(path, 3)
    if len(rows) != 1 or abs(rows[0, 0] - CENTER) > 1e-9 * CENTER:
        raise model_fit.FitError(f"{path}: holds no single point at {CENTER / 1e9:g} GHz")
    return complex(rows[0, 1], rows[0, 2])


def output_amplitude(path):
    """Fundamental of V(RFOUT) over the last window, checked against the one before."""
    rows = model_fit.read_table(path, 2)
    time, values = rows[:, 0], rows[:, 1]
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) / CENTER
    if abs(time[-1] - stop) > 1e-3 / CENTER:
        raise model_fit.FitError(f"{path}: ends at {time[-1]:.6g} s, the run stops at {stop:.6g} s")
    last = abs(model_fit.fundamental(time, values, WINDOW_PERIODS))

    earlier = time <= stop - WINDOW_PERIODS / CENTER * (1 + 1e-9)
    before = abs(model_fit.fundamental(time[earlier], values[earlier], WINDOW_PERIODS))

    # A dead output is left to the fit, which finds no compression point
    if last == 0:
        return last
    drift = abs(db(last / before)) if before > 0 else math.inf
    if not drift <= SETTLE_TOLERANCE_DB:
        raise model_fit.FitError(
            f"{path}: the output fundamental moves {drift:.3g} dB between the last two windows")
    return last


def fit(folder, vdd):
    """Fit both modes from the block results in folder and write the card."""
    emf = emf_volts(DRIVE_DBM)
    ibias_volts, supply_amps = operating_point(folder / "fit_op.dat")
    note(f"transistor operating point: V(IBIAS) {ibias_volts:.4f} V, supply {supply_amps * 1e3:.4f} mA")

    modes, reference, details = {}, {}, {}
    for mode in model_fit.MODES:
        s11, s21, s22 = center_sparameters(folder / f"fit_{mode}.s2p")
        feed = supply_gain(folder / f"supply_{mode}.dat")
        output = output_amplitude(folder / f"tran_{mode}.dat")
        modes[mode], ratio, bounded = model_fit.fit_mode(s11, s21, s22, feed, output, emf)
        reference[mode] = float(db(s21))
        details[mode] = {"s11": [s11.real, s11.imag], "s21": [s21.real, s21.imag],
                         "s22": [s22.real, s22.imag], "supply_gain": [feed.real, feed.imag],
                         "compression_db": float(-db(ratio)), "v_lim_bounded": bounded}
        note(f"{mode}: {-db(ratio):.3f} dB of compression at {DRIVE_DBM:g} dBm, "
             f"v_lim {modes[mode].v_lim:.4g} V")
        if bounded:
            note(f"{mode}: no compression at {DRIVE_DBM:g} dBm, "
                 f"v_lim set to the bound of {model_fit.LIMIT_BOUND:g} V")

    values = model_fit.parameters(modes, vdd, supply_amps, ibias_volts / REFERENCE_AMPS)
    card = folder / f"{CARD_NAME}.model"
    card.write_text(model_fit.model_card(values, CARD_NAME))
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "drive_dbm": DRIVE_DBM,
              "emf_volts": emf, "parameters": values, "transistors": details}
    (folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    return card, reference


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
        _, reference = fit(folder, vdd)
        return [(f"s21_ref_{mode}_db", reference[mode]) for mode in model_fit.MODES]

    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    write_spiceinit(folder)
    macro = write_macro(folder, netlist)

    # transistors
    simulate(folder, "fit_small", small_signal_deck(header, netlist, macro))
    simulate(folder, "fit_drive", drive_deck(header, netlist, macro, emf_volts(DRIVE_DBM)))
    card, reference = fit(folder, vdd)

    # model in the same fixture
    simulate(folder, "model_sparam", model_deck(header, card))
    ibias_volts, supply_amps = operating_point(folder / "model_op.dat")
    note(f"model operating point: V(IBIAS) {ibias_volts:.4f} V, supply {supply_amps * 1e3:.4f} mA")

    model = {}
    band = {}
    for mode in model_fit.MODES:
        model[mode] = float(db(center_sparameters(folder / f"model_{mode}.s2p")[1]))
        band[mode] = float(np.max(np.abs(band_s21_db(folder / f"model_{mode}.s2p")
                                         - band_s21_db(folder / f"fit_{mode}.s2p"))))
        note(f"{mode}: model S21 within {band[mode]:.3f} dB of the transistors over "
             f"{BAND_LOW / 1e9:g}-{BAND_HIGH / 1e9:g} GHz")

    return [
        ("s21_error_hg_db", abs(model["hg"] - reference["hg"])),
        ("s21_error_lg_db", abs(model["lg"] - reference["lg"])),
        ("s21_hg_db", model["hg"]),
        ("s21_lg_db", model["lg"]),
        ("step_db", model["hg"] - model["lg"]),
        ("band_error_hg_db", band["hg"]),
        ("band_error_lg_db", band["lg"]),
        ("s21_ref_hg_db", reference["hg"]),
        ("s21_ref_lg_db", reference["lg"]),
    ]


def main(argv=None):
    return run("model_bench", parse, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
