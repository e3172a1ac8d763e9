#!/usr/bin/env python3
# I/Q accuracy bench
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from qpll import corner as corners  # noqa: E402
from qpll import cpu, measure, spice  # noqa: E402

DECKS = os.path.join("benches", "iq")
BANDS = (("12g5", "band_12g5.sp"), ("15g", "band_15g.sp"))
VECTORS = ["v(ck_i_p)", "v(ck_i_n)", "v(ck_q_p)", "v(ck_q_n)", "v(div2)", "v(i_p)", "v(i_n)"]
WAVES = "iq_waves.txt"
WINDOW_CYCLES = 24
STEPS_A_CYCLE = 50
SETTLED_DEG = 0.5
SETTLED_DB = 0.1
# div2 counts an edge only when it rises from below 0.4 vdd to above 0.6 vdd, so that
# a stalled divider resting at its inverters' threshold does not count its ripple
DIVIDER_LOW = 0.4
DIVIDER_HIGH = 0.6
TIMEOUT = 1800
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
STOP = re.compile(r"^\.param stop=(\S+)\s*$", re.MULTILINE)
STEP = re.compile(r"^\.param step=(\S+)\s*$", re.MULTILINE)
ABORTED = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
SHARE = re.compile(r"^\.param first_share=1\s*$", re.MULTILINE)
TANK_DC = re.compile(r"^\.param tank_dc=([-+0-9.eE]+)\s*$", re.MULTILINE)
# starts a little off the running common mode, tried after the smaller first steps
TANK_DC_NUDGES = (0.01, -0.01)
# first steps, as shares of the time step, for a transient that stops in its first picosecond
FIRST_SHARES = (5, 25)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def run_deck(path, run_files):
    """Text of a band deck ready to run in a signoff run folder.

    Includes named in run_files go to the corner's files; every other relative
    include is made absolute from the deck's own folder.
    """
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        text = handle.read()
    missing = [name for name in run_files if name not in INCLUDE.findall(text)]
    if missing:
        raise measure.MeasureError(f"{path} does not include {', '.join(missing)}")

    def target(found):
        name = found.group(1)
        if name in run_files:
            return f".include {run_files[name]}"
        if os.path.isabs(name):
            return found.group(0)
        return f".include {os.path.normpath(os.path.join(folder, name))}"

    return INCLUDE.sub(target, text)


def seconds(text):
    """A SPICE time such as 16n or 5.33p, in seconds."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.strip().lower())
    if not found:
        raise measure.MeasureError(f"{text!r} is not a time")
    return float(found.group(1)) * SCALE[found.group(2)]


def deck_time(text, pattern, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"the deck needs exactly one .param {name} line")
    return seconds(found[0])


def aborted_at_stop(log, text):
    """True when the log shows the transient giving up on a too-small step at its stop time."""
    found = ABORTED.search(log)
    if not found:
        return False
    return abs(float(found.group(1)) - deck_time(text, STOP, "stop")) < 0.5 * deck_time(text, STEP, "step")


def with_first_share(text, share):
    """The band deck with its transient's print step, and so its first step, a share of the time step."""
    if len(SHARE.findall(text)) != 1:
        raise measure.MeasureError("the deck needs exactly one .param first_share=1 line")
    return SHARE.sub(f".param first_share={share}", text, count=1)


def with_tank_dc(text, nudge):
    """The band deck with the tanks' starting common mode moved by nudge volts."""
    found = TANK_DC.findall(text)
    if len(found) != 1:
        raise measure.MeasureError("the deck needs exactly one .param tank_dc line")
    return TANK_DC.sub(f".param tank_dc={float(found[0]) + nudge:.4f}", text, count=1)


