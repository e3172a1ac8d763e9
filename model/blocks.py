# Block measurements for the model
import math
import re

import numpy as np

from model import plant
from qpll import netlist

PASSIVE_MODELS = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_mim", "sky130_fd_pr__cap_var")
TANK = re.compile(r"^d_[iq]_[pn]$")
BOUNDARY = {"vdd", "vss", "tank"}


class BlockError(ValueError):
    """A block simulation that can't give the figure asked for."""


def varactor_network(core_path):
    """Subcircuit control_load: the passives of qvco_core reached from v_int and v_prop.

    The tank nets become one node, tank, so that a deck can hold them at their DC level
    without the core's transistors, which cost most of the run time of a load.
    """
    devices = []
    with open(core_path) as handle:
        for line in handle:
            body = line.split("$")[0].split()
            if not body or not body[0].upper().startswith("X"):
                continue
            models = [index for index, word in enumerate(body) if word.startswith(PASSIVE_MODELS)]
            if not models:
                continue
            nets = ["tank" if TANK.match(net) else net for net in body[1:models[0]]]
            devices.append((body[0], nets, body[models[0]:]))
    kept = {}
    reached = {"v_int", "v_prop"}
    growing = True
    while growing:
        growing = False
        for name, nets, rest in devices:
            if name not in kept and reached.intersection(nets):
                kept[name] = (nets, rest)
                new = {net for net in nets if net not in BOUNDARY} - reached
                if new:
                    reached |= new
                    growing = True
    if not any("cap_var" in " ".join(rest) for nets, rest in kept.values()):
        raise BlockError(f"{core_path} has no varactor on v_int or v_prop")
    lines = [".subckt control_load v_int v_prop tank vdd vss"]
    lines += [" ".join([name] + nets + rest) for name, (nets, rest) in kept.items()]
    return netlist.merge_varactors("\n".join(lines + [".ends control_load"]) + "\n")[0]


def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def trap_correction(steps_per_cycle):
    """Factor that removes the frequency error of the trapezoidal rule on an LC tank.

    The rule stretches the period of a resonator by (w h)^2 / 12 at step h, about 0.2 %
    at 40 steps a cycle, so a run at that step reads the tank that much slow.
    """
    return 1 + (2 * math.pi / steps_per_cycle) ** 2 / 12


def cycle_frequencies(crossings):
    """Frequency of each cycle between successive crossings, at the middle of that cycle."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 3:
        raise BlockError("fewer than three crossings")
    periods = np.diff(crossings)
    return 0.5 * (crossings[1:] + crossings[:-1]), 1 / periods


def window_mean(times, values, start, stop):
    keep = (times >= start) & (times < stop)
    if not np.any(keep):
        raise BlockError(f"no cycle between {start:.3e} and {stop:.3e} s")
    return float(np.mean(values[keep]))


def square_response(times, frequencies, start, half, count, settle):
    """Frequency change between the high and low halves of a square wave on a control input.

    Each half's frequency is the mean over the cycles after `settle` into it; a line through
    the halves of each kind removes the slow drift under the wave. Returns high minus low.
    """
    middles, levels, signs = [], [], []
    for index in range(count):
        low_edge = start + index * half
        levels.append(window_mean(times, frequencies, low_edge + settle, low_edge + half))
        middles.append(window_mean(times, times, low_edge + settle, low_edge + half))
        signs.append(1.0 if index % 2 == 0 else -1.0)
    middles, levels, signs = map(np.asarray, (middles, levels, signs))
    design = np.column_stack([np.ones_like(middles), middles - middles.mean(), signs])
    fitted, *_ = np.linalg.lstsq(design, levels, rcond=None)
    return 2 * float(fitted[2])


def lagged_step_gain(middles, frequencies, time, control, rest, start, stop, drift_order=2, step=10e-12):
    """Gain from a control's offset to the frequency, through a one-pole lag, under a slow drift.

    Every cycle between start and stop is fitted as a polynomial drift of drift_order in time plus
    the gain times the offset of the control from rest seen through the lag; the lag is the one that
    fits best. Returns (gain in Hz/V, lag in s, rms residual in Hz).
    """
    keep = (middles >= start) & (middles < stop)
    if np.count_nonzero(keep) < 8 * (drift_order + 2):
        raise BlockError(f"too few cycles between {start:.3e} and {stop:.3e} s for the gain fit")
    grid = np.arange(time[0], time[-1], step)
    offset = np.interp(grid, time, control) - rest
    elapsed = (middles[keep] - middles[keep].mean()) / (stop - start)
    drift = np.column_stack([elapsed ** power for power in range(drift_order + 1)])
    best = None
    for tau in np.geomspace(0.05e-9, 4e-9, 25):
        seen = np.interp(middles[keep], grid, low_pass(offset, step, tau))
        design = np.column_stack([drift, seen])
        fitted, *_ = np.linalg.lstsq(design, frequencies[keep], rcond=None)
        residual = float(np.sqrt(np.mean((design @ fitted - frequencies[keep]) ** 2)))
        if best is None or residual < best[2]:
            best = (float(fitted[-1]), float(tau), residual)
    return best


def cycle_means(time, value, start, period, count):
    """Mean of value over each of count whole periods from start, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    ends = start + period * np.arange(count + 1)
    if ends[0] < time[0] or ends[-1] > time[-1]:
        raise BlockError(f"{count} cycles from {start:.4g} s do not fit in the run")
    grid = np.union1d(ends, time[(time > ends[0]) & (time < ends[-1])])
    level = np.interp(grid, time, value)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
    return np.diff(np.interp(ends, grid, area)) / period


