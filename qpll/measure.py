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


def read_raw(path):
    """Read a binary ngspice raw file of one real plot: {vector name: values}."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path} has no variable or point count") from error
    if fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path} is not a real plot")
    start = header.index("Variables:") + 1 if "Variables:" in header else -1
    rows = [line.split() for line in header[start:start + count]] if start > 0 else []
    if len(rows) != count or any(len(row) < 3 for row in rows):
        raise MeasureError(f"{path} lists fewer than {count} variables")
    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    if body.size != count * points or points < 1:
        raise MeasureError(f"{path} holds {body.size} values, {count * points} expected")
    table = body.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {row[1]: table[:, index] for index, row in enumerate(rows)}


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


def lock_verdict(errors, decisions, hold, bound, drift_limit, sum_limit):
    """Whether the last hold cycles of a run read as lock.

    Every error must lie within bound of their mean, the straight-line drift over
    the hold must stay below drift_limit, both decision values must be there and
    their sum (+1 for a 1, -1 for a 0) must stay within sum_limit. Returns a dict
    with settled, the reasons it is not, index (first cycle of the final stretch
    within bound), drift and balance.
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if hold < 2:
        raise MeasureError(f"a hold of {hold} cycles can't show a drift")
    if errors.ndim != 1 or decisions.shape != errors.shape:
        raise MeasureError(f"{errors.size} phase errors and {decisions.size} decisions do not pair")
    if errors.size < hold:
        raise MeasureError(f"{errors.size} cycles, fewer than the {hold} that lock must hold")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not a number")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    settled, index = settling(errors, hold, bound)
    held = errors[-hold:]
    drift = float(np.polyfit(np.arange(hold), held, 1)[0] * (hold - 1))
    ones = int(np.count_nonzero(decisions[-hold:]))
    balance = 2 * ones - hold
    reasons = []
    if not settled:
        reasons.append(f"an error lies more than {bound * 1e12:.2f} ps from the final mean within the hold")
    if abs(drift) >= drift_limit:
        reasons.append(f"the phase drifts {drift * 1e12:.2f} ps over the hold")
    if ones in (0, hold):
        reasons.append(f"every decision in the hold is {int(ones == hold)}")
    if abs(balance) > sum_limit:
        reasons.append(f"the decision sum {balance} is beyond +-{sum_limit}")
    return {"settled": not reasons, "reasons": reasons, "index": index, "drift": drift, "balance": balance}