def run_started(text, folder, name):
    """Run a band deck, again with a smaller first step and then a nudged start each time it stops at once.

    The kit varactor can overflow on the first steps from some operating points, and
    which mismatch samples do so moves with the sixth digit of a wire estimate. The
    largest step and the stop time stay, the figures come from the last cycles long
    after the start, and every try is printed.
    """
    tries = [(text, "")]
    tries += [(with_first_share(text, share), f"a first step of a {share}th of the time step") for share in FIRST_SHARES]
    tries += [(with_tank_dc(text, nudge), f"the tanks started {nudge * 1e3:+.0f} mV off their common mode")
              for nudge in TANK_DC_NUDGES]
    for index, (deck, change) in enumerate(tries):
        if index:
            print(f"iq: {name} stopped in its first picosecond, again with {change}", flush=True)
        try:
            return spice.run(deck, folder, name, TIMEOUT)
        except spice.StartError as error:
            last = error
    raise last


def run_band(text, folder, name):
    """Run a band deck, once more half a step longer if its transient gave up at the stop time.

    ngspice can end a run with a last step of a few yoctoseconds, on which the kit
    varactor overflows and the run aborts with every earlier point computed.
    """
    try:
        return run_started(text, folder, name)
    except spice.StartError:
        raise
    except spice.SimulationError:
        log_path = os.path.join(folder, name + ".log")
        log = open(log_path).read() if os.path.exists(log_path) else ""
        if not aborted_at_stop(log, text):
            raise
    longer = STOP.sub(lambda found: f".param stop={{{found.group(1)}+step/2}}", text)
    print(f"iq: {name} gave up on its last step, run again half a step longer", flush=True)
    return run_started(longer, folder, name)


