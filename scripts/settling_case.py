#!/usr/bin/env python3
# Settling run extract for the model tests
import argparse
import os
import re
import sys

import numpy as np

FIGURES = {"k_prop": ("k_prop_mhz_per_v", 1e6), "pole": ("pole_mhz", 1e6), "kick": ("kick_ps", 1e-12),
           "bank": ("bank", 1)}


def conditions(log):
    """The model's conditions as the loop bench hands them over, from its printed log."""
    printed = dict(re.findall(r"^(\w+) = ([-+\d.eE]+)$", log, re.M))
    values = {}
    for name, (figure, scale) in FIGURES.items():
        if figure not in printed:
            sys.exit(f"settling_case: the log prints no {figure}")
        values[name] = float(printed[figure]) * scale
    values["bank"] = int(values["bank"])
    found = re.search(r"preset code ([\d.]+), K_prop [\d.]+ MHz/V .*?slope ([-\d.]+) MHz/V", log)
    ends = re.search(r"^dac: ([\d.]+) V at code 0 to ([\d.]+) V at code 255", log, re.M)
    if not found or not ends:
        sys.exit("settling_case: the log lacks the preset line or the DAC range")
    values["integral"] = float(found.group(1))
    values["slope"] = float(found.group(2)) * 1e6
    values["dac_step"] = (float(ends.group(2)) - float(ends.group(1))) / 255
    shares = re.findall(r"^settling: kick [\d.]+ ps a decision at setting (\d), by reference cycle ([-\d. ]+)$",
                        log, re.M)
    for setting, text in shares:
        values[f"kick_shares_{setting}"] = " ".join(f"{float(share) * 1e-12:.4e}" for share in text.split())
    return values


def main():
    parser = argparse.ArgumentParser(description="Write a test case from a loop bench folder's settling run.")
    parser.add_argument("folder", help="loop bench folder with command.log and settling_errors.txt")
    parser.add_argument("source", help="which run this was, for the case's first line")
    parser.add_argument("output")
    parser.add_argument("--edges", type=int, default=100)
    parser.add_argument("--errors", help="phase errors (ps) of a rerun of the same settling deck, one an edge")
    arguments = parser.parse_args()

    print(f"settling_case: reading {arguments.folder}", flush=True)
    with open(os.path.join(arguments.folder, "command.log")) as handle:
        values = conditions(handle.read())
    table = np.loadtxt(os.path.join(arguments.folder, "settling_errors.txt"), ndmin=2)
    if table.shape[0] < arguments.edges or table.shape[1] != 4:
        sys.exit(f"settling_case: settling_errors.txt holds a {table.shape} table")
    if arguments.errors:
        rerun = np.loadtxt(arguments.errors, ndmin=1)
        if rerun.size < arguments.edges or not np.all(np.isfinite(rerun)):
            sys.exit(f"settling_case: {arguments.errors} holds {rerun.size} errors, {arguments.edges} needed")
        # the rerun's decisions are not kept, so only its errors replace the first run's
        table = table[:arguments.edges].copy()
        table[:, 1] = rerun[:arguments.edges]
        table[:, 2] = -1

    with open(arguments.output, "w") as handle:
        handle.write(f"# {arguments.source}, written by scripts/settling_case.py\n")
        for name, value in values.items():
            handle.write(f"{name} = {value}\n")
        handle.write("# phase error (ps, fb late positive) and decision at each reference edge from the step\n")
        for error, decision in table[:arguments.edges, 1:3]:
            handle.write(f"{error:.4f} {int(decision)}\n")
    print(f"settling_case: {arguments.output} holds {arguments.edges} edges", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
