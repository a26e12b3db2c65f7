# ---------------------------------------------------------------------------
# plot_sparam.py  S-parameter plot of both gain modes
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from beilna_meas.touchstone import read_touchstone

START, STOP, POINTS = 0.1e9, 10e9, 991


def main(run_folder, output):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    styles = {"hg": "-", "lg": "--"}

    for mode, style in styles.items():
        network = read_touchstone(Path(run_folder) / f"{mode}.s2p", START, STOP, POINTS)
        frequency = network.f / 1e9
        decibel = 20 * np.log10(np.abs(network.s))
        axes[0].plot(frequency, decibel[:, 1, 0], style, color="C0", label=f"S21 {mode}")
        axes[1].plot(frequency, decibel[:, 0, 0], style, color="C1", label=f"S11 {mode}")
        axes[1].plot(frequency, decibel[:, 1, 1], style, color="C2", label=f"S22 {mode}")

    for axis in axes:
        axis.axvspan(2.11, 2.17, color="0.85")
        axis.set_xlim(1, 4)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("dB")
    axes[1].set_ylim(-35, 0)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
