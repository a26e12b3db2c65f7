# ---------------------------------------------------------------------------
# sweep.py  Compression and supply-ripple sweeps of the fitted model
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from beilna_meas import model_bench, model_fit
from beilna_meas.model_bench import CENTER, SURROUNDINGS, MODEL_SUBCKT

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "build" / "model"
PLOTS = ROOT / "doc" / "plots"

POWERS_DBM = np.arange(-40.0, 0.5, 1.0)
RIPPLES_MV = np.array([1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0])
COMPRESSION_DB = 1.0
MODE_LEVELS = {"hg": 1, "lg": 0}
MODE_NAMES = {"hg": "high gain", "lg": "low gain"}


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="model/sweep.py",
        description="Sweep input power and supply ripple on the fitted model alone.")
    parser.add_argument("card", type=Path, help="fitted .model card, as the model bench writes it")
    parser.add_argument("--records", type=Path, default=RECORDS, help="folder of the CSV records")
    parser.add_argument("--plots", type=Path, default=PLOTS, help="folder of the PNG plots")
    return parser.parse_args(argv)


def card_supply(card):
    """vdd0 of the card, the supply of the corner that it was fitted at."""
    match = re.search(r"^\+\s*vdd0\s*=\s*(\S+)", card.read_text(), re.MULTILINE)
    if not match:
        raise model_fit.FitError(f"{card}: holds no vdd0")
    return float(match.group(1))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck(title, card, vdd, sources, runs):
    runs = "\n".join(runs)
    return f"""beilna model sweep: {title}
.include {card}
.include {MODEL_SUBCKT}
.param vdd={vdd:g} gain_hi=1 gain_flip=1 en=1 en_rise=1 emf=0 ripple=0
.include {SURROUNDINGS}

Xdut     RFIN_PAD RFOUT VDD VSS LS_RTN IBIAS GAIN_HI EN beilna

{sources}

.control
save RFOUT VSS
{runs}
.endc

.end
"""


def tone_runs(kind, parameter, values, scale):
    """One transient a mode and value, with PARAMETER set to value * scale."""
    runs, files = [], {}
    for mode, level in MODE_LEVELS.items():
        for index, value in enumerate(values):
            name = f"{kind}_{mode}_{index:02d}.dat"
            runs += [f"alterparam gain_hi={level}", f"alterparam {parameter}={scale(value):.6e}",
                     "reset", model_bench.tone_transient(), "let output = v(RFOUT) - v(VSS)",
                     f"wrdata {name} output"]
            files[mode, value] = name
    return runs, files


def compression_runs():
    return tone_runs("compression", "emf", POWERS_DBM, model_bench.emf_volts)


def supply_runs():
    return tone_runs("supply", "ripple", RIPPLES_MV, lambda ripple: ripple * 1e-3)


COMPRESSION_SOURCES = f"""Vsupply  vsupply  0        dc {{vdd}}
Vemf     emf      VSS      dc 0 sin(0 {{emf}} {CENTER:g})
Rsource  emf      RFIN_PAD 50
Rload    RFOUT    VSS      50"""

SUPPLY_SOURCES = f"""Vsupply  vsupply  0        dc {{vdd}} sin({{vdd}} {{ripple}} {CENTER:g})
Rsource  RFIN_PAD VSS      50
Rload    RFOUT    VSS      50"""


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def dbm(amplitude):
    """Power in dBm of a sine of this amplitude into 50 ohm."""
    return 10 * math.log10(amplitude ** 2 / (2 * model_fit.REFERENCE_OHMS) / 1e-3)


def compression_point(powers, gains):
    """Available input power at which the gain is 1 dB below its first value.

    None when the sweep ends before the gain has fallen that far.
    """
    drop = gains[0] - np.asarray(gains)
    beyond = np.flatnonzero(drop >= COMPRESSION_DB)
    if beyond.size == 0:
        return None
    index = beyond[0]
    if index == 0:
        raise model_fit.FitError("the gain is already compressed at the lowest power")
    share = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(powers[index - 1] + share * (powers[index] - powers[index - 1]))