def last_cycles(time, i_diff, q_diff, cycles):
    """Rising zero crossings of I that open and close its last cycles."""
    if not (time.shape == i_diff.shape == q_diff.shape) or time.ndim != 1:
        raise measure.MeasureError("time, I and Q must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(i_diff)) and np.all(np.isfinite(q_diff))):
        raise measure.MeasureError("a waveform holds a value that is not finite")
    edges = measure.crossings(time, i_diff, 0.0, "rise")
    if edges.size < cycles + 1:
        raise measure.MeasureError(f"I crosses zero rising {edges.size} times, {cycles + 1} needed")
    return edges[-(cycles + 1):]


def phases(time, i_diff, q_diff, start, edge):
    """Lag of Q behind I in degrees at each I zero crossing of one direction after start.

    Each lag is taken to the next Q crossing of the same direction and scaled by
    the I period that the crossing opens, so 90 means I leads by a quarter cycle
    and 270 means Q leads.
    """
    i_edges = measure.crossings(time, i_diff, 0.0, edge)
    q_edges = measure.crossings(time, q_diff, 0.0, edge)
    i_edges = i_edges[i_edges >= start]
    if i_edges.size < 2:
        raise measure.MeasureError(f"fewer than two {edge} crossings of I in the window")
    found = []
    for now, after in zip(i_edges[:-1], i_edges[1:]):
        later = q_edges[q_edges > now]
        if later.size == 0 or later[0] >= after:
            raise measure.MeasureError(f"no {edge} crossing of Q within the I cycle at {now:.4e} s")
        found.append(360.0 * (later[0] - now) / (after - now))
    return i_edges[:-1], np.array(found)


def amplitudes(time, value, start):
    """Half the peak-to-peak of value over each cycle between its rising zero crossings after start."""
    edges = measure.crossings(time, value, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise measure.MeasureError("fewer than two rising crossings in the window")
    found = []
    for now, after in zip(edges[:-1], edges[1:]):
        span = value[(time >= now) & (time < after)]
        found.append(0.5 * (np.max(span) - np.min(span)))
    found = np.array(found)
    if np.any(found <= 0):
        raise measure.MeasureError("a cycle with no swing")
    return found


def quadrature(time, i_diff, q_diff, cycles=WINDOW_CYCLES):
    """Phase error and amplitude mismatch of differential I and Q over their last cycles.

    The phase error is the largest distance of any edge's lag from 90 degrees, so
    Q leading I reads near 180. Rising and falling crossings both count, because a
    quarter-rate serializer uses all four edges. The mismatch is the largest size
    of 20 log10(A_I / A_Q) over the cycles. Both are also compared between the two
    halves of the window, to show whether the run had settled.
    """
    time = np.asarray(time, dtype=float)
    i_diff = np.asarray(i_diff, dtype=float)
    q_diff = np.asarray(q_diff, dtype=float)
    edges = last_cycles(time, i_diff, q_diff, cycles)
    start = edges[0]
    rising_times, rising = phases(time, i_diff, q_diff, start, "rise")
    falling_times, falling = phases(time, i_diff, q_diff, start, "fall")
    order = np.argsort(np.concatenate([rising_times, falling_times]))
    angles = np.concatenate([rising, falling])[order]
    i_amplitude = amplitudes(time, i_diff, start)
    q_amplitude = amplitudes(time, q_diff, start)
    count = min(i_amplitude.size, q_amplitude.size)
    if abs(i_amplitude.size - q_amplitude.size) > 1 or count < cycles - 1:
        raise measure.MeasureError(f"I has {i_amplitude.size} cycles in the window and Q {q_amplitude.size}")
    ratio = 20 * np.log10(i_amplitude[:count] / q_amplitude[:count])
    swing, swing_output, swing_sign = measure.smallest_swing(time, {"I": i_diff, "Q": q_diff}, start)
    errors = angles - 90.0
    half = errors.size // 2
    return {
        "phase_error_deg": float(np.max(np.abs(errors))),
        "phase_deg": float(np.mean(angles)),
        "rising_deg": float(np.mean(rising)),
        "falling_deg": float(np.mean(falling)),
        "phase_drift_deg": float(np.mean(errors[half:]) - np.mean(errors[:half])),
        "amplitude_mismatch_db": float(np.max(np.abs(ratio))),
        "amplitude_drift_db": float(np.mean(ratio[count // 2:]) - np.mean(ratio[:count // 2])),
        "i_amplitude": float(np.mean(i_amplitude)),
        "q_amplitude": float(np.mean(q_amplitude)),
        "clock_swing": swing,
        "clock_swing_output": f"{swing_output} {swing_sign}",
        "frequency": float(cycles / (edges[-1] - start)),
        "start": float(start),
    }


def worst(results, figure):
    """Largest value of figure over the bands, with the band that gave it."""
    if not results:
        raise measure.MeasureError("no band was measured")
    band = max(results, key=lambda name: results[name][figure])
    return results[band][figure], band


def least(results, figure):
    """Smallest value of figure over the bands, with the band that gave it."""
    if not results:
        raise measure.MeasureError("no band was measured")
    band = min(results, key=lambda name: results[name][figure])
    return results[band][figure], band


def divider(time, tank, divided, vdd, start):
    """Rising div2 edges and tank cycles from start to the end of the run, and 1 when div2 halves the tank, else 0."""
    edges, cycles = measure.divider_edges(time, tank, divided, DIVIDER_LOW * vdd, DIVIDER_HIGH * vdd, start)
    return edges, cycles, measure.halves(edges, cycles)


def check_run(time, result, name):
    """Fail a run that took too few steps a cycle or had not settled by its window."""
    steps = np.diff(time[time >= result["start"]])
    per_cycle = 1.0 / (result["frequency"] * np.max(steps))
    if per_cycle < STEPS_A_CYCLE * 0.999:
        raise measure.MeasureError(f"{name}: {per_cycle:.1f} time steps a cycle, {STEPS_A_CYCLE} needed")
    if abs(result["phase_drift_deg"]) > SETTLED_DEG or abs(result["amplitude_drift_db"]) > SETTLED_DB:
        raise measure.MeasureError(
            f"{name}: not settled, the phase moves {result['phase_drift_deg']:+.3f} deg and the ratio "
            f"{result['amplitude_drift_db']:+.3f} dB across the window (limits {SETTLED_DEG} deg, {SETTLED_DB} dB)")


def measure_band(env, band, deck):
    """Run one band deck in its own folder and measure the clock outputs."""
    folder = os.path.join(env.folder, band)
    run_files = {"header.spice": env.header, "cells.spice": env.netlist, "sky130_fd_sc_hd.spice": env.stdcells}
    text = run_deck(os.path.join(env.root, DECKS, deck), run_files)
    run_band(text, folder, os.path.splitext(deck)[0])
    time, waves = measure.read_wrdata(os.path.join(folder, WAVES), VECTORS)
    i_diff = waves["v(ck_i_p)"] - waves["v(ck_i_n)"]
    q_diff = waves["v(ck_q_p)"] - waves["v(ck_q_n)"]
    result = quadrature(time, i_diff, q_diff)
    check_run(time, result, band)
    tank = waves["v(i_p)"] - waves["v(i_n)"]
    edges, cycles, result["divider_follows"] = divider(time, tank, waves["v(div2)"], env.vdd, result["start"])
    leads = "I leads" if result["phase_deg"] < 180 else "Q leads"
    print(f"iq: {band} band at {result['frequency'] / 1e9:.4f} GHz, {leads}, Q lags I by "
          f"{result['rising_deg']:.3f} deg on rising and {result['falling_deg']:.3f} deg on falling crossings, "
          f"worst error {result['phase_error_deg']:.3f} deg (drift {result['phase_drift_deg']:+.3f})", flush=True)
    print(f"iq: {band} band, I {result['i_amplitude']:.4f} V and Q {result['q_amplitude']:.4f} V differential peak, "
          f"worst mismatch {result['amplitude_mismatch_db']:.4f} dB (drift {result['amplitude_drift_db']:+.4f}) "
          f"over the last {WINDOW_CYCLES} cycles", flush=True)
    print(f"iq: {band} band, smallest clock peak {result['clock_swing']:.4f} V ({result['clock_swing_output']}), "
          f"div2 rises {edges} times in {cycles} tank cycles: "
          f"{'half the tank frequency' if result['divider_follows'] else 'not half the tank frequency'}", flush=True)
    return result


def measure_bands(env):
    """Run each band in turn, one simulator at a time."""
    return {band: measure_band(env, band, deck) for band, deck in BANDS}


def main():
    start = cpu.child_seconds()
    env = corners.from_environment()
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"iq: corner {env.name}, {env.vdd} V, {env.temp} C, mismatch seed {seed}", flush=True)

    # run both bands with the core's fingers gathered
    # A sample whose band will not start with the transistor fingers gathered into devices, as
    # three at ss did before the node shunts, runs again with them apart, at about twice the CPU time.
    try:
        results = measure_bands(env)
    except spice.StartError as error:
        print(f"iq: stopped at the start with the core's fingers gathered ({error}); "
              f"both bands again with them apart", flush=True)
        results = measure_bands(corners.from_environment(gather_fingers=False))

    # print each band, then the worst of both
    for band, result in results.items():
        print(f"phase_error_{band}_deg = {result['phase_error_deg']:.4f}")
        print(f"amplitude_mismatch_{band}_db = {result['amplitude_mismatch_db']:.4f}")
    phase_error, phase_band = worst(results, "phase_error_deg")
    mismatch, mismatch_band = worst(results, "amplitude_mismatch_db")
    print(f"iq: worst phase error in the {phase_band} band, worst amplitude mismatch in the {mismatch_band} band",
          flush=True)
    print(f"phase_error_deg = {phase_error:.4f}")
    print(f"amplitude_mismatch_db = {mismatch:.4f}")

    # print the clock peak and the divider of each band, then over both
    for band, result in results.items():
        print(f"clock_swing_{band}_v = {result['clock_swing']:.4f}")
        print(f"divider_follows_{band} = {result['divider_follows']}")
    swing, swing_band = least(results, "clock_swing")
    follows, _ = least(results, "divider_follows")
    print(f"iq: smallest clock peak in the {swing_band} band", flush=True)
    print(f"clock_swing_v = {swing:.4f}")
    print(f"divider_follows = {follows}")
    cpu.report("iq", start)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, corners.CornerError, OSError, ValueError) as error:
        print(f"iq: failed: {error}", file=sys.stderr)
        sys.exit(1)
