#!/usr/bin/env python3
# Closed-loop bench
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())

from qpll import corner as corners  # noqa: E402
from qpll import cpu, logic, measure, netlist, spice  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop")
PARALLEL = 3
SIMULATORS = threading.BoundedSemaphore(PARALLEL)

F_REF = 156.25e6
T_REF = 1 / F_REF
DIVIDE = 24
F_VCO = DIVIDE * F_REF
T_LOGIC = 2 * T_REF
RATE = 1
BAND = 1
# Bank tuned first, the one that calibration kept at each corner. Starting elsewhere
# costs four tuning copies a bank on the way.
FIRST_BANK = {"tt": 3, "ss": 1, "ff": 5}
SOURCE_EDGE = 150e-12
TANK_DC = 1.2
STEPS_A_CYCLE = 50

# tuning copies
V_INT_POINTS = [0.3, 0.7, 1.1, 1.5]
V_PROP_SWING = 0.025
TUNING_STOP = 20e-9
TUNING_WINDOW = 10e-9
STARTUP = 10e-9
PROP_STOP = 24e-9
# Slow nodes of the core: the varactor groups, their references, the integral varactors' wells and the
# bank's open switches. They settle through 11 to 110 kohm, tens of nanoseconds, so the copies near
# lock start them where the building swing will leave them at their operating point.
SLOW = re.compile(r"^xqvco\.xcore\.(int\d_[iq]_[pn]|ref\d|vi_[iq]|x\d_[iq]_[pn])$")
WELL = re.compile(r"^xqvco\.xcore\.vi_[iq]$")
KNOCK_STOP = 12e-9
# after the swing and the tank's common mode have built, before the slow nodes have moved much
KNOCK_WINDOW = (4.2e-9, 6.6e-9)
MID_SCALE = 127.5
INTEGRAL_CODES = (64, 191)
# A bank step is about 51 codes (1.5 % over a 1.1 MHz LSB), so a lock code within 25 codes of
# mid-scale is the one that calibration keeps without tuning the neighbours.
NEAR_MID_CODES = 25
DAC_STEP = 15

# modulated DAC mean: run length and the logic cycles averaged at its end
DAC_MEAN_STOP = 0.6e-6
DAC_MEAN_FROM = 0.1e-6
DAC_MEAN_TANK_STEP = 0.015

# settling run
# The sequencer hands the calibrated loop to tracking, which starts at the 0.2 ps kick. Started in
# the last gear instead, the step wound that gear's integral (four times the tracking gain) by about
# 15 kHz, which the hold at ff then showed as a decision sum of up to 20 of 128 and a drift of up to
# 1.2 ps that came and went with the run's length.
START = 0
GAIN_ADDRESS = 0x1
GAIN = 1
KICK = 1
KICK_START = 2
STEP_PS = 10.0
# The kick setting stays at 0.2 ps through the run, because the injector's rest and the detector's
# lock point move by about a picosecond where tracking would drop to 0.1 ps (78 logic cycles in).
SETTLE_KICK = KICK_START
# The phase entered its 2 ps band at cycles 48, 51 and 49 at tt, ss and ff (clean-clone CI of
# d5a1064), so 192 cycles leave a dozen beyond the hold of 128.
SETTLE_CYCLES = 192
HOLD_CYCLES = 128
# reference cycles over which v_int's start is read, after the DAC filter's first section has moved
EARLY_CYCLES = (2, 12)
SETTLE_BOUND_PS = 2.0
DRIFT_LIMIT_PS = 0.5
# The run is noiseless, so a settled limit cycle sums to near zero over the hold.
SETTLED_SUM_LIMIT = 16
MODEL_DECISIONS = 100

# detector lock point, searched in the loop's own loads
LOCK_POINT_RANGE = (150e-12, 400e-12)
LOCK_POINT_RESOLUTION = 1e-12

# ten-cycle run
# v_int and v_prop stay clamped through the open cycles while the tanks' swing builds and the
# divider chain starts; the slow nodes of the core start where the swing leaves them settled.
OPEN_CYCLES = 3
CLOSED_CYCLES = 10
# The first lock copy is read over the reference cycles in which the ten-cycle pair runs closed.
LOCK_COPY_STOP = STARTUP + (OPEN_CYCLES + CLOSED_CYCLES) * T_REF
LOCK_COPY_WINDOW = CLOSED_CYCLES * T_REF
KICK_SIGN_RUN = 2
SIGN_RESOLUTION_PS = 0.5
START_OFFSET_PS = {"tt": 10.0, "ss": -10.0, "ff": 10.0}
# Near lock the detector's kickback on fb pulls the closing error this far below what a move of
# the reference predicts from the probe, which closes far from lock, so the move aims that much higher.
KICKBACK_LEAD_PS = {"tt": 8.7, "ss": 8.7, "ff": 7.3}
START_RANGE_PS = (3.0, 17.0)
# The probe closes this far behind the lock point, where the detector's kickback does not reach fb.
PROBE_OFFSET_PS = 150.0
# drift of the twin's phase error a reference cycle, fitted after closing, for the pair to count
TWIN_WALK_PS = 1.0
# cycles of a packet fitted one by one, and the history over which its geometric tail is fitted
PACKET_SPREAD = 3
PACKET_DEPTH = 24
KICK_RATIO = (0.8, 1.25)

# injector rest: cycles run, the even count averaged at the end, fb either side of the lock point
REST_CYCLES = 30
REST_AVERAGE = 16
REST_SWING = 40e-12

# first steps for a transient that stops in its first picosecond, tried in turn
FIRST_STEPS = (0.2e-12, 0.04e-12)
# The detector and settling decks start on the first step that ss and ff needed after
# failed tries, each of which cost a whole operating point.
DETECTOR_FIRST_STEP = 0.2e-12
SETTLING_FIRST_STEP = 0.04e-12

TANK_NETS = re.compile(r"^d_[iq]_[pn]$")
PASSIVE = re.compile(r"__(res_|cap_mim|cap_var)")
STOPS = {"vdd", "vss", "tank"}
NODE = re.compile(r"^v\((?:xchain\.)?xoscillator\.(xqvco\.(?:xcore\.|xcoils\.)?[a-z0-9_]+)\)$")
OSCILLATOR = "xchain.xoscillator."
# a later run may differ from the probe's operating point by the log's six printed digits
SAME_START_VOLTS = 1e-4


def control_load(root):
    """The passive network that v_int and v_prop see in qvco_core, on a DC tank node.

    Every resistor, MIM and varactor reached from the control nodes is copied,
    with the tank nets renamed to one DC node, and the search stops at the tank
    and the supplies.
    """
    elements = []
    with open(os.path.join(root, "blocks", "qvco_core.sp")) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if not fields or not fields[0].startswith("X") or not PASSIVE.search(line.split("$")[0]):
                continue
            model = next(index for index, field in enumerate(fields) if field.startswith("sky130_"))
            nets = ["tank" if TANK_NETS.match(net) else net for net in fields[1:model]]
            elements.append((fields[0], nets, fields[model:]))
    kept, seen, frontier = [], set(), {"v_int", "v_prop"}
    while frontier:
        # in name order, so that the copy comes out the same in every process
        net = min(frontier)
        frontier.discard(net)
        seen.add(net)
        for name, nets, rest in elements:
            if net in nets and name not in {entry[0] for entry in kept}:
                kept.append((name, nets, rest))
                frontier.update(other for other in nets if other not in seen and other not in STOPS)
    if not any("cap_var" in " ".join(rest) for _, _, rest in kept):
        raise measure.MeasureError("qvco_core has no varactors on v_int and v_prop to copy")
    lines = [".subckt control_load v_int v_prop tank vdd vss"]
    lines += [" ".join([name] + nets + rest) for name, nets, rest in kept]
    lines.append(".ends control_load")
    return netlist.merge_varactors("\n".join(lines) + "\n")[0]


