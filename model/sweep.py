# ---------------------------------------------------------------------------
# sweep.py  Model and transistor curves from one model bench run
# ---------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from beilna_meas import model_bench, model_fit
from beilna_meas.sparam import db

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"
MODE_NAMES = {"hg": "high gain", "lg": "low gain"}
COLOURS = {"hg": "tab:blue", "lg": "tab:orange"}


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="model/sweep.py",
        description="Plot the model against the extracted macro from one model bench run folder.")
    parser.add_argument("folder", type=Path, help="run folder of the model bench (spec/model/CORNER)")
    parser.add_argument("--run", required=True, help="name of the run, printed under each plot")
    parser.add_argument("--plots", type=Path, default=PLOTS, help="folder of the PNG plots")
    parser.add_argument("--records", type=Path, help="folder of the CSV records (default: the run folder)")
    return parser.parse_args(argv)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def curves(folder):
    """Every curve of both modes, transistors ("ref") and model."""
    result = {}
    for mode in model_bench.MODES:
        frequency, s11, s21, _ = model_bench.sparameters(folder / f"fit_{mode}.s2p")
        _, model_s11, model_s21, _ = model_bench.sparameters(folder / f"model_{mode}.s2p")
        supply_frequency, output, _, _ = model_bench.supply_response(folder / f"supply_{mode}.dat")
        _, model_output, _, _ = model_bench.supply_response(folder / f"model_supply_{mode}.dat")
        levels = model_bench.LEVELS_DBM[mode]
        drive = model_bench.drive_response(folder / f"drive_{mode}.dat", levels)
        model_drive = model_bench.drive_response(folder / f"model_drive_{mode}.dat", levels)
        result[mode] = {
            "frequency": frequency, "s21": db(s21), "model_s21": db(model_s21),
            "s11": db(s11), "model_s11": db(model_s11),
            "supply_frequency": supply_frequency, "supply": db(output), "model_supply": db(model_output),
            "levels": np.array(levels),
            "gain": gain_db(drive), "model_gain": gain_db(model_drive),
            "current": np.concatenate([[drive.rest], drive.currents]) * 1e3,
            "model_current": np.concatenate([[model_drive.rest], model_drive.currents]) * 1e3,
        }
    return result


def gain_db(drive):
    """Transient gain at each level, 20 log of 2 V_out over the EMF."""
    emf = np.array([model_bench.emf_volts(level) for level in drive.levels])
    return 20 * np.log10(2 * drive.outputs / emf)


def write_records(folder, result):
    with (folder / "sweep_drive.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["mode", "pin_dbm", "gain_db", "model_gain_db", "supply_ma", "model_supply_ma"])
        for mode, values in result.items():
            writer.writerow([mode, "rest", "", "", f"{values['current'][0]:.5f}",
                             f"{values['model_current'][0]:.5f}"])
            for index, level in enumerate(values["levels"]):
                writer.writerow([mode, f"{level:g}", f"{values['gain'][index]:.4f}",
                                 f"{values['model_gain'][index]:.4f}",
                                 f"{values['current'][index + 1]:.5f}",
                                 f"{values['model_current'][index + 1]:.5f}"])


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def figure(rows, run, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    canvas, axes = plt.subplots(rows, 1, figsize=(6.4, height * rows), dpi=110, squeeze=False)
    canvas.text(0.01, 0.005, f"model/sweep.py: model (dashed), extracted macro (solid), {run}", fontsize=7)
    return plt, canvas, axes[:, 0]


def pair(axes, x, reference, model, mode, semilog=False):
    plot = axes.semilogx if semilog else axes.plot
    plot(x, reference, color=COLOURS[mode], label=f"{MODE_NAMES[mode]}, transistors")
    plot(x, model, color=COLOURS[mode], linestyle="--", label=f"{MODE_NAMES[mode]}, model")


def finish(plt, canvas, path):
    canvas.tight_layout(rect=(0, 0.02, 1, 1))
    canvas.savefig(path)
    plt.close(canvas)


def plot_sparameters(path, result, run):
    plt, canvas, (top, bottom) = figure(2, run)
    for mode, values in result.items():
        pair(top, values["frequency"] / 1e9, values["s21"], values["model_s21"], mode)
        pair(bottom, values["frequency"] / 1e9, values["s11"], values["model_s11"], mode)
    for axes, name in ((top, "S21 (dB)"), (bottom, "S11 (dB)")):
        axes.axvspan(2.11, 2.17, color="0.9")
        axes.set_ylabel(name)
        axes.grid(True, linewidth=0.4)
    top.set_title("beilna model against the transistors at the die's pads, tt")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7)
    finish(plt, canvas, path)


def plot_supply(path, result, run):
    plt, canvas, (axes,) = figure(1, run, height=3.8)
    for mode, values in result.items():
        pair(axes, values["supply_frequency"], values["supply"], values["model_supply"], mode, semilog=True)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output over supply source (dB)")
    axes.set_title("beilna model, supply source to output, tt")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=7)
    finish(plt, canvas, path)


def plot_drive(path, result, run):
    plt, canvas, (top, bottom) = figure(2, run)
    for mode, values in result.items():
        pair(top, values["levels"], values["gain"], values["model_gain"], mode)
        pair(bottom, values["levels"], values["current"][1:], values["model_current"][1:], mode)
    top.set_ylabel("gain at 2.14 GHz (dB)")
    bottom.set_ylabel("supply current (mA)")
    bottom.set_xlabel("available input power (dBm)")
    top.set_title("beilna model, compression and supply current under drive, tt")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.4)
    top.legend(fontsize=7)
    finish(plt, canvas, path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    arguments = parse(argv)
    folder = arguments.folder.resolve()
    try:
        if not folder.is_dir():
            raise model_fit.FitError(f"{folder}: no such folder")
        result = curves(folder)
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"sweep: error: {message}", file=sys.stderr)
        return 1

    write_records(arguments.records or folder, result)
    arguments.plots.mkdir(parents=True, exist_ok=True)
    plot_sparameters(arguments.plots / "model_sparam.png", result, arguments.run)
    plot_supply(arguments.plots / "model_supply.png", result, arguments.run)
    plot_drive(arguments.plots / "model_drive.png", result, arguments.run)

    print(f"{'mode':<6}{'rest_ma':>10}{'model_ma':>10}")
    for mode, values in result.items():
        print(f"{mode:<6}{values['current'][0]:>10.3f}{values['model_current'][0]:>10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