def kick_packet(packets, decisions, selected, spread, depth=24, ratios=np.arange(0.0, 0.951, 0.01)):
    """Shares of one proportional packet, the first spread cycles from its decision and then a geometric tail.

    packets[k] is the phase that the proportional path added between decisions k
    and k + 1 (seconds, positive when the oscillator gained phase). Each cycle is
    fitted as the sum of a[l] s[k - l] plus a constant, with s = +1 for a 0 (fb late,
    speed up) and -1 for a 1, where a[l] for l from spread - 1 on is a[spread - 1]
    r^(l - spread + 1): the leak carries a packet on and loses a share each cycle.
    Decisions before the first cycle count as none. The tail ratio r is the one of
    ratios with the least residual. Returns the spread shares, r and the constant,
    the phase that the path adds in a cycle with no net push (its rest off the
    oscillator's); packet_total gives the kick, positive when the packets push the
    right way. selected marks the cycles whose packets and history, depth cycles
    back, belong to the setting.
    """
    packets = np.asarray(packets, dtype=float)
    decisions = np.asarray(decisions)
    selected = np.asarray(selected, dtype=bool)
    if not packets.shape == decisions.shape == selected.shape or packets.ndim != 1:
        raise MeasureError("packets, decisions and the selection must be equal arrays")
    if not np.all(np.isfinite(packets)) or not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("a packet is not a number or a decision is neither 0 nor 1")
    if not 1 <= spread <= depth:
        raise MeasureError(f"a packet must spread over 1 to {depth} cycles before its tail, not {spread}")

    # rows whose history lies within the selection or before the run
    pushes = np.where(decisions == 0, 1.0, -1.0)
    usable = selected.copy()
    for lag in range(1, depth):
        usable[lag:] &= selected[:-lag]
    rows = np.nonzero(usable)[0]
    if rows.size < 4 * spread or len(set(pushes[rows])) < 2:
        raise MeasureError(f"{rows.size} selected cycles without both decisions, too few to fit a kick")
    history = np.column_stack([np.where(rows - lag >= 0, pushes[np.maximum(rows - lag, 0)], 0.0)
                               for lag in range(depth)])

    # least residual over the tail ratios
    best = None
    for ratio in ratios:
        tail = history[:, spread - 1:] @ ratio ** np.arange(depth - spread + 1)
        design = np.column_stack([history[:, :spread - 1], tail, np.ones(rows.size)])
        fit, _, rank, _ = np.linalg.lstsq(design, packets[rows], rcond=None)
        if rank < design.shape[1]:
            raise MeasureError("the decisions in the selected cycles can't separate the shares of a packet")
        residual = float(np.sum((design @ fit - packets[rows]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, [float(share) for share in fit[:spread]], float(ratio), float(fit[-1]))
    return best[1], best[2], best[3]


def packet_total(shares, ratio):
    """Whole phase of one packet: its listed shares and the geometric tail after the last."""
    if not shares or not 0 <= ratio < 1:
        raise MeasureError(f"a packet needs shares and a tail ratio in 0 to 1, got {shares!r} and {ratio!r}")
    return float(sum(shares[:-1]) + shares[-1] / (1 - ratio))


def packet_series(shares, ratio, length):
    """Shares of one packet in each of length cycles from its decision, the tail included."""
    packet_total(shares, ratio)
    return [shares[lag] if lag < len(shares) else shares[-1] * ratio ** (lag - len(shares) + 1)
            for lag in range(length)]


def expected_correction(decisions, first, shares):
    """Phase error change at the last of len(decisions) + 1 edges from the packets from edge first on.

    decisions[k] is the decision at edge k. A 1 (fb early) asks for a lower frequency,
    so its packet raises the phase error by shares[l] in the l-th cycle after it.
    """
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    if not 0 <= first < decisions.size:
        raise MeasureError(f"the first packet at edge {first} is outside {decisions.size} decisions")
    total = 0.0
    for edge in range(first, decisions.size):
        done = sum(shares[:decisions.size - edge])
        total += done if decisions[edge] else -done
    return total


def settle_level(time, values, start, tau, grid=1e-9):
    """Level that a waveform approaches, fitted as a + b exp(-(t - start) / tau) from start to its end.

    The waveform is read on an even grid, so that the solver's time steps do not weight the fit.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError("a waveform needs equal, finite time and value arrays")
    if not tau > 0 or not time[0] <= start < time[-1] - 10 * grid:
        raise MeasureError(f"a time constant of {tau} s from {start:.4g} s can't be fitted to this run")
    points = np.arange(start, time[-1], grid)
    design = np.column_stack([np.ones(points.size), np.exp(-(points - start) / tau)])
    fit, _, _, _ = np.linalg.lstsq(design, np.interp(points, time, values), rcond=None)
    return float(fit[0])


def mean_between(time, values, start, stop):
    """Time-weighted mean of a waveform from start to stop, its points joined by straight lines."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError("a waveform needs equal, finite time and value arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s is not a span inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def walk_rate(errors):
    """Straight-line drift of a phase error a reference edge, fitted over every edge given."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise MeasureError("a walk needs three or more finite phase errors")
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def model_difference(measured, modelled, count, step):
    """Largest |measured - modelled| phase error over the first count cycles, in % of step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or modelled.ndim != 1 or min(measured.size, modelled.size) < count:
        raise MeasureError(f"{measured.size} measured and {modelled.size} modelled errors, {count} needed of each")
    if not np.all(np.isfinite(measured[:count])) or not np.all(np.isfinite(modelled[:count])):
        raise MeasureError("a phase error is not a number")
    if not step > 0:
        raise MeasureError(f"a step of {step} can't scale the difference")
    return float(100 * np.max(np.abs(measured[:count] - modelled[:count])) / step)


def packet_cycles(time, closed, twin_time, twin, edges, share=0.3):
    """Cycles between successive edges in which closed parts from twin by a packet.

    A cycle holds a packet when the largest |closed - twin| in it reaches share of
    the largest in any cycle.
    """
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the edges do not lie inside the run")
    apart = np.abs(np.asarray(closed, dtype=float) - np.interp(time, twin_time, twin))
    peaks = np.array([np.max(apart[(time >= start) & (time < end)], initial=0.0)
                      for start, end in zip(edges[:-1], edges[1:])])
    if not np.max(peaks) > 0:
        raise MeasureError("the closed run never parts from its twin")
    return peaks >= share * np.max(peaks)


def cycle_counts(osc_edges, ref_edges):
    """Whole oscillator cycles in each interval between successive ref edges.

    The oscillator's phase at each ref edge is interpolated between its edges, so an
    oscillator edge that lies close to a ref edge and drifts across it does not add a
    cycle to one interval.
    """
    osc_edges = np.asarray(osc_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two ref edges")
    if osc_edges.size < 2 or osc_edges[0] > ref_edges[0] or osc_edges[-1] < ref_edges[-1]:
        raise MeasureError("the oscillator edges do not span the ref edges")
    phase = np.interp(ref_edges, osc_edges, np.arange(osc_edges.size))
    return np.rint(np.diff(phase)).astype(int)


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


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from the rising crossings from start to stop."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _finite_pair(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def cycle_peaks(time, value, start=None):
    """Positive and negative peak of a differential output over each of its cycles after start.

    A cycle runs from one rising zero crossing to the next. An output with fewer than
    two rising crossings after start is taken as one span to the end of the run, so
    an oscillator that has stopped reads as a small swing rather than as no figure.
    A peak on the wrong side of zero counts as no swing. Returns two arrays in volts.
    """
    time, value = _finite_pair(time, value)
    if start is None:
        start = time[0]
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples after {start:.6g} s")
    edges = crossings(time, value, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size >= 2:
        parts = [value[(time >= now) & (time < after)] for now, after in zip(edges[:-1], edges[1:])]
    else:
        parts = [value[inside]]
    if any(part.size == 0 for part in parts):
        raise MeasureError("a cycle holds no sample")
    positive = np.array([max(0.0, float(np.max(part))) for part in parts])
    negative = np.array([max(0.0, -float(np.min(part))) for part in parts])
    return positive, negative


def smallest_swing(time, outputs, start=None):
    """Smallest cycle peak of any differential output in outputs, in either polarity.

    outputs maps a name to its differential voltage. Returns (volts, name, sign),
    with sign "+" for a positive peak and "-" for a negative one.
    """
    if not outputs:
        raise MeasureError("no output to measure")
    found = []
    for name, value in outputs.items():
        positive, negative = cycle_peaks(time, value, start)
        found.append((float(np.min(positive)), name, "+"))
        found.append((float(np.min(negative)), name, "-"))
    return min(found, key=lambda item: item[0])


def schmitt_rises(time, value, low, high):
    """Times at which value reaches high after it was last at or below low, interpolated at high."""
    time, value = _finite_pair(time, value)
    if not low < high:
        raise MeasureError(f"the low threshold {low:g} must lie below the high one {high:g}")
    state = np.where(value >= high, 1, np.where(value <= low, 0, -1))
    known = np.where(state >= 0, np.arange(state.size), -1)
    last = np.maximum.accumulate(known)
    held = np.where(last >= 0, state[np.maximum(last, 0)], -1)
    index = np.nonzero((held[:-1] == 0) & (held[1:] == 1))[0]
    first, second = value[index], value[index + 1]
    share = (high - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def divider_edges(time, tank, divided, low, high, start=None, minimum_cycles=8):
    """Rising edges of a divider output over whole cycles of its differential input.

    The cycles run from the first to the last rising zero crossing of tank after
    start, and the divider's edges are counted with hysteresis between low and high
    within them. Returns (divider edges, tank cycles).
    """
    time, tank = _finite_pair(time, tank)
    time, divided = _finite_pair(time, divided)
    edges = crossings(time, tank, 0.0, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise MeasureError(f"the tank has {max(edges.size - 1, 0)} cycles, {minimum_cycles} needed to judge a divider")
    rises = schmitt_rises(time, divided, low, high)
    counted = np.count_nonzero((rises >= edges[0]) & (rises < edges[-1]))
    return int(counted), int(edges.size - 1)


def halves(divider_count, tank_cycles, tolerance=1):
    """1 when a divider gave half as many rising edges as its input cycles, within tolerance edges, else 0."""
    if tank_cycles < 1 or divider_count < 0:
        raise MeasureError(f"{divider_count} divider edges over {tank_cycles} tank cycles can't be judged")
    return int(abs(divider_count - 0.5 * tank_cycles) <= tolerance)
