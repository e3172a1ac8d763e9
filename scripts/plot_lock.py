#!/usr/bin/env python3
# Lock transient plot
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the phase error of a loop settling run")
    parser.add_argument("errors", help="settling_errors.txt from a loop bench run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="run that made the data, printed on the plot")
    arguments = parser.parse_args()

    # read the per-cycle phase error
    table = np.loadtxt(arguments.errors, comments="#")
    if table.ndim != 2 or table.shape[1] < 3 or table.shape[0] < 10:
        sys.exit(f"plot_lock: {arguments.errors} is not a settling error table")
    time_us = (table[:, 0] - table[0, 0]) * 1e6
    error_ps = table[:, 1]

    # draw it
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time_us, error_ps, lw=1.0, color="tab:blue")
    axis.axhline(np.mean(error_ps[-128:]), color="grey", lw=0.6, ls="--")
    axis.set_xlabel("time from the first reference edge (us)")
    axis.set_ylabel("phase error (ps)")  # from the detector lock point estimated before the run
    axis.set_title(arguments.label, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_lock: wrote {os.path.basename(arguments.output)}")


if __name__ == "__main__":
    main()