def filter_nets(root):
    """Nets of the DAC that reach v_int through resistors alone: its RC filter."""
    resistors = []
    with open(os.path.join(root, "blocks", "dac.sp")) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if fields and fields[0].startswith("X") and any("__res_" in field for field in fields):
                resistors.append(fields[1:3])
    found, frontier = set(), {"v_int"}
    while frontier:
        net = frontier.pop()
        for ends in resistors:
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in found and other != "v_int":
                    found.add(other)
                    frontier.add(other)
    if not found:
        raise measure.MeasureError("the DAC has no resistor into v_int")
    return sorted(found)


def control_ic(root, dac, core, v_int, state, rest):
    """.ic values for the DAC, its filter and the varactor feeds, as {node: volts}.

    The logic's outputs reach the transistors only after time zero, so the
    operating point sees code 0. Without these the string and the filter would
    start from code 0 and pull v_int off its preset for a microsecond, and the
    kit varactor model overflows while the solver searches. state holds the
    DAC's own nodes at the preset's integer code.
    """
    chain = filter_nets(root)
    values = {f"{dac}.{net}": volts for net, volts in sorted(state.items()) if net not in chain}
    values.update({f"{dac}.{net}": v_int for net in chain})
    for net in sorted(set(re.findall(r"\b(v[ip]_[iq])\b", control_load(root)))):
        values[f"{core}.{net}"] = v_int if net.startswith("vi") else rest
    return values


def ic_lines(values):
    """.ic card for {node: volts}, four nodes a line."""
    items = [f"v({node})={volts:.6f}" for node, volts in values.items()]
    if not items:
        return ""
    rows = [" ".join(items[index:index + 4]) for index in range(0, len(items), 4)]
    return ".ic " + "\n+ ".join(rows) + "\n"


def prop_rest(env):
    """Rest voltage of v_prop: the injector ties it to vmid, half the supply by two equal resistors."""
    return round(env.vdd / 2, 6)


def params(env, values, tops=(), extra=""):
    """Text of params.sp: the corner's includes, the bench's tops, .param lines and extra cards."""
    lines = [f"* parameters written by benches/loop.py at {env.name}",
             f".include {env.header}", f".include {env.netlist}", f".include {env.stdcells}"]
    lines += [f".include {os.path.join(env.root, 'top', name)}" for name in tops]
    lines.append(".func bit(c, n) = floor(c/pow(2,n)+1e-6) - 2*floor(c/pow(2,n+1)+1e-6)")
    lines.append(f".param vdd={env.vdd} t_ref={T_REF:.9e} f_ref={F_REF:.9e} edge={SOURCE_EDGE:g}")
    for name, value in values.items():
        lines.append(f".param {name}={value:.12g}")
    return "\n".join(lines) + "\n" + extra


def run(env, deck, name, values, tops=(), extra="", timeout=600, first_step=None, init=spice.SPICEINIT):
    """Run benches/loop/deck.sp in its own folder with its parameter file; return folder and log."""
    folder = os.path.join(env.folder, name)
    text = params(env, values, tops, extra)
    steps = FIRST_STEPS if first_step is not None else ()
    with SIMULATORS:
        log = spice.run_deck(os.path.join(DECKS, deck + ".sp"), folder, text, timeout, first_step, steps, init)
    return folder, log


def vco_step():
    return 1 / (F_VCO * STEPS_A_CYCLE)


def oscillator(env, name, bank, v_int, v_prop, stop, window_start, start_values, deck="tuning", read_from=None):
    """One run of the loaded oscillator at one control point; the oscillator deck adds the divider chain.

    The run is saved from window_start, and its frequency is read from read_from on.
    """
    values = {"band": BAND, "mode": RATE, "bank": bank, "v_int": v_int, "v_prop": v_prop, "stop": stop,
              "window_start": window_start, "max_step": vco_step()}
    folder, _ = run(env, deck, name, values, ("qpll_loop.sp", "qvco.sp", "qpll.sp"),
                    ic_lines(start_values), 1200, first_step=1e-12)
    waves = measure.read_raw(os.path.join(folder, deck + ".raw"))
    time = waves["time"]
    i_diff = waves["v(i_p)"] - waves["v(i_n)"]
    q_diff = waves["v(q_p)"] - waves["v(q_n)"]
    frequency = measure.frequency(time, i_diff, 0.0, read_from)
    i_edges = measure.crossings(time, i_diff, 0.0)
    q_edges = measure.crossings(time, q_diff, 0.0)
    lag = float(np.median([q_edges[q_edges > edge][0] - edge for edge in i_edges[:-2]]))
    amplitude = 0.5 * (np.max(i_diff) - np.min(i_diff))
    print(f"oscillator {name}: bank {bank}, v_int {v_int:.4f} V, v_prop {v_prop:.4f} V: {frequency / 1e9:.6f} GHz, "
          f"Q lags I by {360.0 * lag * frequency:.1f} deg, amplitude {amplitude:.3f} V", flush=True)
    return {"v_int": v_int, "v_prop": v_prop, "f": frequency, "time": time, "waves": waves}


def frequency_between(copy, start, stop):
    """Mean frequency of an oscillator copy's I tank from start to stop."""
    waves = copy["waves"]
    return measure.frequency(copy["time"], waves["v(i_p)"] - waves["v(i_n)"], 0.0, start, stop)


def running_state(waves):
    """Mean of every node of the QVCO's own netlists over the run, {path in the oscillator: volts}.

    Started from these, the bias, tap and varactor feed nodes need no tens of
    nanoseconds to settle. The mean across a coil is its DC current times its
    resistance, so the operating point, where a coil is a short, keeps the running
    currents too. The nodes inside kit devices are left out, because KLU can't hold
    an .ic on them.
    """
    state = {}
    for name, values in waves.items():
        found = NODE.match(name)
        if found:
            state[found.group(1)] = float(np.mean(values))
    if not state:
        raise measure.MeasureError("the oscillator run holds no node of the QVCO")
    return state


def kicked(level=TANK_DC):
    """Tank start: 0.1 V across the I tank about its DC level."""
    return {"i_p": level + 0.05, "i_n": level - 0.05}


def tank_level(waves):
    """Mean common mode of the I tank over the second half of a run."""
    time = waves["time"]
    late = time >= 0.5 * (time[0] + time[-1])
    if np.count_nonzero(late) < 10:
        raise measure.MeasureError("the run is too short to read the tank's level")
    return float(np.mean(0.5 * (waves["v(i_p)"][late] + waves["v(i_n)"][late])))


def starts(quiet, v_int, level, knock=None):
    """.ic values for the deck with the divider chain and for the tuning deck from a running state.

    The proportional varactors' wells follow v_prop within 0.2 ns and are left to the
    operating point. The slow nodes of the core start at knock's values, moved with
    v_int for the integral varactors' wells, or at their operating point without knock.
    The tank is kicked about its running level.
    """
    quiet = {node: volts for node, volts in quiet.items() if "xcore.vp_" not in node and not SLOW.match(node)}
    if knock is not None:
        quiet.update(slow_start(knock, v_int))
    chain = dict({OSCILLATOR + node: volts for node, volts in quiet.items()}, **kicked(level))
    plain = dict({"xoscillator." + node: volts for node, volts in quiet.items()}, **kicked(level))
    return chain, plain


def knock_of(waves, window=KNOCK_WINDOW):
    """The slow nodes' operating point and how far the building swing moves each, {node: (volts, shift)}.

    waves is a kicked start with no .ic on the slow nodes, saved from time zero, so its
    first point is their operating point. The shift is the mean over window less it.
    """
    time = waves["time"]
    inside = (time >= window[0]) & (time < window[1])
    if time[0] > 0 or np.count_nonzero(inside) < 10:
        raise measure.MeasureError("the knock run must be saved from time zero through its window")
    knock = {}
    for name, values in waves.items():
        found = NODE.match(name)
        if found and SLOW.match(found.group(1)):
            knock[found.group(1)] = (float(values[0]), float(np.mean(values[inside])) - float(values[0]))
    if not any(WELL.match(node) for node in knock) or len(knock) < 8:
        raise measure.MeasureError(f"the knock run holds {len(knock)} slow nodes of the core, wells included")
    return knock


