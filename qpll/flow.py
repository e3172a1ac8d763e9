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



def annotated_pins(text):
    """Pins whose switching activity read_vcd took from a simulation, from its one line of report."""
    return int(_one(r"^Annotated (\d+) pin activities\.\s*$", text, "annotated pins"))
