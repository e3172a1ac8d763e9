#!/usr/bin/env python3
# QVCO bands, start-up mode and integral range
import argparse
import os
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from qpll import corner, cpu, measure, spice  # noqa: E402

CHANNELS = {"12g5": (0, 3.125e9), "15g": (1, 3.75e9)}
CODES = 8
LOAD_BLOCKS = ("bias", "iq_buf", "cml_div2", "div_dummy")
# the drawn core's own configuration lists the core alone, so the rest of the oscillator comes from blocks/
CORE_BLOCKS = ("qvco_bias", "coils")
CORE_EDGE = ("15g", "high")
TOPS = ("qvco.sp", "qpll.sp")

# DAC ends as fractions of the supply, because the string divides it (0.3 V and 1.494 V at 1.8 V)
DAC_LOW = 0.3 / 1.8
DAC_HIGH = 1.494 / 1.8

# integral range and drift in the 3.75 GHz band, at the code that holds its channel near mid-scale at tt
RANGE_BAND = "15g"
LOCK_CODE = 2

# Every run starts from rest with a short impulse. The band edges and the start-up mode come
# from the same runs, at 200 steps a cycle; the integral range runs use 50, because trap's
# error cancels in the frequency differences that they give. At ss and 125 C the lowest edge
# of the 3.75 GHz band takes about 13 ns to reach a steady swing, so the edge runs last 18 ns.
# The runs with the tank loss across each tank take the same length.
EDGE_STEPS = 200
EDGE_STOP = 18e-9
EDGE_WINDOW = 4.5e-9
RANGE_STEPS = 50
RANGE_STOP = 9e-9
RANGE_WINDOW = 3.6e-9
KICK = 10e-3

# intended mode
PHASE_TOLERANCE = 20.0
AMPLITUDE_FLOOR = 0.1
AMPLITUDE_STEADY = 0.1
FREQUENCY_AGREEMENT = 0.1

# clock outputs, each differential across its 100 fF loads
CLOCKS = {"ck_i": ("v(ck_i_p)", "v(ck_i_n)"), "ck_q": ("v(ck_q_p)", "v(ck_q_n)")}
VECTORS = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"] + [name for pair in CLOCKS.values() for name in pair]
# the AC sweep writes the I tank voltage for one ampere in, as its real and imaginary parts
LOSS_VECTORS = ["real", "imaginary"]
TEMPERATURE_ENDS = (-40.0, 125.0)
TIMEOUT = 900


class Point:
    """One oscillator run: band, bank code, v_int, time step and length, and a resistor across each tank if any."""

    def __init__(self, name, band, code, v_int, steps, stop, window, f_guess, temp=None, shunt=None):
        self.name, self.band, self.code, self.v_int = name, band, code, v_int
        self.steps, self.stop, self.window, self.f_guess = steps, stop, window, f_guess
        self.temp, self.shunt = temp, shunt