def slow_start(knock, v_int):
    """Start of each slow node that the building swing moves onto its operating point.

    The wells' operating point is v_int itself, and the other nodes' does not depend on it.
    """
    return {node: (v_int if WELL.match(node) else volts) - shift for node, (volts, shift) in knock.items()}


def knock_run(env, bank, v_int, state, level):
    """The loaded oscillator from a kicked start with its slow nodes at their operating point."""
    values = {"band": BAND, "mode": RATE, "bank": bank, "v_int": v_int, "v_prop": prop_rest(env),
              "stop": KNOCK_STOP, "window_start": 0.0, "max_step": vco_step()}
    folder, _ = run(env, "oscillator", "knock", values, ("qpll_loop.sp", "qvco.sp", "qpll.sp"),
                    ic_lines(starts(state, v_int, level)[0]), 600, first_step=1e-12)
    knock = knock_of(measure.read_raw(os.path.join(folder, "oscillator.raw")))
    largest = max(knock, key=lambda node: abs(knock[node][1]))
    print(f"knock: the building swing moves {len(knock)} slow nodes of the core by up to "
          f"{knock[largest][1] * 1e3:+.1f} mV ({largest}), so the copies near lock start them that far the "
          "other side", flush=True)
    return knock


def fit_tuning(rows):
    """Cubic through the integral points about v_lock; returns the coefficients, highest power first."""
    if len(rows) < 4:
        raise measure.MeasureError(f"{len(rows)} tuning points, four needed")
    volts = np.array([row["v_int"] for row in rows])
    freqs = np.array([row["f"] for row in rows])
    return np.polyfit(volts, freqs, 3)


def fit_prop(low, high):
    """K_prop from two runs at the same v_int, v_prop either side of its rest."""
    if low["v_int"] != high["v_int"] or not high["v_prop"] > low["v_prop"]:
        raise measure.MeasureError("the proportional runs need one v_int and two ordered v_prop points")
    return (high["f"] - low["f"]) / (high["v_prop"] - low["v_prop"])


def code_for(table, target):
    """Fractional code whose filtered DAC voltage is target, linear between the codes of table."""
    codes = sorted(table)
    volts = np.array([table[code] for code in codes])
    if np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the DAC table is not monotonic")
    if not volts[0] <= target <= volts[-1]:
        raise measure.MeasureError(f"{target:.4f} V is outside the DAC range {volts[0]:.4f} to {volts[-1]:.4f} V")
    return float(np.interp(target, volts, codes))


def volts_of(table, code):
    codes = sorted(table)
    return float(np.interp(code, codes, [table[value] for value in codes]))


def volts_for(poly, frequency, low=0.3, high=1.5):
    """v_int at which the fitted tuning curve gives frequency."""
    grid = np.linspace(low, high, 2001)
    freqs = np.polyval(poly, grid)
    if not (min(freqs) <= frequency <= max(freqs)):
        raise measure.MeasureError(f"{frequency / 1e9:.4f} GHz is outside the tuning range "
                                   f"{min(freqs) / 1e9:.4f} to {max(freqs) / 1e9:.4f} GHz at this bank code")
    return float(np.interp(frequency, freqs, grid)) if freqs[-1] > freqs[0] else \
        float(np.interp(frequency, freqs[::-1], grid[::-1]))


def next_bank(bank, code, slope):
    """Bank that moves the lock code towards mid-scale.

    A higher bank code adds capacitance and lowers the frequency, which the
    integral then makes up in the direction of the tuning slope.
    """
    return bank - int(math.copysign(1, code - MID_SCALE) * math.copysign(1, slope))


def keep_bank(candidates):
    """Bank among {bank: lock code} that calibration keeps: codes 64 to 191, nearest mid-scale."""
    inside = {bank: code for bank, code in candidates.items()
              if code is not None and INTEGRAL_CODES[0] <= code <= INTEGRAL_CODES[1]}
    if not inside:
        raise measure.MeasureError(f"no bank puts the lock code within {INTEGRAL_CODES}: {candidates}")
    return min(inside, key=lambda bank: (abs(inside[bank] - MID_SCALE), bank))


def dac_run(env, name, first, last, step):
    """DAC output and inner nodes at codes first to last by step, from operating points."""
    values = {"code_from": first, "code_to": last, "code_step": step}
    folder, _ = run(env, "dac", name, values, ("qpll_loop.sp",), timeout=600)
    waves = measure.read_raw(os.path.join(folder, "dac.raw"))
    codes = [int(code) for code in np.rint(waves["v(code)"])]
    if codes != list(range(first, last + 1, step)):
        raise measure.MeasureError(f"the DAC run holds codes {codes}, not {first} to {last} by {step}")
    table = dict(zip(codes, (float(value) for value in waves["v(v_int)"])))
    inner = {vector[len("v(xdac."):-1]: dict(zip(codes, values)) for vector, values in waves.items()
             if vector.startswith("v(xdac.")}
    if len(inner) < 10:
        raise measure.MeasureError(f"the DAC run holds only {len(inner)} inner nodes")
    return table, inner


def dac_near(env, table, code):
    """The DAC table with every code next to code added, and the inner nodes at the nearest whole code.

    The modulator sends the nearest whole code most of the time, and a DAC started at the
    other one pulls v_int away for a filter time constant.
    """
    first, last = max(0, int(code) - 2), min(255, int(code) + 3)
    near, inner = dac_run(env, "dac_near", first, last, 1)
    return {**table, **near}, inner


def dac_state(inner, code):
    """The DAC's inner nodes at the whole code nearest code."""
    whole = int(round(code))
    if any(whole not in values for values in inner.values()):
        raise measure.MeasureError(f"code {code:.3f} moved off the DAC codes run next to it")
    return {net: float(values[whole]) for net, values in inner.items()}


def dac_mean(env, table, code, state, tank, pole):
    """Level that v_int settles to while the modulator dithers a fractional code, less the table's.

    The table comes from operating points at whole codes, but the modulator moves between two
    codes every logic cycle, and the charge and settling of the switches move the filtered mean
    off the line between them. The DAC runs with its buffers, the varactor load and the logic
    alone at gain 0, from the table's value. Part of the offset appears within 50 ns, through
    the filter's first section, and the rest follows the filter's pole, so the level is fitted
    from DAC_MEAN_FROM on as an exponential with the measured pole's time constant.
    """
    folder = os.path.join(env.folder, "dac_mean")
    os.makedirs(folder, exist_ok=True)
    logic.build(env.root, folder, BAND, FIRST_BANK.get(env.name, FIRST_BANK["tt"]), code, 0, 0, RATE, 0, True)
    logic.write_host(folder, [], DAC_MEAN_STOP, T_LOGIC, reset=False)
    start = volts_of(table, code)
    initial = dict({"v_int": start}, **control_ic(env.root, "xdac", "xload", start, state, prop_rest(env)))
    # The kit varactor's charge overflowed at the start for some tank levels (1.264 V at ss, 1.2 V at ff),
    # and a level 15 mV off ran, so the run tries the levels either side; the varactors' far side
    # carries no DC, so the level leaves the DAC's mean alone.
    for level in (tank, tank - DAC_MEAN_TANK_STEP, tank + DAC_MEAN_TANK_STEP):
        values = {"stop": DAC_MEAN_STOP, "tank": level, "rest": prop_rest(env)}
        try:
            run(env, "dac_mean", "dac_mean", values, ("qpll_loop.sp",), control_load(env.root) + ic_lines(initial),
                1200, first_step=SETTLING_FIRST_STEP)
            break
        except spice.StartError as error:
            print(f"dac mean: stopped at its start with the tank at {level:.4f} V ({error})", flush=True)
    else:
        raise measure.MeasureError("the modulated-mean run stopped at its start at every tank level tried")
    time, waves = measure.read_wrdata(os.path.join(folder, "dac_mean.txt"),
                                      ["v(v_int)"] + [f"v(d{bit})" for bit in range(7, -1, -1)])
    level = measure.settle_level(time, waves["v(v_int)"], DAC_MEAN_FROM, 1 / (2 * math.pi * pole))
    end = measure.mean_between(time, waves["v(v_int)"], time[-1] - 8 * T_LOGIC, time[-1])
    print(f"dac mean: code {code:.4f}, table {start:.6f} V, {end:.6f} V at {DAC_MEAN_STOP * 1e6:.2f} us, settling "
          f"to {level:.6f} V, {(level - start) * 1e6:+.1f} uV from the table", flush=True)
    return level - start


