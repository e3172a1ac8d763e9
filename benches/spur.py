#!/usr/bin/env python3
# Reference spur bench
import functools
import importlib.util
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())

from qpll import corner as corners  # noqa: E402
from qpll import cpu, measure, spice  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
DIVIDE = 24
F_VCO = DIVIDE * F_REF
BAND = 1
BANK = 3
V_INT = 0.95
TANK_DC = 1.2
FIRST_REF = 3e-9
REF_EDGE = 150e-12
FB_EDGE = 60e-12
SEARCH_EARLY = 100e-12
SEARCH_LATE = 400e-12
SEARCH_RESOLUTION = 4e-12
SEARCH_CYCLES = 2
HELD_OFFSET = 10e-12
HELD_CYCLES = 9
WINDOW_CYCLES = 3
HARMONICS = 8
V_PROP_STEP = 0.05
OSCILLATOR_STOP = 14e-9
OSCILLATOR_WINDOW = 7e-9
FREQUENCY_TOLERANCE = 0.05
WORKERS = 2
# first steps for a transient that stops in its first picosecond, tried in turn
FIRST_STEPS = (1e-12, 0.2e-12, 0.04e-12)
DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "spur")
OSCILLATOR_CELLS = ("qvco.sp", "qpll.sp")


def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the component of value at frequency over a whole number of its cycles from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + cycles / frequency
    if time.size < 2 or time.shape != value.shape:
        raise measure.MeasureError("the waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("the waveform holds a value that is not finite or a time that does not increase")
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise measure.MeasureError(f"{cycles} cycles from {start:.6g} s do not fit in the run "
                                   f"({time[0]:.6g} to {time[-1]:.6g} s)")
    # Integrate on a fine uniform grid, so that uneven steps of the simulator weigh correctly.
    grid = np.linspace(start, stop, int(4000 * math.ceil(cycles)) + 1)
    samples = np.interp(grid, time, value)
    angle = 2 * math.pi * frequency * grid
    span = stop - start
    cosine = 2 * np.trapezoid(samples * np.cos(angle), grid) / span
    sine = 2 * np.trapezoid(samples * np.sin(angle), grid) / span
    return float(math.hypot(cosine, sine))


def sideband_dbc(k_prop, amplitude, offset):
    """Narrow-band FM sideband of a tone of amplitude (V) at offset (Hz) on a control of gain k_prop (Hz/V)."""
    if not k_prop > 0 or not offset > 0 or not amplitude >= 0:
        raise measure.MeasureError(f"no sideband from a gain of {k_prop} Hz/V, {amplitude} V at {offset} Hz")
    deviation = k_prop * amplitude
    if deviation == 0:
        return -math.inf
    return 20 * math.log10(deviation / (2 * offset))


def common_grid(first, second, start, stop, points):
    """Both waveforms, each a (time, value) pair, on one uniform grid over [start, stop]."""
    grid = np.linspace(start, stop, points)
    values = []
    for time, value in (first, second):
        time = np.asarray(time, dtype=float)
        if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-12):
            raise measure.MeasureError(f"a run does not cover {start:.6g} to {stop:.6g} s")
        values.append(np.interp(grid, time, np.asarray(value, dtype=float)))
    return grid, values[0], values[1]


def split_polarities(high, low):
    """Even part (repeats every cycle whatever the decision) and odd part (follows the decision)."""
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if high.shape != low.shape:
        raise measure.MeasureError("the two polarities are not on one grid")
    return (high + low) / 2, (high - low) / 2


def worst_spur(time, even, k_prop, start, cycles, harmonics=HARMONICS):
    """Worst FM sideband of the reference harmonics in the even part: (dBc, harmonic, amplitude)."""
    found = []
    for harmonic in range(1, harmonics + 1):
        amplitude = fourier_amplitude(time, even, harmonic * F_REF, start, harmonic * cycles)
        found.append((sideband_dbc(k_prop, amplitude, harmonic * F_REF), harmonic, amplitude))
    return max(found)


def settled_level(cycle_means):
    """Level that a first-order sequence of cycle means tends to, from its last three.

    Each share keeps the same fraction of v_prop - vmid, so the means under held
    decisions approach their end geometrically.
    """
    if len(cycle_means) < 3 or not np.all(np.isfinite(cycle_means)):
        raise measure.MeasureError("the settled level needs three finite cycle means")
    first, second, third = (float(value) for value in cycle_means[-3:])
    if first == second:
        raise measure.MeasureError("the cycle means do not move, so their ratio is unknown")
    ratio = (third - second) / (second - first)
    if not 0 <= ratio < 0.95:
        raise measure.MeasureError(f"the cycle means do not settle geometrically (ratio {ratio:.3f})")
    return third + ratio * (third - second) / (1 - ratio)


def cycle_means(time, value, start, cycles, period=T_REF):
    """Mean of value over each of cycles whole periods from start."""
    means = []
    for cycle in range(cycles):
        grid = np.linspace(start + cycle * period, start + (cycle + 1) * period, 2001)
        if grid[0] < time[0] or grid[-1] > time[-1] * (1 + 1e-12):
            raise measure.MeasureError(f"cycle {cycle} from {start:.6g} s is not inside the run")
        means.append(float(np.trapezoid(np.interp(grid, time, value), grid) / period))
    return np.array(means)