def packet(means, switch, tail_from=2, tail_to=8):
    """Shares of one packet by cycle, and the ratio its tail decays by, from the cycle means of a
    proportional offset whose decisions flip at cycle switch after holding long enough to settle.

    The flip moves the push by two, so each share is half the change of the mean in that cycle.
    The leak keeps a fixed part of the offset each cycle, which the ratio of successive shares
    from tail_from on gives. Returns (shares, ratio, kick), the kick being half the settled swing.
    """
    means = np.asarray(means, dtype=float)
    before, after = means[:switch], means[switch - 1:]
    if before.size < 4 or after.size < tail_to + 2:
        raise BlockError(f"{before.size} cycles before and {after.size - 1} after the flip are too few")
    shares = np.diff(after) / 2
    kick = (np.mean(means[-2:]) - np.mean(before[-2:])) / 2
    if not kick > 0:
        raise BlockError(f"the packets move the offset the wrong way ({kick:.4g})")
    if abs(shares[-1]) > 0.02 * kick or abs(before[-1] - before[-2]) > 0.02 * abs(kick):
        raise BlockError("the offset had not settled before the flip or by the end of the run")
    tail = shares[tail_from:tail_to]
    if np.any(tail <= 0):
        raise BlockError("the packet's tail does not decay steadily")
    ratio = float(np.exp(np.polyfit(np.arange(tail.size), np.log(tail), 1)[0]))
    if not 0 <= ratio < 0.95:
        raise BlockError(f"the packet's tail decays by {ratio:.3f} a cycle")
    return [float(share) for share in shares], ratio, float(kick)


def bypass_response(means, levels, glitches, taps=6, glitch_taps=2):
    """Weights that give each reference cycle's mean v_int of a bypassed DAC from its code history.

    means holds the measured mean of each reference cycle, levels the static DAC output of the code of
    each cycle and glitches the segment-crossing glitch of each cycle in codes (zero in most). The mean is
    the weighted sum of the levels of this and the taps - 1 cycles before, the weights summing to one,
    plus the weighted glitches of this and the glitch_taps - 1 cycles before. The first taps - 1 cycles
    only serve as history. Returns (level weights, glitch weights in volts a code, rms residual in volts).
    """
    means, levels, glitches = (np.asarray(values, dtype=float) for values in (means, levels, glitches))
    if not (means.shape == levels.shape == glitches.shape) or means.ndim != 1:
        raise BlockError("means, levels and glitches must be lists of one length")
    history = max(taps, glitch_taps) - 1
    rows = means.size - history
    if rows < 2 * (taps + glitch_taps) or not np.all(np.isfinite(means)):
        raise BlockError(f"{means.size} finite cycles are too few for {taps} and {glitch_taps} weights")
    index = np.arange(history, means.size)
    oldest = levels[index - (taps - 1)]
    design = [levels[index - lag] - oldest for lag in range(taps - 1)]
    design += [glitches[index - lag] for lag in range(glitch_taps)]
    design = np.column_stack(design)
    target = means[index] - oldest
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BlockError("the code sequence does not tell the weights apart")
    fitted, *_ = np.linalg.lstsq(design, target, rcond=None)
    weights = list(fitted[:taps - 1]) + [1.0 - float(np.sum(fitted[:taps - 1]))]
    residual = float(np.sqrt(np.mean((design @ fitted - target) ** 2)))
    return [float(value) for value in weights], [float(value) for value in fitted[taps - 1:]], residual