def dac_pole(env, table, code, upper):
    """Filter pole from the step response between two codes with the bypass open."""
    target = table[code] + (1 - math.exp(-1)) * (table[upper] - table[code])
    values = {"code": code, "upper": upper, "v_start": table[code], "target": target, "tank": TANK_DC,
              "rest": prop_rest(env)}
    _, log = run(env, "dac_pole", "dac_pole", values, ("qpll_loop.sp",), control_load(env.root), 600)
    tau = spice.measures(log, ["tau"])["tau"] - 100.05e-9
    return 1 / (2 * math.pi * tau)


def detector_decides_late(env, delay):
    """Detector decision, and the reference buffer delay, when fb rises delay after the reference source edge.

    The decision is True when fb is early.
    """
    values = {"ref_first": 2e-9, "delay": delay, "tank": TANK_DC, "rest": prop_rest(env), "v_int": 0.9}
    _, log = run(env, "detector", "detector", values, ("qpll_loop.sp",), control_load(env.root), 300,
                 first_step=DETECTOR_FIRST_STEP)
    found = spice.measures(log, ["decision", "ref_delay"])
    return found["decision"] > env.vdd / 2, found["ref_delay"]


def injector_rest(env, lock_delay):
    """v_prop's mean, less its static rest, with the decisions alternating at kick setting 2.

    The switched leak's charge moves the level that v_prop rests at by a millivolt or so, which
    the oscillator copies, driven from an ideal source at the static rest, do not see.
    """
    stop = 2e-9 + REST_CYCLES * T_REF
    values = {"ref_first": 2e-9, "lock": lock_delay, "swing": REST_SWING, "stop": stop, "tank": TANK_DC,
              "rest": prop_rest(env), "v_int": 0.9}
    folder, _ = run(env, "prop_rest", "prop_rest", values, ("qpll_loop.sp",), control_load(env.root), 600,
                    first_step=DETECTOR_FIRST_STEP)
    time, waves = measure.read_wrdata(os.path.join(folder, "prop_rest.txt"), ["v(v_prop)", "v(dec)", "v(ref)"])
    edges = measure.crossings(time, waves["v(ref)"], env.vdd / 2)
    edges = edges[edges < time[-1] - T_REF / 2][-REST_AVERAGE - 1:]
    if edges.size < REST_AVERAGE + 1:
        raise measure.MeasureError(f"{edges.size} reference edges in the rest run, {REST_AVERAGE + 1} needed")
    decisions = np.interp(edges[:-1] + T_REF / 2, time, waves["v(dec)"]) > env.vdd / 2
    if np.any(decisions[1:] == decisions[:-1]):
        raise measure.MeasureError("the decisions of the rest run do not alternate")
    offset = measure.mean_between(time, waves["v(v_prop)"], edges[0], edges[-1]) - prop_rest(env)
    print(f"injector: v_prop rests {offset * 1e3:+.3f} mV from {prop_rest(env)} V with the decisions alternating "
          f"at the 0.2 ps setting", flush=True)
    return offset


def detector_lock_point(env):
    """Delay from the reference source edge to the fb edge at which the detector's decision flips.

    The detector runs among the loop's blocks, so the loads on ref, fb and dec are the
    loop's own. The ends of the search are run only if the search reaches them.
    Returns the lock point and the reference buffer delay.
    """
    early, late = LOCK_POINT_RANGE
    ref_delay = None
    while late - early > LOCK_POINT_RESOLUTION:
        middle = (early + late) / 2
        decision, ref_delay = detector_decides_late(env, middle)
        if decision:
            early = middle
        else:
            late = middle
    if (early == LOCK_POINT_RANGE[0] and not detector_decides_late(env, early)[0]) or \
            (late == LOCK_POINT_RANGE[1] and detector_decides_late(env, late)[0]):
        raise measure.MeasureError(f"the detector does not flip between {LOCK_POINT_RANGE[0] * 1e12:.0f} and "
                                   f"{LOCK_POINT_RANGE[1] * 1e12:.0f} ps after the reference")
    return (early + late) / 2, ref_delay


def dac_table(env):
    """DAC output at every DAC_STEP codes, beside the tuning runs."""
    table, _ = dac_run(env, "dac", 0, 255, DAC_STEP)
    print(f"dac: {table[0]:.4f} V at code 0 to {table[255]:.4f} V at code 255", flush=True)
    return table


def tuning(env, pool, bank):
    """Integral tuning at one bank, four copies started from rest, side by side."""
    runs = [pool.submit(oscillator, env, f"tuning_{bank}_{index}", bank, v_int, prop_rest(env), TUNING_STOP,
                        TUNING_STOP - TUNING_WINDOW, kicked())
            for index, v_int in enumerate(V_INT_POINTS)]
    return [job.result() for job in runs]


def lock_code(poly, table):
    """Fractional DAC code at which the fitted curve reaches the channel, or None outside the ranges."""
    try:
        return code_for(table, volts_for(poly, F_VCO))
    except measure.MeasureError as error:
        print(f"loop: {error}", flush=True)
        return None


def choose_bank(env, pool, dac):
    """Tune at the first bank and its neighbours until calibration's choice is known."""
    curves, codes = {}, {}
    bank = FIRST_BANK.get(env.name, FIRST_BANK["tt"])
    for _ in range(3):
        curves[bank] = tuning(env, pool, bank)
        poly = fit_tuning(curves[bank])
        table = dac.result()
        codes[bank] = lock_code(poly, table)
        code = codes[bank]
        print(f"loop: bank {bank} locks at code {'none' if code is None else f'{code:.2f}'}", flush=True)
        if code is not None and abs(code - MID_SCALE) <= NEAR_MID_CODES:
            break
        if code is None:
            # a higher bank code lowers the frequency
            highest = max(np.polyval(poly, [V_INT_POINTS[0], V_INT_POINTS[-1]]))
            following = bank - 1 if F_VCO > highest else bank + 1
        else:
            following = next_bank(bank, code, np.polyval(np.polyder(poly), volts_for(poly, F_VCO)))
        if following in codes or not 0 <= following <= 7:
            break
        bank = following
    kept = keep_bank(codes)
    return kept, fit_tuning(curves[kept]), curves[kept]


def write_logic(env, folder, code, kick, start, writes, stop, bank, running=False):
    os.makedirs(folder, exist_ok=True)
    logic.build(env.root, folder, BAND, bank, code, GAIN, kick, RATE, start, running)
    logic.write_host(folder, writes, stop, T_LOGIC, reset=not running)