def kick_ps(k_prop, odd_level):
    """Phase moved by one decision, from the settled odd part of v_prop under held decisions.

    With every decision the same, the packet and the leak balance once a cycle, so the
    settled odd part over one cycle is the whole area of one packet's response.
    """
    return k_prop * odd_level * T_REF / F_VCO * 1e12


def parameters_text(env, parameters, oscillator=False):
    """params.sp for one run: the corner, the cells and the deck's parameters."""
    lines = [f".include {env.header}", f".include {env.netlist}", f".include {env.stdcells}"]
    if oscillator:
        lines += [f".include {os.path.join(env.root, 'top', name)}" for name in OSCILLATOR_CELLS]
    else:
        lines.append(control_load(env.root).rstrip("\n"))
    lines.append(f".param vsup={env.vdd}")
    lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=None)
def control_load(root):
    """The oscillator's network on v_int and v_prop, copied by the loop bench from qvco_core."""
    spec = importlib.util.spec_from_file_location("loop_bench", os.path.join(root, "benches", "loop.py"))
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    return loop.control_load(root)


def inject_run(env, name, fb_delay, cycles, kick=1, max_step=20e-12, deck_name="inject.sp"):
    """Run a deck of the detector and injector with fb fb_delay after the reference; returns (log, folder)."""
    folder = os.path.join(env.folder, name)
    parameters = {
        "first_ref": FIRST_REF, "period": T_REF, "edge": REF_EDGE, "fb_edge": FB_EDGE, "fb_delay": fb_delay,
        "stop": FIRST_REF + cycles * T_REF, "kick0_level": env.vdd * (kick & 1),
        "kick1_level": env.vdd * ((kick >> 1) & 1), "v_int": V_INT, "tank": TANK_DC,
        "max_step": max_step,
    }
    log = spice.run_deck(os.path.join(DECKS, deck_name), folder, parameters_text(env, parameters), 900,
                         FIRST_STEPS[0], FIRST_STEPS[1:])
    return log, folder


def decides_high(env, fb_delay):
    log, _ = inject_run(env, f"search_{fb_delay * 1e12:+.2f}", fb_delay, SEARCH_CYCLES + 0.5, kick=0,
                         deck_name="detector.sp")
    return spice.measures(log, ["decision"])["decision"] > env.vdd / 2


def lock_point(env):
    """Delay from the reference source edge to the fb edge at which the decision flips."""
    early, late = SEARCH_EARLY, SEARCH_LATE
    with ThreadPoolExecutor(WORKERS) as pool:
        ends = list(pool.map(lambda delay: decides_high(env, delay), (early, late)))
    if ends[0] == ends[1]:
        raise measure.MeasureError(f"the decision does not flip between {early * 1e12:.0f} and "
                                   f"{late * 1e12:.0f} ps after the reference")
    while late - early > SEARCH_RESOLUTION:
        middle = (early + late) / 2
        if decides_high(env, middle) == ends[0]:
            early = middle
        else:
            late = middle
    print(f"spur: decision flips with fb {(early + late) / 2 * 1e12:.1f} ps after the reference source; "
          f"fb early gives dec {int(ends[0])}", flush=True)
    return (early + late) / 2, ends[0]


def held_runs(env, lock):
    """v_prop - vmid and the varactor feed - vmid with fb held HELD_OFFSET early and late of the lock point.

    Returns the grid of the last WINDOW_CYCLES cycles, each run's two waveforms on it
    (keyed by run, then "v_prop" and "varactor") and the start of the window.
    """
    delays = {"early": lock - HELD_OFFSET, "late": lock + HELD_OFFSET}
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(zip(delays, pool.map(lambda item: inject_run(env, item[0], item[1], HELD_CYCLES),
                                         delays.items())))
    stop = FIRST_REF + HELD_CYCLES * T_REF
    start = stop - WINDOW_CYCLES * T_REF
    grid = np.linspace(start, stop, WINDOW_CYCLES * 4000 + 1)
    names = ["v(v_prop)", "v(vmid)", "v(dec)", "v(xload.vp_i)"]
    waves = {}
    for side, (_, folder) in runs.items():
        time, values = measure.read_wrdata(os.path.join(folder, "inject.txt"), names)
        levels = values["v(dec)"][time >= start]
        print(f"spur: fb {side}, dec between {levels.min():.3f} and {levels.max():.3f} V in the window", flush=True)
        rest = values["v(vmid)"]
        pair = common_grid((time, values["v(v_prop)"] - rest), (time, values["v(xload.vp_i)"] - rest),
                           start, stop, grid.size)
        waves[side] = {"v_prop": pair[1], "varactor": pair[2], "dec": float(np.mean(levels)),
                       "cycles": cycle_means(time, values["v(v_prop)"] - rest, FIRST_REF, HELD_CYCLES)}
    return grid, waves, start


