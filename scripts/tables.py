#!/usr/bin/env python3
# Result tables from sign-off values

import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
BEGIN = re.compile(r"^<!-- results: begin(?: rows=(\S+))? -->$")
END = "<!-- results: end -->"
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "RTL"}


class TableError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    limit: str
    low: float = None
    high: float = None
    drawn: tuple = ()


@dataclass
class Value:
    row: str
    corner: str
    value: float
    unit: str
    run: str
    source: str


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = " " + spec["unit"] if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    return ""


def read_config(path):
    """Rows of a sign-off configuration and of the files that it includes, in file order.

    Each row also names the drawn cells that its bench simulates from their layout.
    """
    rows, benches, drawn = _read_config(path, set())
    for row in rows.values():
        bench = row.figure.partition(".")[0]
        row.drawn = tuple(sorted(set(benches.get(bench, ())) & drawn))
    return rows


def _read_config(path, seen):
    path = Path(path)
    if path.resolve() in seen:
        return {}, {}, set()
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"can't read {path}: {error}") from error
    rows, benches, drawn = {}, {}, set()
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_benches, more_drawn = _read_config(ROOT / name if not Path(name).is_absolute() else name, seen)
        rows.update(more_rows)
        benches.update(more_benches)
        drawn |= more_drawn
    for spec in data.get("spec", []):
        rows[spec["name"]] = Row(spec["name"], spec.get("figure", ""), spec.get("about", spec["name"]),
                                 spec.get("unit", ""), limit_text(spec), spec.get("min"), spec.get("max"))
    for bench in data.get("bench", []):
        cells = bench.get("cell", [])
        benches[bench["name"]] = [cells] if isinstance(cells, str) else list(cells)
    library = data.get("library", {})
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    drawn |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return rows, benches, drawn


def source_of(row, netlist):
    """Where a figure comes from: the model, the RTL, the logic's routed layout, a schematic, an extracted layout,
    or a mix."""
    extracted = f", {', '.join(row.drawn)} extracted" if row.drawn else ""
    if row.figure.startswith("model."):
        return "model" + extracted
    if row.figure.startswith("flow."):
        return "routed layout of the logic"
    if netlist == "schematic" and extracted:
        return "schematic" + extracted
    return SOURCES[netlist]


def run_name(path):
    """The run that left a values.csv, from its folder (build/signoff/NAME/spec/values.csv), or else that folder."""
    folder = Path(path).resolve().parent.parent
    if folder.parent.name != "signoff":
        try:
            return str(folder.relative_to(ROOT))
        except ValueError:
            return str(folder)
    config, _, bench = folder.name.partition(".sim.")
    return f"signoff sim {bench}" if bench else f"signoff run {config}"


def read_values(path, rows, commit=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"can't read {path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the first line must be {','.join(COLUMNS)}")
    run = run_name(path) + (f" at {commit}" if commit else "")
    values = []
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}:{number_}: {len(line)} fields, {len(COLUMNS)} expected")
        row, corner, value, unit, netlist = line
        if row not in rows:
            raise TableError(f"{path}:{number_}: no row {row} in the configuration")
        try:
            figure = float(value)
        except ValueError as error:
            raise TableError(f"{path}:{number_}: value {value!r} is not a number") from error
        if netlist not in SOURCES:
            raise TableError(f"{path}:{number_}: netlist {netlist!r} is none of {', '.join(SOURCES)}")
        values.append(Value(row, corner, figure, unit, run, source_of(rows[row], netlist)))
    return values


def render(values, rows, patterns=None):
    """A Markdown table of the values whose rows match the patterns, in the configuration's order."""
    order = list(rows)
    chosen = [value for value in values
              if not patterns or any(fnmatch.fnmatchcase(value.row, pattern) for pattern in patterns)]
    chosen.sort(key=lambda value: order.index(value.row))
    lines = ["| row | figure | corner | value | limit | run | from |", "|---|---|---|---|---|---|---|"]
    for value in chosen:
        row = rows[value.row]
        shown = f"{number(value.value)} {value.unit}".strip()
        lines.append(f"| `{row.name}` | {row.about} | {value.corner} | {shown} | {row.limit} | `{value.run}` | {value.source} |")
    if len(lines) == 2:
        raise TableError("no figure matches " + ",".join(patterns or ["*"]))
    return lines


def rewrite(path, values, rows):
    """Replace the table between every pair of markers in a document. Returns the number of tables."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise TableError(f"can't read {path}: {error}") from error
    result, count, index = [], 0, 0
    while index < len(lines):
        found = BEGIN.match(lines[index].strip())
        result.append(lines[index])
        index += 1
        if not found:
            if lines[index - 1].strip() == END:
                raise TableError(f"{path}:{index}: end marker without a begin marker")
            continue
        end = next((position for position in range(index, len(lines)) if lines[position].strip() == END), None)
        if end is None:
            raise TableError(f"{path}:{index}: begin marker without an end marker")
        patterns = found[1].split(",") if found[1] else None
        result += [""] + render(values, rows, patterns) + ["", lines[end]]
        index = end + 1
        count += 1
    if not count:
        raise TableError(f"{path}: no marker {END.replace('end', 'begin')}")
    path.write_text("\n".join(result))
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="rewrite the result tables of the documents from sign-off's values.csv")
    parser.add_argument("values", nargs="+", help="values.csv files, later ones after earlier ones")
    parser.add_argument("--config", nargs="+", default=[str(ROOT / "signoff" / "qpll.toml")],
                        help="configurations whose rows the values hold")
    parser.add_argument("--docs", nargs="+", default=[str(ROOT / "README.md"), str(ROOT / "doc" / "datasheet.md")])
    parser.add_argument("--commit", help="the commit that the runs were made at")
    args = parser.parse_args(argv)
    try:
        rows = {}
        for path in args.config:
            rows.update(read_config(path))
        values = []
        for path in args.values:
            found = read_values(path, rows, args.commit)
            print(f"tables: {len(found)} figures from {path}", flush=True)
            values += found
        if not values:
            raise TableError("the values files hold no figure")
        for path in args.docs:
            count = rewrite(path, values, rows)
            print(f"tables: rewrote {count} table(s) in {path}", flush=True)
    except TableError as error:
        print(f"tables: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