def settling_run(env, poly, v_lock, k_prop, preset, bank, lock_delay, divider_delay, tank, table):
    """Behavioural oscillator and dividers fitted at this corner; every other block as transistors."""
    first_ref = 3e-9
    stop = first_ref + SETTLE_CYCLES * T_REF
    folder = os.path.join(env.folder, "settling")
    # the logic's reset is let go before the step, so that the modulator runs from the first logic clock
    write_logic(env, folder, preset["code"], SETTLE_KICK, START, [], stop, bank, running=True)
    # fb rises STEP_PS after the detector's lock point, so the loop starts 10 ps behind
    fb_first = first_ref + lock_delay + STEP_PS * 1e-12
    shifted = np.polyfit(np.array(V_INT_POINTS) - v_lock, np.polyval(poly, V_INT_POINTS), 3)
    values = {"ref_first": first_ref, "stop": stop, "v_lock": v_lock, "a3": shifted[0], "a2": shifted[1],
              "a1": shifted[2], "a0": shifted[3] - F_VCO, "k_prop": k_prop, "rest": prop_rest(env),
              "divider_delay": divider_delay, "divide": DIVIDE,
              "phase_offset": (fb_first - divider_delay) * F_REF, "tank": tank}
    start = {"v_int": preset["v_int"], "v_prop": prop_rest(env), "phase": 0.0, "prop_phase": 0.0}
    start.update(control_ic(env.root, "xloop.xdac", "xload", preset["v_int"], preset["state"], prop_rest(env)))
    run(env, "settling", "settling", values, ("qpll_loop.sp",), control_load(env.root) + ic_lines(start),
        3600, first_step=SETTLING_FIRST_STEP, init=spice.ACCURATE_SPICEINIT)
    names = ["v(phase)", "v(prop_phase)", "v(v_int)", "v(v_prop)", "v(xloop.dec)", "v(kick1)", "v(kick0)"] + \
        [f"v(d{bit})" for bit in range(7, -1, -1)]
    time, waves = measure.read_wrdata(os.path.join(folder, "settling.txt"), names)
    # the fb edge leads the ideal one by the excess phase over the oscillator frequency
    ref_edges = first_ref + lock_delay + T_REF * np.arange(SETTLE_CYCLES)
    ref_edges = ref_edges[ref_edges < time[-1] - T_REF]
    errors = STEP_PS * 1e-12 - np.interp(ref_edges, time, waves["v(phase)"]) / F_VCO
    decisions = np.interp(ref_edges + T_REF / 2, time, waves["v(xloop.dec)"]) > env.vdd / 2
    settings = 2 * (np.interp(ref_edges, time, waves["v(kick1)"]) > env.vdd / 2) + \
        (np.interp(ref_edges, time, waves["v(kick0)"]) > env.vdd / 2)
    packets = np.diff(np.interp(ref_edges, time, waves["v(prop_phase)"])) / F_VCO
    verdict = measure.lock_verdict(errors, decisions.astype(int), HOLD_CYCLES, SETTLE_BOUND_PS * 1e-12,
                                   DRIFT_LIMIT_PS * 1e-12, SETTLED_SUM_LIMIT)
    with open(os.path.join(env.folder, "settling_errors.txt"), "w") as handle:
        handle.write("# ref edge (s), phase error (ps), decision, kick setting\n")
        for edge, error, decision, setting in zip(ref_edges, errors, decisions, settings):
            handle.write(f"{edge:.6e} {error * 1e12:.4f} {int(decision)} {int(setting)}\n")
    kicks = {}
    for setting in (KICK, KICK_START):
        try:
            kicks[setting] = measure.kick_packet(packets, decisions[:-1].astype(int), settings[:-1] == setting,
                                                 PACKET_SPREAD, PACKET_DEPTH)
        except measure.MeasureError as error:
            print(f"settling: no kick at setting {setting}: {error}", flush=True)

    # DAC's filtered mean under the modulator over the hold, against the table at its mean code
    held = ref_edges[-HOLD_CYCLES:]
    codes = sum((np.interp(held + T_REF / 2, time, waves[f"v(d{bit})"]) > env.vdd / 2) * (1 << bit)
                for bit in range(8))
    mean_code = float(np.mean(codes))
    mean_volts = measure.mean_between(time, waves["v(v_int)"], held[0], held[-1])
    offset = mean_volts - volts_of(table, mean_code)
    print(f"settling: v_int {mean_volts:.6f} V over the hold at a mean code of {mean_code:.4f}, "
          f"{offset * 1e6:+.1f} uV from the DAC table", flush=True)

    # v_int's start once the filter's first section has taken the modulated code
    early = measure.mean_between(time, waves["v(v_int)"], ref_edges[EARLY_CYCLES[0]], ref_edges[EARLY_CYCLES[1]])
    print(f"settling: v_int {(early - v_lock) * 1e6:+.1f} uV from the preset over cycles {EARLY_CYCLES[0]} to "
          f"{EARLY_CYCLES[1]}", flush=True)
    # the DAC's mean at the preset code, from v_lock
    dac_mean_volts = volts_of(table, preset["code"]) + offset - v_lock
    return {"errors": errors, "decisions": decisions, "verdict": verdict, "kicks": kicks, "edges": ref_edges,
            "dac_mean": dac_mean_volts, "start": early - v_lock}


def place_reference(fb, lock_delay, offset):
    """First reference source edge that puts the first fb edge after start-up offset behind the
    detector's lock point, and the first reference source edge after start-up."""
    fb_late = fb[fb > STARTUP]
    if fb_late.size < 1:
        raise measure.MeasureError("no fb edge after start-up")
    first_ref = fb_late[0] - lock_delay - offset
    first_ref -= T_REF * math.floor((first_ref - 2e-9) / T_REF)
    skipped = math.ceil((STARTUP - first_ref) / T_REF)
    return first_ref, first_ref + T_REF * skipped


TRANSISTOR_NAMES = ["v(xpll.xloop.ref)", "v(fb)", "v(xpll.fb_b)", "v(xpll.i_p)", "v(xpll.i_n)", "i(vdd)",
                    "v(xpll.v_prop)", "v(xpll.xloop.vmid)", "v(xpll.xloop.dec)", "v(xpll.v_int)"]


def transistor_run(env, name, preset, bank, first_ref, stop, start_values, release, kick_on=None, timeout=3600,
                   start=0, kick=0, held=None):
    """Every block as transistors from the preset state; kick_on writes the ten-cycle run's kick setting.

    v_int and v_prop are clamped to the preset and the injector's mid bias until release, while the
    tanks settle from their start, so that the charge that the varactors move then does not stay on the
    DAC filter. held is an operating point of an earlier run of this deck whose loop nodes are set as
    well. Returns time, waves and the run's own operating point.
    """
    folder = os.path.join(env.folder, name)
    writes = [] if kick_on is None else [(kick_on, GAIN_ADDRESS, (KICK_SIGN_RUN << 12) | GAIN)]
    write_logic(env, folder, preset["code"], kick, start, writes, stop, bank, running=True)
    values = held_start(held) if held else {}
    values.update({"xpll.v_int": preset["v_int"], "xpll.v_prop": prop_rest(env)})
    values.update(control_ic(env.root, "xpll.xloop.xdac", "xpll.xchain.xoscillator.xqvco.xcore", preset["v_int"],
                             preset["state"], prop_rest(env)))
    # the integral varactors' wells start where the swing's knock leaves them at v_int
    values.update(start_values)
    parameters = {"ref_first": first_ref, "stop": stop, "max_step": vco_step(), "release": release,
                  "v_int_hold": preset["v_int"]}
    _, log = run(env, "transistor", name, parameters, ("qpll_loop.sp", "qvco.sp", "qpll.sp"), ic_lines(values),
                 timeout, first_step=1e-12)
    solution = spice.initial_solution(log)
    if held:
        same_start(name, held, solution)
    time, waves = measure.read_wrdata(os.path.join(folder, "transistor.txt"), TRANSISTOR_NAMES)
    return time, waves, solution


def held_start(solution):
    """Loop nodes outside the oscillator from an operating point of the transistor deck.

    Without them the direct Newton solve of the operating point fails on the latches and the
    dynamic nodes of the dividers, and gmin stepping takes two minutes. Held at an earlier run's
    own solution they let it converge in seconds. The oscillator stays free, because a held node
    drops its current balance and would upset the coil currents.
    """
    held = {node: volts for node, volts in solution.items()
            if node.startswith("xpll.") and not node.startswith("xpll." + OSCILLATOR)}
    if not held:
        raise measure.MeasureError("the operating point holds no loop node to start from")
    return held


def same_start(name, first, later):
    """Fail unless a run started from the operating point first: every node within SAME_START_VOLTS."""
    missing = sorted(set(first) ^ set(later))
    if missing:
        raise measure.MeasureError(f"{name}: its operating point and the probe's differ in nodes, {missing[:4]} ...")
    node = max(first, key=lambda key: abs(first[key] - later[key]))
    difference = abs(first[node] - later[node])
    print(f"{name}: operating point within {difference * 1e6:.1f} uV of the probe's (largest at {node})", flush=True)
    if difference > SAME_START_VOLTS:
        raise measure.MeasureError(f"{name}: the operating point is {difference * 1e3:.3f} mV off the probe's at "
                                   f"{node}, more than {SAME_START_VOLTS * 1e3:.1f} mV")