def tank_frequency(time, value, minimum_cycles=4):
    """Mean frequency of value from its first to its last rising zero crossing."""
    edges = measure.crossings(time, value, 0.0, "rise")
    if edges.size < minimum_cycles + 1:
        raise measure.MeasureError(f"{edges.size} rising crossings, at least {minimum_cycles + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def lead_degrees(time, i_diff, q_diff):
    """Phase by which I leads Q, in degrees within (-180, 180], from the rising zero crossings."""
    frequency = tank_frequency(time, i_diff)
    i_edges = measure.crossings(time, i_diff, 0.0, "rise")
    q_edges = measure.crossings(time, q_diff, 0.0, "rise")
    if q_edges.size < 2:
        raise measure.MeasureError("Q has fewer than two rising crossings")
    delays = []
    for edge in i_edges:
        later = q_edges[q_edges > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 4:
        raise measure.MeasureError("too few I edges followed by a Q edge")
    degrees = 360.0 * np.array(delays) * frequency
    degrees = np.where(degrees > 180.0, degrees - 360.0, degrees)
    if np.ptp(degrees) > 2 * PHASE_TOLERANCE:
        raise measure.MeasureError(f"the I-to-Q phase wanders over {np.ptp(degrees):.1f} degrees")
    return float(np.median(degrees))


def amplitude(value):
    """Half the peak-to-peak of a differential tank voltage."""
    value = np.asarray(value, dtype=float)
    if value.size < 2:
        raise measure.MeasureError("no samples")
    return 0.5 * float(np.max(value) - np.min(value))


def intended_mode(time, i_diff, q_diff, f_expected=None):
    """1 when the tanks run steadily (near f_expected if given) with I leading Q by about 90 degrees, else 0.

    Returns (flag, reason). The window is split in halves, and the amplitude of the
    second half must be within AMPLITUDE_STEADY of the first, so that a mode that is
    still growing or dying does not count.
    """
    time = np.asarray(time, dtype=float)
    half = time[0] + 0.5 * (time[-1] - time[0])
    first, second = time < half, time >= half
    amplitudes = [amplitude(i_diff[part]) for part in (first, second)] + [amplitude(q_diff[second])]
    if min(amplitudes) < AMPLITUDE_FLOOR:
        return 0, f"amplitude {min(amplitudes):.3f} V is below {AMPLITUDE_FLOOR} V"
    if abs(amplitudes[1] / amplitudes[0] - 1) > AMPLITUDE_STEADY:
        return 0, f"amplitude moves from {amplitudes[0]:.3f} to {amplitudes[1]:.3f} V across the window"
    try:
        frequency = tank_frequency(time[second], i_diff[second])
    except measure.MeasureError as error:
        return 0, str(error)
    if f_expected is not None and abs(frequency / f_expected - 1) > FREQUENCY_AGREEMENT:
        return 0, f"runs at {frequency / 1e9:.4f} GHz, {f_expected / 1e9:.4f} GHz expected"
    try:
        lead = lead_degrees(time[second], i_diff[second], q_diff[second])
    except measure.MeasureError as error:
        return 0, str(error)
    if abs(lead - 90.0) > PHASE_TOLERANCE:
        return 0, f"I leads Q by {lead:.1f} degrees"
    return 1, f"I leads Q by {lead:.1f} degrees at {frequency / 1e9:.4f} GHz"


def margins(f_low_edge, f_high_edge, channel):
    """Percent by which channel lies above the low edge and below the high edge of its band."""
    if not 0 < f_low_edge < f_high_edge:
        raise measure.MeasureError(f"band edges {f_low_edge:.6g} and {f_high_edge:.6g} Hz are not in order")
    return 100.0 * (channel - f_low_edge) / channel, high_margin(f_high_edge, channel)


def high_margin(f_high_edge, channel):
    """Percent by which channel lies below the high edge of its band."""
    if not f_high_edge > 0:
        raise measure.MeasureError(f"band edge {f_high_edge:.6g} Hz is not a frequency")
    return 100.0 * (f_high_edge - channel) / channel


def smallest_clock(swings):
    """Smallest clock peak over runs, from {run: (volts, output, sign)}, as (volts, run, output, sign)."""
    if not swings:
        raise measure.MeasureError("no run to take a clock swing from")
    name = min(swings, key=lambda run: swings[run][0])
    return (swings[name][0], name) + tuple(swings[name][1:])


def tank_resistance(frequency, real, imaginary, f_tank):
    """Differential parallel resistance 1 / Re(I/V) at f_tank, from the tank voltage V of I = 1 A."""
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if frequency.ndim != 1 or frequency.shape != voltage.shape or frequency.size < 2:
        raise measure.MeasureError("the sweep needs two frequencies or more, each with its voltage")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(voltage))) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the sweep holds a value that is not finite or a frequency out of order")
    if not frequency[0] <= f_tank <= frequency[-1]:
        raise measure.MeasureError(f"{f_tank / 1e9:.4f} GHz lies outside the sweep")
    if np.any(voltage == 0):
        raise measure.MeasureError("the tank voltage is zero")
    conductance = np.interp(f_tank, frequency, np.real(1.0 / voltage))
    if not conductance > 0:
        raise measure.MeasureError(f"the tank's parallel conductance is {conductance:.4g} S, not a loss")
    return float(1.0 / conductance)


def range_figures(f_low, f_high, f_code, f_next, f_cold, f_hot):
    """Integral range R, drift D and the rule margin 0.375 R - (D + 0.5), all in bank steps.

    f_low and f_high are the lock code at the lowest and highest v_int, f_code and f_next
    the lock code and the next higher code at mid-scale, f_cold and f_hot the lock code at
    mid-scale at -40 and 125 C.
    """
    step = f_code - f_next
    if step <= 0:
        raise measure.MeasureError(f"the next bank code is not lower in frequency ({step:.4g} Hz)")
    if f_high <= f_low:
        raise measure.MeasureError("the frequency does not rise with v_int")
    span = (f_high - f_low) / step
    drift = abs(f_hot - f_cold) / step
    return span, drift, 0.375 * span - (drift + 0.5)


