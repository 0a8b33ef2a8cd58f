"""Plots the whole amplifier's S-parameters from sparam_wide.sp's output into doc/sparam_tt.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(data, picture):
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 8:
        raise SystemExit(f"{data}: expected 8 columns of wrdata output, found {table.shape}")
    frequency = table[:, 0] / 1e9
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for column, label in ((1, "S21"), (3, "S12"), (5, "S11"), (7, "S22")):
        axes.plot(frequency, table[:, column], label=label, linestyle="--" if label == "S12" else "-")
    axes.axvspan(28, 31, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("pierelay at typical, transistor schematics")
    axes.grid(True, color="0.8")
    axes.legend(loc="lower left", ncol=4)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