def full_settling(env, preset, bank, lock_delay, probe, start_values):
    """The settling run with every block as transistors, from the 10 ps step."""
    first_ref, first_edge = place_reference(probe["fb"], lock_delay, STEP_PS * 1e-12)
    stop = first_edge + (SETTLE_CYCLES + 0.5) * T_REF
    time, waves, _ = transistor_run(env, "full_settling", preset, bank, first_ref, stop, start_values, first_edge,
                                    timeout=48 * 3600, start=START, kick=SETTLE_KICK)
    ref, fb, _ = edges_of(env, time, waves)
    measured = ref[ref > STARTUP]
    measured = measured[measured < fb[-1] - T_REF / 2]
    errors = measure.phase_errors(measured, fb, T_REF)
    decisions = (np.interp(measured + T_REF / 2, time, waves["v(xpll.xloop.dec)"]) > env.vdd / 2).astype(int)
    verdict = measure.lock_verdict(errors, decisions, HOLD_CYCLES, SETTLE_BOUND_PS * 1e-12, DRIFT_LIMIT_PS * 1e-12,
                                   SETTLED_SUM_LIMIT)
    print(f"full settling: held within {SETTLE_BOUND_PS} ps from cycle {verdict['index']} of {errors.size}, "
          f"drift {verdict['drift'] * 1e12:.3f} ps, decision sum {verdict['balance']}", flush=True)
    for reason in verdict["reasons"]:
        print(f"full settling: not settled: {reason}", flush=True)
    return verdict["settled"]


def probe_fb(env, preset, bank, first, lock_delay, ref_delay, start_values):
    """The loop deck with the kick off through the ten-cycle run's closing edge.

    The oscillator copy has ideal control voltages, and in the loop the start moves
    v_int by some millivolts through the varactors, so the copy's fb edges can be
    hundreds of picoseconds off. The probe runs the loop deck from the copy's placement,
    and its error at the closing edge places the ten-cycle pair.
    """
    copy_fb = measure.crossings(first["time"], first["waves"]["v(fb)"] - first["waves"]["v(fb_b)"], 0.0)
    first_ref, first_edge = place_reference(copy_fb, lock_delay, PROBE_OFFSET_PS * 1e-12)
    closing = first_edge + OPEN_CYCLES * T_REF
    # run a whole reference cycle past the closing edge, because fb can fall up to half a cycle either side
    time, waves, solution = transistor_run(env, "probe", preset, bank, first_ref, closing + T_REF, start_values,
                                           closing)
    ref, fb, _ = edges_of(env, time, waves)
    error = closing_error(ref, fb, first_edge, lock_delay - ref_delay)
    print(f"probe: fb at {fb[fb > STARTUP][0] * 1e9:.4f} ns in the loop, {copy_fb[copy_fb > STARTUP][0] * 1e9:.4f} ns "
          f"in the copy, {error * 1e12:.2f} ps from the lock point at the closing edge", flush=True)
    return {"fb": fb, "first_ref": first_ref, "first_edge": first_edge, "error": error, "solution": solution}


def closing_error(ref, fb, first_edge, lock_offset):
    """Phase error from the detector's lock point at the closing edge, OPEN_CYCLES after first_edge."""
    measured = ref[ref > first_edge - T_REF / 2]
    if measured.size < OPEN_CYCLES + 1:
        raise measure.MeasureError(f"{measured.size} reference edges after start-up, {OPEN_CYCLES + 1} needed")
    return float(measure.phase_errors(measured[OPEN_CYCLES:OPEN_CYCLES + 1], fb, T_REF)[0] - lock_offset)


def edges_of(env, time, waves):
    ref = measure.crossings(time, waves["v(xpll.xloop.ref)"], env.vdd / 2)
    fb = measure.crossings(time, waves["v(fb)"] - waves["v(xpll.fb_b)"], 0.0)
    osc = measure.crossings(time, waves["v(xpll.i_p)"] - waves["v(xpll.i_n)"], 0.0)
    return ref, fb, osc


def ten_cycles(env, preset, bank, lock_delay, ref_delay, probe, start_values, pool):
    """Ten cycles near lock on transistors, beside a twin run in which the kick stays off.

    Both decks start from the state of the copies near lock and from the probe's operating
    point, and the probe's error at the closing edge places the reference. They
    are the same up to the kick's register write after OPEN_CYCLES, so the difference
    between them is the correction alone.
    """
    offset = START_OFFSET_PS.get(env.name, START_OFFSET_PS["tt"]) * 1e-12
    lead = KICKBACK_LEAD_PS.get(env.name, KICKBACK_LEAD_PS["tt"]) * 1e-12
    shift = probe["error"] - offset - lead
    first_ref, first_edge = probe["first_ref"] + shift, probe["first_edge"] + shift
    # start the reference a cycle later rather than before time zero, where it would change the operating point
    if first_ref < 1e-9:
        first_ref += T_REF
        print(f"ten cycles: the moved reference would start before 1 ns, so it starts a cycle later, at "
              f"{first_ref * 1e9:.3f} ns", flush=True)
    edges = first_edge + T_REF * np.arange(OPEN_CYCLES + CLOSED_CYCLES + 1)
    stop = edges[-1] + 0.1 * T_REF
    # the register write takes effect at the next logic clock edge, after edge OPEN_CYCLES
    kick_on = edges[OPEN_CYCLES] + 0.3e-9
    held = probe["solution"]
    closing = edges[OPEN_CYCLES]
    closed_run = pool.submit(transistor_run, env, "ten_cycles", preset, bank, first_ref, stop, start_values, closing,
                             kick_on, held=held)
    twin_run = pool.submit(transistor_run, env, "ten_cycles_twin", preset, bank, first_ref, stop, start_values,
                           closing, held=held)
    time, waves, _ = closed_run.result()
    twin_time, twin_waves, _ = twin_run.result()

    count = OPEN_CYCLES + CLOSED_CYCLES + 1
    ref, fb, osc = edges_of(env, time, waves)
    measured = ref[ref > first_edge - T_REF / 2][:count]
    twin_ref, twin_fb, _ = edges_of(env, twin_time, twin_waves)
    twin_measured = twin_ref[twin_ref > first_edge - T_REF / 2][:count]
    if min(measured.size, twin_measured.size) < count:
        raise measure.MeasureError(f"only {min(measured.size, twin_measured.size)} reference edges after start-up")
    # phase error from the detector's lock point, which lies that far after the buffered ref edge
    errors = measure.phase_errors(measured, fb, T_REF) - (lock_delay - ref_delay)
    twin_errors = measure.phase_errors(twin_measured, twin_fb, T_REF) - (lock_delay - ref_delay)
    closed = measured[OPEN_CYCLES:]
    counts = measure.cycle_counts(osc, closed)
    power = measure.average_power(time, waves["i(vdd)"], env.vdd, closed[0], closed[-1])
    sign = measure.correction(errors, twin_errors, OPEN_CYCLES, SIGN_RESOLUTION_PS * 1e-12)
    decisions = np.interp(measured + T_REF / 2, time, waves["v(xpll.xloop.dec)"]) > env.vdd / 2
    # a 1 asks for a lower frequency, so its packet moves the phase error up
    fired = measure.packet_cycles(time, waves["v(xpll.v_prop)"], twin_time, twin_waves["v(xpll.v_prop)"], closed)
    print(f"ten cycles: v_prop parts from the twin from cycle {int(np.argmax(fired))} after the closing edge",
          flush=True)
    moved = errors[-1] - twin_errors[-1]
    levels = {name: np.interp(measured, time, waves[f"v({name})"])
              for name in ("xpll.v_prop", "xpll.xloop.vmid", "xpll.v_int")}
    print("ten cycles: phase error from the lock point (ps), open then closed: "
          + " ".join(f"{value * 1e12:.2f}" for value in errors))
    print("ten cycles: the twin with the kick off (ps): " + " ".join(f"{value * 1e12:.2f}" for value in twin_errors))
    print("ten cycles: decisions " + "".join(str(int(value)) for value in decisions) + ", v_prop - vmid (mV) "
          + " ".join(f"{1e3 * (a - b):.2f}" for a, b in zip(levels["xpll.v_prop"], levels["xpll.xloop.vmid"]))
          + f", v_int {levels['xpll.v_int'][0]:.5f} to {levels['xpll.v_int'][-1]:.5f} V")
    print(f"ten cycles: oscillator cycles a reference cycle {[int(count) for count in counts]}, correction against "
          f"the twin {moved * 1e12:.2f} ps, sign {sign}", flush=True)
    return {"counts": counts, "sign": sign, "power": power, "closing": errors[OPEN_CYCLES],
            "moved": moved, "decisions": decisions[OPEN_CYCLES:-1], "fired": fired,
            "twin_walk": measure.walk_rate(twin_errors[OPEN_CYCLES:])}


