# Loop measurements
import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file with one (time, value) column pair per vector."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    width = 2 * len(names)
    try:
        table = np.array([[float(cell) for cell in row] for row in lines])
    except ValueError as error:
        raise MeasureError(f"{path} has a row that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != width:
        raise MeasureError(f"{path} has {table.shape[-1]} columns, {width} expected for {names}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has time that does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    first, second = value[index], value[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges, period):
    """fb edge time minus ref edge time for every ref edge, positive when fb lags."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to pair")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no fb edge within half a period of the ref edge at {edge:.6g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def settling(errors, hold, bound):
    """First cycle from which every |error - final mean| stays within bound to the end.

    Returns (settled, index). settled is true only when that stretch is at least
    hold cycles long, so a run that ends before it has held is not settled.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < hold:
        raise MeasureError(f"{errors.size} cycles, fewer than the {hold} that lock must hold")
    centre = float(np.mean(errors[-hold:]))
    outside = np.nonzero(np.abs(errors - centre) > bound)[0]
    index = 0 if outside.size == 0 else int(outside[-1]) + 1
    return errors.size - index >= hold, index


def cycle_counts(osc_edges, ref_edges):
    """Oscillator edges in each interval between successive ref edges."""
    osc_edges = np.asarray(osc_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two ref edges")
    if osc_edges.size == 0 or osc_edges[0] > ref_edges[0] or osc_edges[-1] < ref_edges[-1]:
        raise MeasureError("the oscillator edges do not span the ref edges")
    left = np.searchsorted(osc_edges, ref_edges[:-1], side="left")
    right = np.searchsorted(osc_edges, ref_edges[1:], side="left")
    return right - left


def correction(closed, twin, open_cycles, resolution):
    """Sign of the phase correction after the loop closes, against a twin run left open.

    closed and twin hold one phase error a reference cycle from two runs of the same
    deck that differ only in the kick, written after open_cycles in closed and never in
    twin. Up to the closing the two must agree; the difference at the last cycle is
    the correction. Returns +1 when it opposes the error at closing (the right sign),
    -1 when it follows it, and 0 when it is smaller than resolution.
    """
    closed = np.asarray(closed, dtype=float)
    twin = np.asarray(twin, dtype=float)
    if closed.shape != twin.shape:
        raise MeasureError(f"the closed run has {closed.size} cycles and its twin {twin.size}")
    if open_cycles < 1 or closed.size < open_cycles + 2:
        raise MeasureError("need one open cycle or more and two closed ones or more")
    if not np.all(np.isfinite(closed)) or not np.all(np.isfinite(twin)):
        raise MeasureError("a phase error is not a number")
    apart = np.max(np.abs(closed[: open_cycles + 1] - twin[: open_cycles + 1]))
    if apart >= resolution:
        raise MeasureError(f"the runs part by {apart * 1e12:.3f} ps before the loop closes")
    closing = closed[open_cycles]
    if abs(closing) < resolution:
        raise MeasureError("the phase error at closing is below the resolution, so no sign can be judged")
    moved = closed[-1] - twin[-1]
    if abs(moved) < resolution:
        return 0
    return 1 if math.copysign(1.0, moved) != math.copysign(1.0, closing) else -1


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop]; ngspice gives source current as negative."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is not inside the run")
    grid = np.linspace(start, stop, 20001)
    drawn = -np.interp(grid, time, current)
    return float(vdd * np.trapezoid(drawn, grid) / (stop - start))


def frequency(time, value, level, start=None):
    """Mean frequency from rising crossings after start."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])