def segment_glitches(codes, segment=16):
    """Glitch of each cycle in codes: one segment the wrong way for each segment that a code change crosses."""
    codes = [int(code) for code in codes]
    return [0] + [plant.segment_glitch(before, after, segment) for before, after in zip(codes, codes[1:])]


def low_pass(volts, step, tau):
    """One-pole filter of a uniformly sampled voltage, settled at its first value."""
    decay = math.exp(-step / tau)
    filtered = np.empty_like(volts)
    level = volts[0]
    for index, value in enumerate(volts):
        level = decay * level + (1 - decay) * value
        filtered[index] = level
    return filtered


def lagged_tuning(middles, frequencies, time, volts, start, stop, degree=3, step=50e-12):
    """Frequency against v_int from ramps faster than the varactors' bias can follow.

    v_int reaches the varactors through the feed resistor of their common node, and a share of
    each change reaches them only as the groups' own bias nodes recover through theirs. Both
    time constants and the share are found with the polynomial, as the set that lets one
    polynomial explain the rising and the falling ramps.
    Returns (polynomial, worst residual in Hz, (feed tau, group tau, share), seen voltage at middles).
    """
    keep = (middles >= start) & (middles < stop)
    if np.count_nonzero(keep) < 4 * (degree + 2):
        raise BlockError(f"too few cycles between {start:.3e} and {stop:.3e} s for the tuning fit")
    grid = np.arange(time[0], time[-1], step)
    sampled = np.interp(grid, time, volts)
    feeds = {tau: low_pass(sampled, step, tau) for tau in np.geomspace(0.2e-9, 20e-9, 12)}
    groups = {tau: low_pass(sampled, step, tau) for tau in np.geomspace(2e-9, 60e-9, 10)}
    best = None
    for feed_tau, feed in feeds.items():
        for group_tau, group in groups.items():
            for share in np.linspace(0.0, 1.0, 11):
                seen = np.interp(middles[keep], grid, (1 - share) * feed + share * group)
                coefficients = np.polyfit(seen, frequencies[keep], degree)
                residual = float(np.sqrt(np.mean((np.polyval(coefficients, seen) - frequencies[keep]) ** 2)))
                if best is None or residual < best[0]:
                    best = (residual, coefficients, (feed_tau, group_tau, share))
    _, coefficients, lags = best
    feed_tau, group_tau, share = lags
    seen = np.interp(middles, grid, (1 - share) * feeds[feed_tau] + share * groups[group_tau])
    worst = float(np.max(np.abs(np.polyval(coefficients, seen[keep]) - frequencies[keep])))
    return [float(value) for value in coefficients], worst, lags, seen


class Timeline:
    """Segment times of benches/model/oscillator.sp, from the same parameters."""

    def __init__(self, period, kicks, settle=6e-9):
        self.period = period
        self.kicks = kicks
        self.spacing = 3.382
        self.kick = settle
        self.square = self.kick + ((kicks * self.spacing + 12) * period if kicks > 0 else 0.0)
        # three halves of the v_prop square, each long beside the lag of v_prop and the oscillator's drift
        self.half = 8e-9
        self.halves = 3
        self.ramp = self.square + (self.halves * self.half if kicks > 0 else 0.0)
        self.top = self.ramp + 9e-9
        self.bottom = self.ramp + 20e-9
        self.ramp_end = self.ramp + 22e-9
        self.bank = self.ramp + 24e-9

    def kick_times(self):
        """Charge centre of each kick: pulse delay, 20 ps rise, half of the 10 ps top."""
        first = self.kick + 8 * self.period
        return first + self.spacing * self.period * np.arange(self.kicks) + 25e-12

    def kick_charges(self, current):
        """Charge of each kick, alternately positive and negative."""
        return current * 30e-12 * np.where(np.arange(self.kicks) % 2 == 0, 1.0, -1.0)