def oscillator_frequency(env, v_prop):
    folder = os.path.join(env.folder, f"oscillator_{v_prop:.3f}")
    step = 1 / (F_VCO * 50)
    levels = {"band_level": BAND, "bank2_level": (BANK >> 2) & 1, "bank1_level": (BANK >> 1) & 1,
              "bank0_level": BANK & 1}
    parameters = {name: env.vdd * level for name, level in levels.items()}
    parameters.update({"v_int": V_INT, "v_prop": v_prop, "tank": TANK_DC, "max_step": step,
                       "stop": OSCILLATOR_STOP})
    spice.run_deck(os.path.join(DECKS, "oscillator.sp"), folder, parameters_text(env, parameters, oscillator=True),
                   900, step, (step / 5, step / 25))
    time, waves = measure.read_wrdata(os.path.join(folder, "oscillator.txt"), ["v(i_p)", "v(i_n)"])
    return measure.frequency(time, waves["v(i_p)"] - waves["v(i_n)"], 0.0, OSCILLATOR_STOP - OSCILLATOR_WINDOW)


def proportional_gain(env):
    """K_prop from two oscillator runs V_PROP_STEP either side of the rest voltage of v_prop."""
    rest = env.vdd / 2
    points = (rest - V_PROP_STEP, rest + V_PROP_STEP)
    with ThreadPoolExecutor(WORKERS) as pool:
        low, high = pool.map(lambda v_prop: oscillator_frequency(env, v_prop), points)
    k_prop = (high - low) / (2 * V_PROP_STEP)
    print(f"spur: oscillator at v_int {V_INT} V, {low / 1e9:.5f} GHz at v_prop {points[0]:.3f} V, "
          f"{high / 1e9:.5f} GHz at {points[1]:.3f} V, K_prop {k_prop / 1e6:.2f} MHz/V", flush=True)
    if not k_prop > 0:
        raise measure.MeasureError("the oscillator does not rise in frequency with v_prop")
    if abs((low + high) / 2 / F_VCO - 1) > FREQUENCY_TOLERANCE:
        raise measure.MeasureError(f"the oscillator runs {((low + high) / 2 / F_VCO - 1) * 100:+.1f}% from "
                                   f"{F_VCO / 1e9:.2f} GHz at bank {BANK} and v_int {V_INT} V, so its gain is not "
                                   "the one at lock")
    return k_prop


def main():
    start = cpu.child_seconds()
    env = corners.from_environment()
    print(f"spur: corner {env.name}, {env.vdd} V, {env.temp} C", flush=True)

    # measure the oscillator gain
    k_prop = proportional_gain(env)

    # find the detector lock point
    lock, early_high = lock_point(env)

    # hold each decision near the lock point
    grid, waves, window = held_runs(env, lock)
    early, late = waves["early"], waves["late"]
    if (early["dec"] > env.vdd / 2) != early_high or (late["dec"] > env.vdd / 2) == early_high:
        raise measure.MeasureError("the held runs do not hold one decision of each kind")
    even, _ = split_polarities(late["v_prop"], early["v_prop"])
    even_varactor, _ = split_polarities(late["varactor"], early["varactor"])

    # take the spur from the even part
    ripple = float(np.max(np.abs(even - np.mean(even))))
    ripple_varactor = float(np.max(np.abs(even_varactor - np.mean(even_varactor))))
    dbc, harmonic, amplitude = worst_spur(grid, even, k_prop, window, WINDOW_CYCLES)
    print(f"spur: even part {ripple * 1e3:.3f} mV peak from its mean on v_prop, {ripple_varactor * 1e3:.3f} mV "
          f"at the varactor feed; worst harmonic {harmonic} at {amplitude * 1e6:.2f} uV on v_prop", flush=True)

    # Check the kick after the spur, so that a broken kick never hides the spur figure.
    _, odd_cycles = split_polarities(late["cycles"], early["cycles"])
    means = " ".join(f"{value * 1e3:.3f}" for value in odd_cycles)
    print(f"spur: odd part by cycle (half of fb late less fb early) {means} mV", flush=True)
    try:
        kick = kick_ps(k_prop, settled_level(odd_cycles))
    except measure.MeasureError as error:
        kick = None
        print(f"spur: kick not measured: {error}", flush=True)
    if kick is not None and kick <= 0:
        print("spur: v_prop is lower with fb late than early, so the kick slows a lagging oscillator", flush=True)

    print(f"k_prop_mhz_per_v = {k_prop / 1e6:.4f}")
    if kick is not None:
        print(f"kick_ps = {kick:.5f}")
    print(f"feedthrough_mv = {ripple * 1e3:.4f}")
    print(f"feedthrough_varactor_mv = {ripple_varactor * 1e3:.4f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"reference_spur_dbc = {dbc:.2f}")
    cpu.report("spur", start)


if __name__ == "__main__":
    try:
        main()
    except (corners.CornerError, measure.MeasureError, spice.SimulationError) as error:
        print(f"spur: FAIL {error}", flush=True)
        sys.exit(1)
