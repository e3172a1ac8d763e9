#!/usr/bin/env python3
# Development deck runner

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import corner as corners  # noqa: E402
from qpll import cpu, spice  # noqa: E402

FAILED = re.compile(r"^(\S+:\s*)?FAIL\b", re.MULTILINE)
MEASURE_NOTE = re.compile(r"^(error: measure .*|\s*\S+\s*(=\s*)?failed.*)$", re.MULTILINE | re.IGNORECASE)
CHATTER = re.compile(
    r"^\s*(Reference value|No\. of Data Rows|Circuit:|option SCALE|Doing analysis|Using (SPARSE|KLU)|"
    r"Reset re-loads|Note:|Warning|Error: measure|binary raw|Total|Initial Transient|Transient|"
    r"Index|-{4}|\*{5}|Trying|Supplies|Starting|Gmin|Source|Operating|Node|Device|Model|ngspice|"
    r"Simulation|Temperature|Run|\S+\s+[-+]?[0-9.]+(e[-+]?[0-9]+)?\s*$)", re.IGNORECASE)
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def folder_name(corner, temp=None, vdd=None):
    name = corner
    if temp is not None:
        name += f"_t{temp:g}"
    if vdd is not None:
        name += f"_v{vdd:g}"
    return name


def prepare(deck, corner, out, temp=None, vdd=None, copies=()):
    folder = Path(out) / deck / folder_name(corner, temp, vdd)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # write the corner, the cell library and the start-up file
    settings = corners.write(corner, folder / "corner.spice", temp, vdd)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / "stdcells.spice").write_text(f"* standard cells\n.include {kit}/{STDCELLS}\n")
    (folder / ".spiceinit").write_text(spice.SPICEINIT + f"set corner = {corner}\n")

    # copy what the deck reads from its run folder
    for path in copies:
        shutil.copy(path, folder)
    return folder, settings


def blob(path):
    """The object name that git gives the file's content."""
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()


def sources(deck):
    """The deck and every file that it includes by a relative path, in include order."""
    found, pending = [], [Path(deck)]
    while pending:
        path = pending.pop(0).resolve()
        if path in found or not path.is_file():
            continue
        found.append(path)
        for words in (line.split() for line in path.read_text().splitlines()):
            if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
                pending.append(path.parent / words[1])
    return found


def figures(text, count=40):
    """The last lines that the deck itself printed, without the simulator's own messages."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip() and not CHATTER.search(line)]
    return lines[-count:]


def check(text, name):
    """Raise on a simulator error. A failed measure is the deck's own to judge, so it is let through."""
    spice.check_log(MEASURE_NOTE.sub("", text), name)


def run(deck, corner, out, temp=None, vdd=None, copies=()):
    source = ROOT / "benches" / f"{deck}.sp"
    if not source.is_file():
        raise spice.SimulationError(f"no deck {source}")
    folder, settings = prepare(deck, corner, out, temp, vdd, copies)
    log = folder / f"{deck}.log"

    # record what was simulated, so that a result can name its commit
    lines = [f"{blob(path)} {path.relative_to(ROOT)}" for path in sources(source) if ROOT in path.parents]
    (folder / "sources.txt").write_text("\n".join(lines) + "\n")
    print(f"dev: {deck} at {corner} ({settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C, "
          f"{settings['passives']} R and C) in {folder}", flush=True)

    # run the deck from its folder, so that it finds corner.spice there
    start = cpu.child_seconds()
    started = time.time()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(source)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    print(f"dev: {deck} took {time.time() - started:.0f} s", flush=True)
    minutes = cpu.report(deck, start)

    for line in figures(text):
        print(line, flush=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"{deck}: ngspice exit {result.returncode}; see {log}")
    check(text, f"{deck} ({log})")
    if FAILED.search(text):
        raise spice.SimulationError(f"{deck}: the deck reports a failure; see {log}")
    return text, minutes


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a development deck at a corner")
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "dev"))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--copy", action="append", default=[], help="a file that the deck reads from its folder")
    parser.add_argument("--summary", help="a file to append the outcome to")
    args = parser.parse_args(argv)
    outcome, start = "passed", cpu.child_seconds()
    try:
        run(args.deck, args.corner, args.out, args.temp, args.vdd, args.copy)
    except (corners.CornerError, spice.SimulationError, OSError) as error:
        print(f"dev: FAILED: {error}", flush=True)
        outcome = f"failed: {error}"
    else:
        print(f"dev: {args.deck} at {args.corner} passed", flush=True)

    # record the outcome for the crossing runs
    if args.summary:
        with open(args.summary, "a") as stream:
            minutes = (cpu.child_seconds() - start) / 60
            stream.write(f"{args.deck},{folder_name(args.corner, args.temp, args.vdd)},{minutes:.2f},{outcome}\n")
    return 0 if outcome == "passed" else 1


if __name__ == "__main__":
    sys.exit(main())