def integral_zero(step_hz, kick_s):
    """Zero of the bang-bang loop: the integral path's frequency step a decision against the kick.

    After n equal decisions the integral has moved the phase slope by n step/f_vco and the kick
    gives kick f_ref, so the two meet after kick f_vco / step seconds.
    """
    return step_hz / (kick_s * F_VCO) / (2 * math.pi)


def model_error(settle, conditions):
    """Largest difference over the first decisions between the model and the settling run, in % of the step."""
    if conditions["kick"] is None:
        print("loop: no kick at the 0.1 ps setting for the model, so model_error_pct is not printed", flush=True)
        return None
    try:
        from model import agreement
    except ImportError as error:
        print(f"loop: no model to compare with ({error}), so model_error_pct is not printed", flush=True)
        return None
    modelled = agreement.phase_errors(**conditions)
    print("model: phase error (ps) " + " ".join(f"{value * 1e12:.2f}" for value in modelled[:20]) + " ...",
          flush=True)
    return measure.model_difference(settle["errors"], modelled, MODEL_DECISIONS, STEP_PS * 1e-12)


def main():
    started = cpu.child_seconds()
    env = corners.from_environment()
    os.makedirs(env.folder, exist_ok=True)
    print(f"loop: corner {env.name}, {env.vdd} V, {env.temp} C", flush=True)
    rest = prop_rest(env)

    # DAC, detector and integral tuning, side by side
    with ThreadPoolExecutor(PARALLEL) as pool, ThreadPoolExecutor(2) as side:
        dac = side.submit(dac_table, env)
        detector = side.submit(detector_lock_point, env)
        bank, poly, curve = choose_bank(env, pool, dac)
        table = dac.result()
        guess = volts_for(poly, F_VCO)
        pole_code = max(0, min(255 - DAC_STEP, DAC_STEP * round((code_for(table, guess) - DAC_STEP / 2) / DAC_STEP)))
        pole = side.submit(dac_pole, env, table, pole_code, pole_code + DAC_STEP)

        # The tuning copies run from rest without the divider chain, so one running copy with the chain
        # moves the curve onto the frequency the loop will see. Every copy near lock starts from the
        # nearest tuning copy's running state, with the slow nodes of the core where the building swing
        # leaves them settled.
        nearest = min(curve, key=lambda row: abs(row["v_int"] - guess))
        state, level = running_state(nearest["waves"]), tank_level(nearest["waves"])
        knock = knock_run(env, bank, guess, state, level)
        first = oscillator(env, "lock_first", bank, guess, rest, LOCK_COPY_STOP, STARTUP,
                           starts(state, guess, level, knock)[0], "oscillator", LOCK_COPY_STOP - LOCK_COPY_WINDOW)
        poly = np.array(poly, dtype=float)
        poly[-1] += first["f"] - np.polyval(poly, guess)
        v_lock = volts_for(poly, F_VCO)

        # proportional gain at the lock point
        side_start = starts(state, v_lock, level, knock)[1]
        low, high = [pool.submit(oscillator, env, f"lock_{side}", bank, v_lock, rest + sign * V_PROP_SWING,
                                 PROP_STOP, STARTUP, side_start) for side, sign in (("low", -1), ("high", 1))]
        pole = pole.result()
        lock_delay, ref_delay = detector.result()
        rest_shift = injector_rest(env, lock_delay)
        low, high = low.result(), high.result()
        k_prop = fit_prop(low, high)

        # The proportional copies read the curve at v_lock itself, but earlier in the run than the
        # pair closes, so the first copy's own drift between the two windows carries them over.
        drift = first["f"] - frequency_between(first, STARTUP, PROP_STOP)
        missed = 0.5 * (low["f"] + high["f"]) + drift - F_VCO
        poly[-1] += missed
        v_lock = volts_for(poly, F_VCO)
        print(f"loop: the copies at v_lock run {missed / 1e6:+.3f} MHz from the channel over the pair's closed "
              f"cycles ({drift / 1e6:+.3f} MHz of drift after {PROP_STOP * 1e9:.0f} ns), so v_lock moves to "
              f"{v_lock:.4f} V", flush=True)

        # The integral starts where the loop will hold it: the oscillator at v_lock with v_prop on its
        # running rest, from the code whose modulated mean, not its table value, gives that.
        v_lock -= k_prop * rest_shift / float(np.polyval(np.polyder(poly), v_lock))
        table, inner = dac_near(env, table, code_for(table, v_lock))
        first_code = code_for(table, v_lock)
        tank = tank_level(first["waves"])
        offset = dac_mean(env, table, first_code, dac_state(inner, first_code), tank, pole)
        code = code_for(table, v_lock - offset)
        if int(code) not in table or int(code) + 1 not in table:
            raise measure.MeasureError(f"code {code:.3f} moved off the DAC codes run next to it")
        preset = {"code": code, "v_int": v_lock, "state": dac_state(inner, code)}

        # where fb falls in the loop after the start, from the loop deck itself
        loop_start = {f"xpll.{node}": volts for node, volts in starts(state, v_lock, level, knock)[0].items()}
        probe = pool.submit(probe_fb, env, preset, bank, first, lock_delay, ref_delay, loop_start)
        divider_delay = fb_delay(first)
        tank = float(np.mean([np.mean(first["waves"][f"v({net})"]) for net in ("i_p", "i_n")]))
        slope = float(np.polyval(np.polyder(poly), v_lock))
        lsb_volts = (table[255] - table[0]) / 255
        lsb_hz = abs(slope) * lsb_volts
        print(f"loop: bank {bank}, v_int {v_lock:.4f} V, preset code {code:.4f}, K_prop {k_prop / 1e6:.2f} MHz/V "
              f"(+-{V_PROP_SWING * 1e3:.0f} mV about {rest} V), slope {slope / 1e6:.1f} MHz/V, DAC LSB "
              f"{lsb_hz / 1e6:.3f} MHz, filter pole {pole / 1e6:.3f} MHz, ref buffer {ref_delay * 1e12:.1f} ps, "
              f"detector lock point {lock_delay * 1e12:.1f} ps after the reference", flush=True)
        if "--full-settling" in sys.argv[1:]:
            settled = full_settling(env, preset, bank, lock_delay, probe.result(), loop_start)
            print(f"full_settled = {int(settled)}")
            cpu.report("loop_full", started)
            return 0

        # settling run beside the probe and then the ten-cycle pair
        settling = pool.submit(settling_run, env, poly, v_lock, k_prop, preset, bank, lock_delay, divider_delay,
                               tank, table)
        ten = ten_cycles(env, preset, bank, lock_delay, ref_delay, probe.result(), loop_start, pool)
        settle = settling.result()
    figures = {"lsb_hz": lsb_hz, "lsb_volts": lsb_volts, "pole": pole, "k_prop": k_prop, "bank": bank, "code": code,
               "slope": slope, "rest_hz": k_prop * rest_shift}
    return report(settle, ten, figures, started)


