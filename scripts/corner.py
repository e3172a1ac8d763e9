#!/usr/bin/env python3
# Corner file for a development deck

import argparse
import csv
import os
import re
import sys
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "benches" / "corner" / "corners.csv"


class CornerError(RuntimeError):
    pass


def read_table(path=TABLE):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    table = {}
    for row in rows:
        try:
            table[row["name"]] = {
                "process": row["process"],
                "vdd": float(row["vdd"]),
                "temp": float(row["temp"]),
                "passives": row["passives"],
            }
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: bad row {row}") from error
        if row["passives"] not in ("typical", "low", "high"):
            raise CornerError(f"{path}: passives of {row['name']} must be typical, low or high")
    return table


def section(library, name):
    """Yield the model cards of one section of the kit's library, with whole paths."""
    text = library.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise CornerError(f"{library} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, passives, kit=None):
    kit = Path(kit or os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = kit / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise CornerError(f"no model library at {library}")
    text = "\n".join(section(library, process))

    # The kit pairs its R and C corners with typical transistors only, so they are swapped in here.
    if passives != "typical":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise CornerError(f"section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text


def number(value):
    return f"{value:g}"


def write(name, output, temp=None, vdd=None, kit=None, table=TABLE):
    corners = read_table(table)
    if name not in corners:
        raise CornerError(f"unknown corner {name} (one of {', '.join(corners)})")
    corner = dict(corners[name])
    if temp is not None:
        corner["temp"] = temp
    if vdd is not None:
        corner["vdd"] = vdd
    lines = [
        f"* corner {name}: {corner['process']}, {number(corner['vdd'])} V, {number(corner['temp'])} C, "
        f"{corner['passives']} R and C",
        models(corner["process"], corner["passives"], kit),
        ".option seed=1",
        f".temp {number(corner['temp'])}",
        f".param vdd={number(corner['vdd'])} vsup={number(corner['vdd'])} tempc={number(corner['temp'])}",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the corner file that a development deck includes")
    parser.add_argument("corner")
    parser.add_argument("output")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    try:
        corner = write(args.corner, args.output, args.temp, args.vdd)
    except (CornerError, OSError) as error:
        print(f"corner: {error}", file=sys.stderr)
        return 1
    print(f"corner: {args.corner} ({corner['process']}, {number(corner['vdd'])} V, "
          f"{number(corner['temp'])} C, {corner['passives']} R and C) -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
