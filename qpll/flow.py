# Figures of the logic's OpenROAD flow
import re

ROUTE_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"

NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def route_violations(metrics):
    """Routing and antenna violations left by the detailed router, from its metrics."""
    missing = [key for key in (ROUTE_ERRORS, ANTENNA_NETS) if key not in metrics]
    if missing:
        raise ValueError(f"the router's metrics lack {', '.join(missing)}")
    counts = [metrics[ROUTE_ERRORS], metrics[ANTENNA_NETS]]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise ValueError(f"the router's violation counts are not counts: {counts}")
    return sum(counts)


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the corner report holds {len(found)} lines of {what}, not one")
    return found[0]


def corner_report(text):
    """Slack, cells, area and power from one corner's run of flow/report.tcl."""
    power = _one(r"^Total\s+" + r"\s+".join([NUMBER] * 4), text, "total power")
    width, height = _one(r"^report: die_um " + NUMBER + " " + NUMBER + r"\s*$", text, "die size")
    return {
        "setup_slack_ns": float(_one(r"^worst slack max " + NUMBER + r"\s*$", text, "setup slack")),
        "hold_slack_ns": float(_one(r"^worst slack min " + NUMBER + r"\s*$", text, "hold slack")),
        "cells": int(_one(r"^report: cells (\d+)\s*$", text, "cells")),
        "cell_area_um2": float(_one(r"^report: cell_area_um2 " + NUMBER + r"\s*$", text, "cell area")),
        "die_area_um2": float(width) * float(height),
        "power_mw": float(power[3]) * 1e3,
    }


def worst(reports, key):
    """Smallest value of key over the corners' reports, and the corner that gives it."""
    if not reports:
        raise ValueError("no corner reports")
    corner = min(reports, key=lambda name: reports[name][key])
    return reports[corner][key], corner


TIME_UNITS_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}


def _declarations(text):
    """Identifier of each VCD signal and the bit names it carries, most significant first."""
    bits = {}
    for width, code, name, index in re.findall(
            r"^\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s*(\[\d+(?::\d+)?\])?\s*\$end", text, re.MULTILINE):
        if int(width) == 1:
            bits[code] = [f"{name}{index}"]
            continue
        if not index:
            index = f"[{int(width) - 1}:0]"
        high, low = (int(value) for value in index.strip("[]").split(":"))
        step = -1 if high >= low else 1
        bits[code] = [f"{name}[{bit}]" for bit in range(high, low + step, step)]
    if not bits:
        raise ValueError("the VCD declares no signals")
    return bits


def vcd_activity(text, period_ns):
    """Transitions between 0 and 1 of every bit of a VCD, per clock period, by net name."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise ValueError("the VCD has no timescale or no end of its definitions")
    unit_ps = int(scale.group(1)) * TIME_UNITS_PS[scale.group(2)]
    bits = _declarations(text)

    values = {}
    transitions = dict.fromkeys((name for names in bits.values() for name in names), 0)
    times = []
    body = text[text.index("$enddefinitions"):].split("\n")[1:]
    for line in (row.strip() for row in body):
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            times.append(int(line[1:]))
            continue
        if line[0] in "bB":
            vector, code = line[1:].split()
        elif line[0] in "01xXzZ":
            vector, code = line[0], line[1:]
        else:
            raise ValueError(f"the VCD holds a line that cannot be read: {line!r}")
        if code not in bits or not re.fullmatch(r"[01xXzZ]+", vector):
            raise ValueError(f"the VCD holds a change that cannot be read: {line!r}")
        names = bits[code]
        vector = vector.lower()
        padded = vector.rjust(len(names), "x" if vector[0] in "xz" else "0")[-len(names):]
        for name, new in zip(names, padded):
            if {values.get(name), new} == {"0", "1"}:
                transitions[name] += 1
            values[name] = new
    if len(times) < 2 or times[-1] <= times[0]:
        raise ValueError("the VCD spans no time")
    periods = (times[-1] - times[0]) * unit_ps / (period_ns * 1e3)
    return {name: count / periods for name, count in transitions.items()}