def params_text(env, point, vdd, core_only=False):
    """params.sp for one point: corner, cells, loads and the point's parameters."""
    lines = [f".include {env.header}", f".include {env.netlist}", f".include {env.stdcells}"]
    blocks = LOAD_BLOCKS + (CORE_BLOCKS if core_only else ())
    lines += [f".include {os.path.join(env.root, 'blocks', name + '.sp')}" for name in blocks]
    lines += [f".include {os.path.join(env.root, 'top', name)}" for name in TOPS]
    bits = [(point.code >> shift) & 1 for shift in (2, 1, 0)]
    step = 1.0 / (point.f_guess * point.steps)
    lines.append(f".param vdd={vdd} band={point.band} bank2={bits[0]} bank1={bits[1]} bank0={bits[2]}")
    lines.append(f".param v_int={point.v_int:.6f} v_prop={vdd / 2:.6f} kick={KICK:g}")
    lines.append(f".param step={step:.4e} stop={point.stop:.4e} start={point.stop - point.window:.4e}")
    if point.temp is not None:
        lines.append(f".temp {point.temp:g}")
    if point.shunt is not None:
        lines.append(f"Rshunt_i i_p i_n {point.shunt:.6e}")
        lines.append(f"Rshunt_q q_p q_n {point.shunt:.6e}")
    return "\n".join(lines) + "\n"


def simulate(env, point, core_only=False):
    """Run the deck for one point in its own folder and return time and the tank waveforms."""
    folder = os.path.join(env.folder, point.name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "params.sp"), "w") as handle:
        handle.write(params_text(env, point, env.vdd, core_only))
    deck = open(os.path.join(env.root, "benches", "qvco", "oscillator.sp")).read()
    spice.run(deck, folder, "oscillator", TIMEOUT)
    return waveforms(env, point)


def waveforms(env, point):
    """Time and the differential I and Q tank voltages that the run of point wrote."""
    time, waves = measure.read_wrdata(os.path.join(env.folder, point.name, "oscillator.txt"), VECTORS)
    return time, waves["v(i_p)"] - waves["v(i_n)"], waves["v(q_p)"] - waves["v(q_n)"]


def clock_outputs(env, point):
    """Time and the differential clock outputs that the run of point wrote, as {output: volts}."""
    time, waves = measure.read_wrdata(os.path.join(env.folder, point.name, "oscillator.txt"), VECTORS)
    return time, {output: waves[positive] - waves[negative] for output, (positive, negative) in CLOCKS.items()}


def tank_loss(env, point, f_tank):
    """Parallel resistance of the I tank at f_tank with the heads off, at the codes and v_int of point."""
    folder = os.path.join(env.folder, point.name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "params.sp"), "w") as handle:
        handle.write(params_text(env, point, env.vdd) + f".param f_tank={f_tank:.6e}\n")
    deck = open(os.path.join(env.root, "benches", "qvco", "tank_loss.sp")).read()
    spice.run(deck, folder, "tank_loss", TIMEOUT)
    frequency, waves = measure.read_wrdata(os.path.join(folder, "tank_loss.txt"), LOSS_VECTORS)
    return tank_resistance(frequency, waves["real"], waves["imaginary"], f_tank)


def shunt_start(env, band_name, f_low_edge):
    """Tank loss at the low edge of a band, then a start from rest with that loss across each tank.

    Returns (resistance, flag, reason). Starting in the intended mode with the tank's
    own loss added shows a small-signal loop gain of 2 or more.
    """
    _, _, band, code, v_int, f_guess = next(edge for edge in band_edges(env.vdd) if edge[:2] == (band_name, "low"))
    common = dict(steps=EDGE_STEPS, stop=EDGE_STOP, window=EDGE_WINDOW, f_guess=f_guess)
    resistance = tank_loss(env, Point(f"loss_{band_name}", band, code, v_int, **common), f_low_edge)
    print(f"qvco: loss_{band_name}, code {code}, v_int {v_int:.3f} V, heads off: "
          f"{resistance:.1f} ohm across the I tank at {f_low_edge / 1e9:.5f} GHz", flush=True)
    point = Point(f"shunt_{band_name}", band, code, v_int, shunt=resistance, **common)
    time, i_diff, q_diff = simulate(env, point)
    flag, reason = intended_mode(time, i_diff, q_diff, f_low_edge)
    print(f"qvco: {point.name}, code {code}, v_int {v_int:.3f} V, {resistance:.1f} ohm across each tank, "
          f"started from rest: {'intended mode' if flag else 'not the intended mode'}, {reason}", flush=True)
    return resistance, flag, reason