def compression_sweep(folder, card, vdd):
    runs, files = compression_runs()
    text = deck("compression", card, vdd, COMPRESSION_SOURCES, runs)
    model_bench.simulate(folder, "compression", text)
    rows, results = [], {}
    for mode in MODE_LEVELS:
        gains = []
        for power in POWERS_DBM:
            output = model_bench.output_amplitude(folder / files[mode, power])
            gain = 20 * math.log10(2 * output / model_bench.emf_volts(power))
            gains.append(gain)
            rows.append({"mode": mode, "pin_dbm": f"{power:.1f}", "pout_dbm": f"{dbm(output):.4f}",
                         "gain_db": f"{gain:.4f}"})
        results[mode] = (np.array(gains), compression_point(POWERS_DBM, gains))
    return rows, results


def supply_sweep(folder, card, vdd):
    runs, files = supply_runs()
    text = deck("supply ripple", card, vdd, SUPPLY_SOURCES, runs)
    model_bench.simulate(folder, "supply", text)
    rows, results = [], {}
    for mode in MODE_LEVELS:
        outputs, rejections = [], []
        for ripple in RIPPLES_MV:
            output = model_bench.output_amplitude(folder / files[mode, ripple])
            rejection = 20 * math.log10(ripple * 1e-3 / output)
            outputs.append(output * 1e3)
            rejections.append(rejection)
            rows.append({"mode": mode, "ripple_mv": f"{ripple:g}", "output_mv": f"{output * 1e3:.6g}",
                         "rejection_db": f"{rejection:.4f}"})
        results[mode] = (np.array(outputs), np.array(rejections))
    return rows, results


# ---------------------------------------------------------------------------
# Records and plots
# ---------------------------------------------------------------------------

def write_csv(path, rows):
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot_compression(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=120)
    for mode, (gains, p1db) in results.items():
        line, = axes.plot(POWERS_DBM, gains, label=MODE_NAMES[mode])
        if p1db is not None:
            axes.axvline(p1db, color=line.get_color(), linestyle=":", linewidth=1)
            axes.annotate(f"P1dB {p1db:.1f} dBm", (p1db, np.interp(p1db, POWERS_DBM, gains)),
                          textcoords="offset points", xytext=(4, 6), fontsize=8)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain at 2.14 GHz (dB)")
    axes.set_title("beilna model, compression")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_supply(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=120)
    for mode, (outputs, rejections) in results.items():
        axes.loglog(RIPPLES_MV, outputs, marker="o", markersize=3,
                    label=f"{MODE_NAMES[mode]}, rejection {np.min(rejections):.1f} dB")
    axes.set_xlabel("supply tone at 2.14 GHz (mV)")
    axes.set_ylabel("output at 2.14 GHz (mV)")
    axes.set_title("beilna model, supply ripple")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    arguments = parse(argv)
    card = arguments.card.resolve()
    try:
        if not card.is_file():
            raise model_fit.FitError(f"{card}: no such file")
        vdd = card_supply(card)
        folder = (arguments.records / "sweep").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1", "set norefvalue", f"osdi {model_bench.model_osdi()}"]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

        compression_rows, compression = compression_sweep(folder, card, vdd)
        supply_rows, supply = supply_sweep(folder, card, vdd)
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"sweep: error: {message}", file=sys.stderr)
        return 1

    write_csv(arguments.records / "compression.csv", compression_rows)
    write_csv(arguments.records / "supply.csv", supply_rows)
    arguments.plots.mkdir(parents=True, exist_ok=True)
    plot_compression(arguments.plots / "model_compression.png", compression)
    plot_supply(arguments.plots / "model_supply.png", supply)

    print(f"{'mode':<6}{'gain_db':>10}{'p1db_dbm':>12}{'rejection_db':>15}")
    for mode in MODE_LEVELS:
        gains, p1db = compression[mode]
        rejection = np.min(supply[mode][1])
        text = f"{p1db:.2f}" if p1db is not None else "above 0"
        print(f"{mode:<6}{gains[0]:>10.2f}{text:>12}{rejection:>15.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