def oscillator_run(time, waves, timeline, steps_per_cycle, bank_step=True):
    """Tuning, proportional gain and bank step of one oscillator run."""
    crossings = rising_crossings(time, waves["v(i_p)"] - waves["v(i_n)"])
    middles, frequencies = cycle_frequencies(crossings)
    frequencies = frequencies * trap_correction(steps_per_cycle)
    result = {"crossings": crossings}
    if timeline.kicks > 0:
        # v_prop sits at its rest from the start of the run to the square
        result["k_prop"], result["k_prop_lag"], result["k_prop_residual"] = lagged_step_gain(
            middles, frequencies, time, waves["v(v_prop)"], waves["v(v_prop)"][0], timeline.square, timeline.ramp)
    polynomial, worst, lags, seen = lagged_tuning(middles, frequencies, time, waves["v(v_int)"],
                                                  timeline.ramp - 1e-9, timeline.bank)
    kept = seen[(middles >= timeline.ramp - 1e-9) & (middles < timeline.bank)]
    if kept.min() > 0.6 or kept.max() < 1.2:
        raise BlockError(f"the varactors saw only {kept.min():.3f} to {kept.max():.3f} V of v_int, "
                         "less than the middle of the DAC range")
    result.update({"polynomial": polynomial, "worst": worst, "lags": lags, "seen": (kept.min(), kept.max())})
    if bank_step:
        window = (middles >= timeline.bank + 2e-9) & (middles < timeline.bank + 6e-9)
        if np.count_nonzero(window) < 4:
            raise BlockError("too few cycles after the bank step")
        before = float(np.mean(np.polyval(polynomial, seen[window])))
        result["bank_frequencies"] = (before, float(np.mean(frequencies[window])))
    return result


def edge_slew(time, value, level):
    """Median slope of value where it rises through level."""
    value = np.asarray(value, dtype=float)
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    if index.size == 0:
        raise BlockError("no rising edge to measure a slew on")
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return float(np.median(slopes))


def cycle_points(time, waves, start, count=8):
    """Voltages of every vector at count even points of the first I cycle after start.

    Returns the phases (cycles from the rising crossing of i_p - i_n) and {name: values}.
    """
    crossings = rising_crossings(time, waves["v(i_p)"] - waves["v(i_n)"])
    later = crossings[crossings > start]
    if later.size < 2:
        raise BlockError("no whole oscillator cycle after the start of the noise points")
    first, period = later[0], later[1] - later[0]
    phases = np.arange(count) / count
    instants = first + phases * period
    return phases, {name: np.interp(instants, time, values) for name, values in waves.items()}


def exponential_pole(time, value, start):
    """Pole in Hz of a one-pole step response after start, from the decay of its increments."""
    keep = time > start
    grid = np.linspace(time[keep][0], time[keep][-1], 400)
    sampled = np.interp(grid, time, value)
    increments = np.abs(np.diff(sampled))
    usable = increments > increments.max() * 0.02
    if np.count_nonzero(usable) < 20:
        raise BlockError("the step response decays too fast or too little to fit its pole")
    slope = np.polyfit(grid[1:][usable], np.log(increments[usable]), 1)[0]
    if not slope < 0:
        raise BlockError("the step response does not decay")
    return -slope / (2 * math.pi)


def read_columns(path, count):
    """Numbers of a whitespace table with count columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"can't read {path}: {error}") from error
    if table.shape[1] != count or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds a {table.shape} table, {count} finite columns expected")
    return table


def spectrum(path):
    """Frequencies and one-sided power density from an ngspice noise wrdata file (V/sqrt(Hz))."""
    table = read_columns(path, 2)
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 1] < 0):
        raise BlockError(f"{path} is not a noise spectrum")
    return table[:, 0], table[:, 1] ** 2
