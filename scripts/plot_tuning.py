#!/usr/bin/env python3
# QVCO tuning curves
import argparse
import importlib.util
import os
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from qpll import corner  # noqa: E402

SPEC = importlib.util.spec_from_file_location("qvco_bench", os.path.join(ROOT, "benches", "qvco.py"))
qvco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(qvco)

POINTS = 4
STEPS = 50


def main():
    parser = argparse.ArgumentParser(description="simulate and plot frequency against v_int for every band and bank code")
    parser.add_argument("run", help="folder of a qvco bench run at tt (holds header.spice and cells.spice)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="run that made the data, printed on the plot")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of an earlier call, simulate nothing")
    arguments = parser.parse_args()

    # set up the corner from the bench run
    folder = os.path.abspath(arguments.run)
    for name in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            sys.exit(f"plot_tuning: {folder} holds no {name}")
    cells = corner.simulation_netlist(os.path.join(folder, "cells.spice"), os.path.join(folder, "tuning"))
    env = corner.Corner(name="tt", vdd=arguments.vdd, temp=27.0, header=os.path.join(folder, "header.spice"),
                        netlist=cells, folder=os.path.join(folder, "tuning"), root=ROOT)

    # list every band, code and tuning point
    low, high = qvco.dac_ends(env.vdd)
    volts = np.linspace(low, high, POINTS)
    points = []
    for band_name, (band, channel) in qvco.CHANNELS.items():
        for code in range(qvco.CODES):
            for index, v_int in enumerate(volts):
                points.append(qvco.Point(f"{band_name}_code{code}_v{index}", band, code, v_int, STEPS,
                                         qvco.RANGE_STOP, qvco.RANGE_WINDOW, channel))

    # simulate two at a time, or read what an earlier call left
    print(f"plot_tuning: {len(points)} runs", flush=True)
    simulate = qvco.waveforms if arguments.reuse else qvco.simulate
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda point: simulate(env, point), points))
    frequency = {}
    for point, (time, i_diff, q_diff) in zip(points, runs):
        flag, reason = qvco.intended_mode(time, i_diff, q_diff)
        if not flag:
            sys.exit(f"plot_tuning: {point.name}: {reason}")
        frequency[point.name] = qvco.tank_frequency(time, i_diff)
        print(f"plot_tuning: {point.name}: {frequency[point.name] / 1e9:.4f} GHz", flush=True)

    # draw both bands
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.9), dpi=100, sharey=False)
    for axis, (band_name, (band, channel)) in zip(axes, qvco.CHANNELS.items()):
        for code in range(qvco.CODES):
            curve = [frequency[f"{band_name}_code{code}_v{index}"] / 1e9 for index in range(POINTS)]
            axis.plot(volts, curve, marker="o", ms=3, lw=1.0, label=f"code {code}")
        axis.axhline(channel / 1e9, color="grey", lw=0.8, ls="--")
        axis.set_xlabel("v_int (V)")
        axis.set_ylabel("frequency (GHz)")
        axis.set_title(f"{channel / 1e9:g} GHz band", fontsize=9)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, ncol=2)
    figure.suptitle(textwrap.fill(arguments.label, 120), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_tuning: wrote {os.path.basename(arguments.output)}", flush=True)


if __name__ == "__main__":
    main()