def fb_delay(copy):
    """Delay from a tank edge to the fb edge that follows it, modulo one oscillator cycle."""
    time, waves = copy["time"], copy["waves"]
    fb_edges = measure.crossings(time, waves["v(fb)"] - waves["v(fb_b)"], 0.0)
    tank_edges = measure.crossings(time, waves["v(i_p)"] - waves["v(i_n)"], 0.0)
    if fb_edges.size < 2:
        raise measure.MeasureError("fewer than two fb edges in the oscillator copy")
    # count tank cycles between fb edges, because the copy's mean frequency drifts with its varactor groups
    inside = fb_edges[(fb_edges > tank_edges[0]) & (fb_edges < tank_edges[-1])]
    if inside.size < 2:
        raise measure.MeasureError("fewer than two fb edges inside the oscillator copy's tank edges")
    periods = measure.cycle_counts(tank_edges, inside)
    if np.any(periods != DIVIDE):
        raise measure.MeasureError(f"fb periods of {list(periods)} oscillator cycles, {DIVIDE} expected")
    delays = [edge - tank_edges[tank_edges < edge][-1] for edge in fb_edges if np.any(tank_edges < edge)]
    if not delays:
        raise measure.MeasureError("no tank edge before an fb edge in the oscillator copy")
    delay = float(np.median(delays))
    print(f"oscillator: fb follows a tank edge by {delay * 1e12:.1f} ps (modulo one oscillator cycle)", flush=True)
    return delay


def report(settle, ten, figures, started):
    verdict = settle["verdict"]
    errors_ps = settle["errors"] * 1e12
    print(f"settling: first error {errors_ps[0]:.2f} ps, held within {SETTLE_BOUND_PS} ps from cycle "
          f"{verdict['index']} of {errors_ps.size}, drift {verdict['drift'] * 1e12:.3f} ps and decision sum "
          f"{verdict['balance']} over the last {HOLD_CYCLES} (limit +-{SETTLED_SUM_LIMIT})", flush=True)
    for reason in verdict["reasons"]:
        print(f"settling: not settled: {reason}", flush=True)
    kicks = settle["kicks"]
    for setting, (shares, ratio, constant) in sorted(kicks.items()):
        print(f"settling: kick {measure.packet_total(shares, ratio) * 1e12:.4f} ps a decision at setting {setting}, "
              "by reference cycle " + " ".join(f"{share * 1e12:.4f}" for share in shares)
              + f", then a tail falling by {ratio:.2f} a cycle; {constant * 1e12:+.4f} ps a cycle at no net push",
              flush=True)
    kick = measure.packet_total(*kicks[KICK][:2]) if KICK in kicks else None
    if kick is None and KICK_START in kicks:
        # the 0.2 ps setting drives two of the 0.1 ps setting's MIM units
        kick = measure.packet_total(*kicks[KICK_START][:2]) * KICK / KICK_START
        print(f"settling: the run holds the 0.2 ps setting, so the 0.1 ps kick is taken as {KICK}/{KICK_START} of the "
              f"{KICK_START} setting's", flush=True)

    # count and sign of the ten-cycle run, which counts only if it closed near lock
    closing_ps = ten["closing"] * 1e12
    near = START_RANGE_PS[0] <= abs(closing_ps) <= START_RANGE_PS[1]
    if not near:
        print(f"ten cycles: the loop closed {closing_ps:.1f} ps from the lock point, outside "
              f"{START_RANGE_PS[0]:.0f} to {START_RANGE_PS[1]:.0f} ps, so the run counts for neither row", flush=True)
    else:
        print(f"ten cycles: the loop closed {closing_ps:.1f} ps from the lock point, fb "
              f"{'late' if closing_ps > 0 else 'early'}", flush=True)
    walk_ps = ten["twin_walk"] * 1e12
    still = abs(walk_ps) < TWIN_WALK_PS
    print(f"ten cycles: the twin walks {walk_ps:+.2f} ps a reference cycle after closing (straight-line fit)"
          + ("" if still else f", {TWIN_WALK_PS:.0f} ps or more, so the pair counts for neither row"), flush=True)
    near = near and still
    ratio_right = False
    if KICK_SIGN_RUN not in kicks:
        print("ten cycles: no kick to compare the correction with", flush=True)
    else:
        series = measure.packet_series(*kicks[KICK_SIGN_RUN][:2], CLOSED_CYCLES + 1)
        expected = measure.expected_correction(ten["decisions"], int(np.argmax(ten["fired"])), series)
        ratio = ten["moved"] / expected if expected else math.inf
        ratio_right = KICK_RATIO[0] <= ratio <= KICK_RATIO[1]
        print(f"ten cycles: {ten['moved'] * 1e12:.3f} ps against the twin, {expected * 1e12:.3f} ps from the "
              f"settling run's kick a packet at the same setting, ratio {ratio:.3f}", flush=True)
        if not ratio_right:
            print(f"ten cycles: the correction is outside {KICK_RATIO[0]} to {KICK_RATIO[1]} times what the settling "
                  "run's kick gives, so sign_right is 0", flush=True)
    counts = ten["counts"]
    print(f"settled = {int(verdict['settled'])}")
    print(f"count_right = {int(near and counts.size == CLOSED_CYCLES and all(c == DIVIDE for c in counts))}")
    print(f"sign_right = {int(near and ten['sign'] == 1 and ratio_right)}")
    print(f"power_mw = {ten['power'] * 1e3:.3f}")

    # integral zero and RC pole at the reset gain and the 0.1 ps setting
    step_hz = GAIN * figures["lsb_hz"] / (1 << logic.FRACTION_BITS)
    pole = figures["pole"]
    print(f"dac_lsb_mhz = {figures['lsb_hz'] / 1e6:.4f}")
    print(f"pole_mhz = {pole / 1e6:.4f}")
    print(f"k_prop_mhz_per_v = {figures['k_prop'] / 1e6:.3f}")
    print(f"bank = {figures['bank']}")
    print(f"preset_code = {figures['code']:.3f}")
    if kick is not None and kick > 0:
        zero = integral_zero(step_hz, kick)
        print(f"zero_mhz = {zero / 1e6:.4f}")
        print(f"pole_to_zero = {pole / zero:.2f}")
        print(f"kick_ps = {kick * 1e12:.4f}")
    else:
        print("loop: the settling run gives no kick of the right sign, so kick_ps and pole_to_zero are not printed")

    # The model gets the whole packets and a logic running from time zero. The injector's rest off the
    # fitted oscillator's moves the channel, the modulated mean moves the DAC, and v_int starts where the
    # filter's first section took it.
    shares = {setting: packet[0] for setting, packet in kicks.items()}
    fitted = kicks.get(KICK_START) or kicks.get(KICK)
    tail, rest_hz = (fitted[1], fitted[2] * F_VCO / T_REF) if fitted else (0.0, 0.0)
    channel = -(rest_hz - figures["rest_hz"]) / figures["slope"]
    print(f"model: the injector's rest moves the oscillator by {rest_hz / 1e3:+.1f} kHz in the run, "
          f"{figures['rest_hz'] / 1e3:+.1f} kHz of it in the preset, so the channel by {channel * 1e6:+.1f} uV of v_int",
          flush=True)
    conditions = {"k_prop": figures["k_prop"], "slope": figures["slope"], "dac_step": figures["lsb_volts"],
                  "pole": pole, "kick": kick, "band": BAND, "bank": figures["bank"],
                  "integral": figures["code"], "gain": GAIN, "kick_setting": SETTLE_KICK,
                  "kick_after": None, "kick_shares": shares, "tail_ratio": tail, "start": START,
                  "step": STEP_PS * 1e-12, "decisions": MODEL_DECISIONS, "rate": RATE, "held": 0,
                  "dac_offset": settle["dac_mean"] - channel, "start_offset": settle["start"] - channel}
    difference = model_error(settle, conditions)
    if difference is not None:
        print(f"model_error_pct = {difference:.2f}")
    cpu.report("loop", started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, corners.CornerError, RuntimeError, OSError,
            ValueError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