def run_all(env, points):
    """Simulate points one at a time, because signoff runs both temperature ends side by side."""
    return [simulate(env, point) for point in points]


def dac_ends(vdd):
    return DAC_LOW * vdd, DAC_HIGH * vdd


def band_edges(vdd):
    """Both edges of each band: the highest code at the lowest v_int, code 0 at the highest."""
    low, high = dac_ends(vdd)
    edges = []
    for band_name, (band, channel) in CHANNELS.items():
        edges.append((band_name, "low", band, CODES - 1, low, 0.9 * channel))
        edges.append((band_name, "high", band, 0, high, 1.1 * channel))
    return edges


def core_margin(env):
    """The top of the 3.75 GHz band on the drawn core alone, in the loaded oscillator."""
    band_name, side, band, code, v_int, f_guess = next(edge for edge in band_edges(env.vdd) if edge[:2] == CORE_EDGE)
    point = Point(f"edge_{band_name}_{side}", band, code, v_int, EDGE_STEPS, EDGE_STOP, EDGE_WINDOW, f_guess)
    time, i_diff, q_diff = simulate(env, point, core_only=True)
    flag, reason = intended_mode(time, i_diff, q_diff, point.f_guess)
    print(f"core: {point.name}, code {code}, v_int {v_int:.3f} V: "
          f"{'intended mode' if flag else 'not the intended mode'}, {reason}", flush=True)
    if not flag:
        raise measure.MeasureError(f"{point.name} does not run in the intended mode, so its margin is not measured")
    f_high = tank_frequency(time, i_diff)
    channel = CHANNELS[band_name][1]
    print(f"core: {point.name}: {f_high / 1e9:.5f} GHz", flush=True)
    print(f"margin_high_{band_name}_pct = {high_margin(f_high, channel):.4f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="QVCO band margins, start-up mode and integral range at one corner")
    parser.add_argument("--core", action="store_true",
                        help="only the top of the 3.75 GHz band, with the core from the netlist and the rest from blocks/")
    arguments = parser.parse_args()
    env = corner.from_environment()
    start = cpu.child_seconds()
    if shutil.which("ngspice") is None:
        raise SystemExit("qvco: ngspice is not on PATH")
    print(f"qvco: corner {env.name}, {env.vdd} V, {env.temp:g} C", flush=True)
    if arguments.core:
        core_margin(env)
        cpu.report("core", start)
        return

    # start each band edge from rest and measure it at 200 steps a cycle
    points = [Point(f"edge_{band_name}_{side}", band, code, v_int, EDGE_STEPS, EDGE_STOP, EDGE_WINDOW, f_guess)
              for band_name, side, band, code, v_int, f_guess in band_edges(env.vdd)]
    quadrature = {name: 1 for name in CHANNELS}
    f_edge = {}
    for point, (time, i_diff, q_diff) in zip(points, run_all(env, points)):
        flag, reason = intended_mode(time, i_diff, q_diff, point.f_guess)
        band_name = point.name.split("_")[1]
        quadrature[band_name] = min(quadrature[band_name], flag)
        print(f"qvco: {point.name}, code {point.code}, v_int {point.v_int:.3f} V, started from rest: "
              f"{'intended mode' if flag else 'not the intended mode'}, {reason}", flush=True)
        if not flag:
            continue
        f_edge[point.name] = tank_frequency(time, i_diff)
        print(f"qvco: {point.name}: {f_edge[point.name] / 1e9:.5f} GHz", flush=True)

    # find the smallest clock peak of each band edge, cycle by cycle over its window
    swings = {}
    for point in points:
        time, outputs = clock_outputs(env, point)
        swings[point.name] = measure.smallest_swing(time, outputs)
        volts, output, sign = swings[point.name]
        print(f"qvco: {point.name}: smallest clock peak {volts:.4f} V ({output}, {sign})", flush=True)
    clock_swing, swing_run, swing_output, swing_sign = smallest_clock(swings)
    print(f"qvco: smallest clock peak in {swing_run} on {swing_output} ({swing_sign})", flush=True)

    # measure the tank loss at the low edge of each band, then start again with it across each tank
    shunts = {}
    for band_name in CHANNELS:
        f_low_edge = f_edge.get(f"edge_{band_name}_low")
        if f_low_edge is None:
            print(f"qvco: shunt_{band_name}: not started, because edge_{band_name}_low gave no frequency "
                  f"to take the tank loss at", flush=True)
            shunts[band_name] = (None, 0)
            continue
        resistance, flag, _ = shunt_start(env, band_name, f_low_edge)
        shunts[band_name] = (resistance, flag)

    # integral range, bank step and drift at the lock code
    low, high = dac_ends(env.vdd)
    middle = 0.5 * (low + high)
    ends = [temp for temp in TEMPERATURE_ENDS if abs(temp - env.temp) > 1e-6]
    band, channel = CHANNELS[RANGE_BAND]
    common = dict(steps=RANGE_STEPS, stop=RANGE_STOP, window=RANGE_WINDOW, f_guess=channel)
    range_points = [Point("range_low", band, LOCK_CODE, low, **common),
                    Point("range_high", band, LOCK_CODE, high, **common),
                    Point("range_middle", band, LOCK_CODE, middle, **common),
                    Point("range_next", band, LOCK_CODE + 1, middle, **common)]
    range_points += [Point(f"range_middle_{temp:g}C", band, LOCK_CODE, middle, temp=temp, **common) for temp in ends]
    f_range = {}
    for point, (time, i_diff, q_diff) in zip(range_points, run_all(env, range_points)):
        flag, reason = intended_mode(time, i_diff, q_diff)
        if not flag:
            raise measure.MeasureError(f"{point.name}: {reason}")
        f_range[point.name] = tank_frequency(time, i_diff)
        print(f"qvco: {point.name}, code {point.code}, v_int {point.v_int:.3f} V"
              f"{'' if point.temp is None else f', {point.temp:g} C'}: {f_range[point.name] / 1e9:.5f} GHz", flush=True)
    at_temp = {temp: f_range[f"range_middle_{temp:g}C"] for temp in ends}
    at_temp[env.temp] = f_range["range_middle"]
    span, drift, rule = range_figures(f_range["range_low"], f_range["range_high"], f_range["range_middle"],
                                      f_range["range_next"], at_temp[TEMPERATURE_ENDS[0]], at_temp[TEMPERATURE_ENDS[1]])
    step = f_range["range_middle"] - f_range["range_next"]
    print(f"qvco: {RANGE_BAND} band at code {LOCK_CODE}: range {span:.3f} bank steps, drift {drift:.3f} bank steps, "
          f"bank step {100 * step / f_range['range_middle']:.3f} %", flush=True)

    # figures
    figures = {f"quadrature_{band_name}": quadrature[band_name] for band_name in CHANNELS}
    for band_name, (band, channel) in CHANNELS.items():
        if f"edge_{band_name}_low" not in f_edge or f"edge_{band_name}_high" not in f_edge:
            continue
        low_margin, high_margin = margins(f_edge[f"edge_{band_name}_low"], f_edge[f"edge_{band_name}_high"], channel)
        figures[f"margin_low_{band_name}_pct"] = low_margin
        figures[f"margin_high_{band_name}_pct"] = high_margin
    figures["range_bank_steps"] = span
    figures["range_rule_margin"] = rule
    figures["clock_swing_v"] = clock_swing
    for band_name, (resistance, flag) in shunts.items():
        if resistance is not None:
            figures[f"tank_loss_ohm_{band_name}"] = resistance
        figures[f"shunt_start_{band_name}"] = flag
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    cpu.report("qvco", start)
    missing = sorted(set(point.name for point in points) - set(f_edge))
    if missing:
        raise measure.MeasureError("no band edge from " + ", ".join(missing) + ", so its margins are not measured")


if __name__ == "__main__":
    try:
        main()
    except (corner.CornerError, measure.MeasureError, spice.SimulationError, OSError) as error:
        print(f"qvco: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
