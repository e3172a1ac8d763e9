#!/usr/bin/env python3
# Lock transient plots
import argparse
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("time_s", "frequency_error_hz", "phase_error_s", "band", "bank", "dac", "kick", "bypass", "lock", "step")
# short label, key and color of each step
STEPS = {"oscillator": ("osc, band", "oscillator check and band", "tab:gray"),
         "bank_search": ("bank search", "bank search", "tab:olive"),
         "gears_1_2": ("gears 1-2", "gears 1 and 2, filter bypassed", "tab:orange"),
         "calibration": ("step cal", "step calibration", "tab:purple"),
         "gear_3": ("gear 3", "gear 3", "tab:cyan"),
         "tracking": ("track", "tracking", "tab:blue"),
         "locked": ("locked", "locked", "tab:green"),
         "idle": ("idle", "idle", "white"),
         "failed": ("failed", "failed (cal_fail)", "tab:red")}
CORNER_COLORS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


class TableError(ValueError):
    """A lock-from-reset table that can't be read."""


def read_reset_table(path):
    """Run name, numeric columns and step names of a lock_from_reset.txt table.

    The run name is the corner, followed by "worst" for the worst run of the model's channel sweep.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error

    # title and column names
    titles = [line for line in lines if line.startswith("#")]
    body = [(number, line) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.startswith("#")]
    found = re.search(r"\bcorner (\w+)", " ".join(titles))
    if not found:
        raise TableError(f"{path}: no corner named in the title")
    if not body or tuple(body[0][1].split()) != COLUMNS:
        raise TableError(f"{path}: the column line is not {' '.join(COLUMNS)}")

    # rows
    numbers, steps = [], []
    for number, line in body[1:]:
        cells = line.split()
        if len(cells) != len(COLUMNS) or cells[-1] not in STEPS:
            raise TableError(f"{path}: line {number} is garbled: {line!r}")
        try:
            numbers.append([float(cell) for cell in cells[:-1]])
        except ValueError as error:
            raise TableError(f"{path}: line {number} is garbled: {line!r}") from error
        steps.append(cells[-1])
    if len(numbers) < 10:
        raise TableError(f"{path}: {len(numbers)} rows, too few for a lock from reset")
    table = np.array(numbers)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise TableError(f"{path}: times do not rise or a value is not finite")
    name = found.group(1) + (" worst" if re.search(r"\bworst\b", " ".join(titles)) else "")
    return name, table, steps


def spans(time_us, steps):
    """Runs of equal steps as (step, start, end) in microseconds."""
    edges = [0] + [index for index in range(1, len(steps)) if steps[index] != steps[index - 1]] + [len(steps)]
    cycle = time_us[1] - time_us[0]
    return [(steps[start], time_us[start] - cycle, time_us[end - 1]) for start, end in zip(edges, edges[1:])]


def plot_reset(paths, output, label):
    """Frequency and phase error from reset to lock, one trace a corner, above a strip of the steps."""
    runs = [read_reset_table(path) for path in paths]
    figure, (frequency_axis, phase_axis, step_axis) = plt.subplots(
        3, 1, figsize=(8.0, 6.4), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 3, 1.2]})

    # one trace a corner
    for row, (corner, table, steps) in enumerate(runs):
        color = CORNER_COLORS.get(corner.split()[0], f"C{row}")
        style = ":" if corner.endswith("worst") else "-"
        time_us = table[:, 0] * 1e6
        locked = np.flatnonzero(table[:, 8] == 1)
        note = f"lock at {time_us[locked[0]]:.2f} us" if locked.size else "no lock"
        frequency_axis.plot(time_us, table[:, 1] / 1e6, lw=0.8, ls=style, color=color, label=f"{corner}, {note}")
        phase_axis.plot(time_us, table[:, 2] * 1e12, lw=0.8, ls=style, color=color)
        for axis in (frequency_axis, phase_axis):
            if locked.size:
                axis.axvline(time_us[locked[0]], color=color, lw=0.6, ls="--")

        # steps as shaded spans, labelled where they are wide enough
        for step, start, end in spans(time_us, steps):
            step_axis.axvspan(start, end, ymin=1 - (row + 1) / len(runs), ymax=1 - row / len(runs),
                              color=STEPS[step][2], alpha=0.6, lw=0)
            if end - start > 0.008 * len(STEPS[step][0]) * time_us[-1]:
                step_axis.text(0.5 * (start + end), len(runs) - row - 0.5, STEPS[step][0], ha="center",
                               va="center", fontsize=6.5)

    # logarithmic beyond the spread in lock, so that acquisition and lock share a panel
    frequency_axis.set_yscale("symlog", linthresh=0.1)
    frequency_axis.set_ylabel("frequency error (MHz)")
    frequency_axis.legend(fontsize=7, loc="upper right")
    phase_axis.set_yscale("symlog", linthresh=1.0)
    phase_axis.set_ylabel("phase error (ps)")
    for axis in (frequency_axis, phase_axis):
        axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axis.grid(alpha=0.3)
    step_axis.set_ylim(0, len(runs))
    step_axis.set_yticks([len(runs) - row - 0.5 for row in range(len(runs))])
    step_axis.set_yticklabels([corner for corner, _, _ in runs])
    step_axis.set_xlabel("time from reset (us)")
    frequency_axis.set_title(textwrap.fill(label, 110), fontsize=8)

    # key to the step colors, in sequence order
    seen = {step for _, _, steps in runs for step in steps}
    handles = [patches.Patch(color=color, alpha=0.6, label=name) for step, (_, name, color) in STEPS.items()
               if step in seen]
    figure.legend(handles=handles, loc="lower center", ncol=4, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output)
    print(f"plot_lock: wrote {os.path.basename(output)} from {len(runs)} tables")


def plot_settling(errors, output, label):
    """Phase error of a loop bench settling run."""
    # read the per-cycle phase error
    table = np.loadtxt(errors, comments="#")
    if table.ndim != 2 or table.shape[1] < 3 or table.shape[0] < 10:
        sys.exit(f"plot_lock: {errors} is not a settling error table")
    time_us = (table[:, 0] - table[0, 0]) * 1e6
    error_ps = table[:, 1]

    # draw it
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time_us, error_ps, lw=1.0, color="tab:blue")
    axis.axhline(np.mean(error_ps[-128:]), color="grey", lw=0.6, ls="--")
    axis.set_xlabel("time from the first reference edge (us)")
    axis.set_ylabel("phase error (ps)")  # from the detector lock point estimated before the run
    axis.set_title(label, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_lock: wrote {os.path.basename(output)}")


def main():
    parser = argparse.ArgumentParser(description="plot the phase error of a loop settling run, or with --reset "
                                                 "the model's lock from reset at several corners")
    parser.add_argument("files", nargs="+", help="settling_errors.txt from a loop bench run folder, or with --reset "
                                                 "lock_from_reset.txt from each corner's model bench run folder, "
                                                 "then the PNG to write")
    parser.add_argument("--reset", action="store_true", help="plot lock_from_reset.txt tables")
    parser.add_argument("--label", required=True, help="run that made the data, printed on the plot")
    arguments = parser.parse_args()
    *inputs, output = arguments.files

    if arguments.reset:
        if not inputs:
            parser.error("give at least one lock_from_reset.txt before the PNG")
        try:
            plot_reset(inputs, output, arguments.label)
        except TableError as error:
            sys.exit(f"plot_lock: {error}")
    else:
        if len(inputs) != 1:
            parser.error("give settling_errors.txt and the PNG to write")
        plot_settling(inputs[0], output, arguments.label)


if __name__ == "__main__":
    main()
