#!/usr/bin/env python3
# Phase noise by source
import argparse
import csv
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_table(path):
    """Columns of phase_noise.csv from a model bench run: frequency, then dBc/Hz by source."""
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if len(rows) < 10 or rows[0][0] != "frequency_hz":
        sys.exit(f"plot_phase_noise: {path} is not a phase noise table")
    names = rows[0]
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError:
        sys.exit(f"plot_phase_noise: {path} has a row that is not numbers")
    if values.shape[1] != len(names):
        sys.exit(f"plot_phase_noise: {path} has rows of the wrong width")
    return names, values


def main():
    parser = argparse.ArgumentParser(description="plot the model's phase noise by source")
    parser.add_argument("table", help="phase_noise.csv from a model bench run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="run that made the data, printed on the plot")
    arguments = parser.parse_args()

    # read the table
    names, values = read_table(arguments.table)
    print(f"plot_phase_noise: {len(names) - 1} curves over {values.shape[0]} frequencies")

    # draw the sources, the total and the free-running oscillator
    figure, axis = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    frequency = values[:, 0]
    for index, name in enumerate(names[1:], start=1):
        if name == "total":
            axis.semilogx(frequency, values[:, index], color="black", lw=1.8, label="total, closed loop")
        elif name == "free-running oscillator":
            axis.semilogx(frequency, values[:, index], color="grey", lw=1.0, ls="--", label=name)
        else:
            axis.semilogx(frequency, values[:, index], lw=1.0, label=name)
    axis.axvspan(10e3, 40e6, color="tab:green", alpha=0.06, label="jitter band, 10 kHz to 40 MHz")
    total = values[:, names.index("total")]
    axis.set_ylim(np.max(total) - 80, np.max(total) + 30)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise at 3.75 GHz (dBc/Hz)")
    axis.set_title("\n".join(textwrap.wrap(arguments.label, 80)), fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_phase_noise: wrote {os.path.basename(arguments.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
