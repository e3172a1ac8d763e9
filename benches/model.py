#!/usr/bin/env python3
# Phase-domain model bench
import collections
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())

from model import blocks, noise, rtl, runs  # noqa: E402
from model import tuning as tunings  # noqa: E402
from qpll import corner as corners  # noqa: E402
from qpll import cpu, spice  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
T_LOGIC = 2 * T_REF
CHANNELS = {1: 3.75e9, 0: 3.125e9}
RATES = {1: "15 Gb/s", 0: "12.5 Gb/s"}
FRACTION_BITS = 14
RESET_GAIN = 1
# tracking's integral gain and kick units at GAIN's reset value in each band (doc/registers.md)
TRACK_SCALE = {1: (1, 1), 0: (2, 2)}
FIRST_BANK = 2
# v_prop toggles this far either side of its rest. Over 100 mV the varactors' curve pulled the gain
# below the slope at rest.
PROP_STEP = 0.05
# cycles each decision is held in the kick deck, so that the leak settles (it keeps 70% a cycle)
PROP_HOLD = 16
KICK_CURRENT = 300e-6
KICKS = 20
# bypass deck: code edges after each logic edge, their length, the code walk's seed, and the weights fitted
BYPASS_DELAY = 1e-9
BYPASS_EDGE = 80e-12
BYPASS_SEED = 7
BYPASS_TAPS = 6
BYPASS_GLITCH_TAPS = 2
# free-running time before the kicks, and the v_int ramp's edges
SETTLE = 6e-9
EDGE = 0.1e-9
SLOW_EDGE = 0.4e-9
MAIN_STEPS = 32
OTHER_STEPS = 32
RETRY_STEPS = 40
TANK_DC = 1.2
COLD, HOT = -40.0, 125.0
# The 3.125 GHz band's drift bends between its ends, so that band is also fitted between them.
LOW_BAND_TEMPS = (COLD, 0.0, 27.0, 60.0, HOT)
SEEDS = (1, 2, 3)
# logic cycles run on after each lock for the decision sums (52 us, 63 sums a run)
LOCK_HOLD = 4096
# logic cycles of the traced run kept after its lock (2 us)
TRACE_AFTER = 156
# lock from reset across one bank step about each channel
SWEEP_POINTS = 9
# A clocked comparator has no DC operating point in evaluation, so .noise can't give the
# detector's input noise; the bench uses the detector's budget in its place and says so.
DETECTOR_BUDGET = 0.1e-12
JITTER_BAND = (10e3, 40e6)

# the kit varactor's expressions overflow while ngspice steps gmin, and it recovers; anything else fails
COSH = re.compile(r"^Error: [^\n]* out of range for [^\n]*\n(\s+in line b\.\S*\n)?", re.MULTILINE)
FAILED = re.compile(r"(^\s*error\b|\berror:|failed!|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"no such vector|cannot open|unknown subckt|could not find)", re.IGNORECASE | re.MULTILINE)

CORE_PORTS = ["d_i_p", "d_i_n", "d_q_p", "d_q_n", "g_i_p", "g_i_n", "g_q_p", "g_q_n", "sw_i_a", "sw_i_b",
              "sw_q_a", "sw_q_b", "ct_i", "ct_q", "gt_i", "gt_q", "s_i_p", "s_i_n", "s_q_p", "s_q_n", "st_i",
              "st_q", "vbp"]
OSCILLATOR = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(fb)", "v(fb_b)", "v(xchain.xfeedback.ck)", "v(div2)",
              "v(v_int)", "v(v_prop)"]
CORE = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"] + \
       [f"v(xchain.xoscillator.xqvco.{port})" for port in CORE_PORTS[4:22]] + \
       ["v(vbp)", "v(xchain.xoscillator.band_k)", "v(xchain.xoscillator.bank_2)", "v(xchain.xoscillator.bank_1)",
        "v(xchain.xoscillator.bank_0)"]


class BenchError(RuntimeError):
    """A step of the bench that failed."""


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def corner_include(env):
    lines = [f".include {env.header}", f".include {env.netlist}", f".include {env.stdcells}"]
    lines += [f".include {os.path.join(env.root, 'top', name)}" for name in ("qpll_loop.sp", "qvco.sp", "qpll.sp")]
    return "\n".join(lines) + "\n"


def run_deck(env, deck, name, inputs, timeout=1800):
    """Run benches/model/DECK.sp in its own folder with the include files in inputs."""
    folder = os.path.join(env.folder, name)
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    shutil.copy(os.path.join(env.root, "benches", "model", deck + ".sp"), os.path.join(folder, deck + ".sp"))
    files = {"corner.inc": corner_include(env),
             "control_load.inc": blocks.varactor_network(os.path.join(env.root, "blocks", "qvco_core.sp"))}
    files.update(inputs)
    for file_name, text in files.items():
        with open(os.path.join(folder, file_name), "w") as handle:
            handle.write(text)
    log = os.path.join(folder, deck + ".log")
    started = clock.time()
    print(f"model: {name} started", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck + ".sp"], cwd=folder, timeout=timeout,
                                capture_output=True, text=True)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from error
    text = (open(log).read() if os.path.exists(log) else "") + result.stdout + result.stderr
    print(f"model: {name} took {clock.time() - started:.0f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}; see {log}")
    found = FAILED.search(COSH.sub("", text))
    if found:
        raise BenchError(f"{name}: {found.group(0).strip()} in {log}")
    return folder, text


def read_waves(path, names):
    from qpll import measure
    try:
        return measure.read_wrdata(path, names)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error


def bits(bank):
    return (bank >> 2) & 1, (bank >> 1) & 1, bank & 1


def oscillator_inputs(temp, band, bank, rest, steps, kicks, settle, edge, stop):
    channel = CHANNELS[band]
    here, nxt = bits(bank), bits(bank + 1)
    return {"oscillator.inc": (
        f".temp {temp}\n"
        f".param band={band} mode={band} b2={here[0]} b1={here[1]} b0={here[2]} "
        f"u2={nxt[0]} u1={nxt[1]} u0={nxt[2]}\n"
        f".param rest={rest} step={1 / (channel * steps):.4e} period={1 / channel:.4e} "
        f"kick_current={KICK_CURRENT} kicks={kicks} prop_step={PROP_STEP} settle={settle:.4e} edge={edge:.4e} "
        f"stop={stop:.4e}\n")}


def settle_time(band):
    """Free-running time before the v_int ramp of a run without kicks, as long as the kicks and the
    v_prop square of a main run take, so that the varactor groups' bias has recharged."""
    return blocks.Timeline(1 / CHANNELS[band], KICKS).ramp


def oscillator(env, name, temp, band, bank, steps, kicks, with_bank_step, core=False, settle=SETTLE):
    """One oscillator run and its tuning figures."""
    timeline = blocks.Timeline(1 / CHANNELS[band], kicks, settle)
    stop = timeline.bank + 6e-9 if with_bank_step else timeline.ramp_end
    # A run that stops on a too-small step is tried once more at a finer step, which moves its
    # breakpoints. At ss the kit varactor's charge also overflowed in the 3.125 GHz band at both
    # steps where v_int fell from the supply to 0 V, so the last try has slower v_int edges.
    tries = [(steps, EDGE)] + ([(RETRY_STEPS, EDGE)] if steps < RETRY_STEPS else []) + [(RETRY_STEPS, SLOW_EDGE)]
    for index, (steps, edge) in enumerate(tries):
        if index:
            print(f"model: {name} stopped; again at {steps} steps a cycle and {edge * 1e9:g} ns v_int edges",
                  flush=True)
        try:
            folder, _ = run_deck(env, "oscillator", name,
                                 oscillator_inputs(temp, band, bank, rest(env), steps, kicks, settle, edge, stop))
            break
        except BenchError as error:
            if "exit" not in str(error) or index == len(tries) - 1:
                raise
    time, waves = read_waves(os.path.join(folder, "oscillator.txt"), OSCILLATOR)
    try:
        result = blocks.oscillator_run(time, waves, timeline, steps, with_bank_step)
    except blocks.BlockError as error:
        raise BenchError(f"{name}: {error}") from error
    result.update({"time": time, "waves": waves, "timeline": timeline, "temp": temp, "bank": bank})
    if core:
        result["core"] = read_waves(os.path.join(folder, "oscillator_core.txt"), CORE)
    return result


def rest(env):
    return round(env.vdd / 2, 6)


LockPoint = collections.namedtuple("LockPoint", "bank code volts slope lsb_hz drift_hz step_hz range_hz")


def lock_point(law, band, table, temperature, v_prop):
    """A band at the lock point that calibration keeps: its bank, code and v_int, the tuning slope, the DAC
    step, the drift from COLD to HOT, the step to the next bank code and the integral range, in Hz."""
    bank, code, volts = tunings.kept_bank(law, band, CHANNELS[band], table, temperature)
    slope = law.slope(band, bank, volts, temperature)
    codes = np.arange(len(table))
    lsb_volts = float(np.interp(code + 0.5, codes, table) - np.interp(code - 0.5, codes, table))

    def at(bank_code, v_int, temp=temperature):
        return law(band, bank_code, v_int, v_prop, temp)

    return LockPoint(bank, code, volts, slope, slope * lsb_volts, at(bank, volts, HOT) - at(bank, volts, COLD),
                     abs(at(bank, volts) - at(bank + 1, volts)), at(bank, table[-1]) - at(bank, table[0]))


def bank_step_hz(law, band, table, temperature):
    """Frequency step from the kept bank code to the next one, at the kept code's lock point."""
    bank, _, volts = tunings.kept_bank(law, band, CHANNELS[band], table, temperature)
    other = bank + 1 if bank < 7 else bank - 1
    rest_v = law.bands[band].v_prop_rest
    return abs(law(band, bank, volts, rest_v, temperature) - law(band, other, volts, rest_v, temperature))


def band_fit(main, others):
    """Band tuning from the main run, with its own bank step, and the runs at other temperatures.

    Each band takes its own bank unit, because in the 3.125 GHz band the open switched
    winding compresses the bank step as well as the varactors' range.
    """
    unit = tunings.bank_unit(*main["bank_frequencies"])
    temps, polys, spans, banks = [], [], [], []
    for run in [main] + others:
        feed, group, share = run["lags"]
        low, high = run["seen"]
        print(f"model: tuning at {run['temp']:g} C fitted within {run['worst'] / 1e6:.2f} MHz, v_int reaching the "
              f"varactors through {feed * 1e9:.1f} ns and {share * 100:.0f}% of it through {group * 1e9:.1f} ns more; "
              f"they saw {low:.2f} to {high:.2f} V, and the curve goes on straight beyond", flush=True)
        temps.append(run["temp"])
        polys.append(run["polynomial"])
        spans.append(run["seen"])
        banks.append(run["bank"])
    return tunings.Band(bank=main["bank"], unit=unit, temperatures=temps, polynomials=polys, spans=spans,
                        banks=banks, k_prop=main["k_prop"], v_prop_rest=main["rest"])


def core_noise_inputs(temp, main, band, bank, env):
    """Port voltages at eight points of one cycle before the kicks, as selectable parameters."""
    time, waves = main["core"]
    names = dict(zip(CORE, ["d_i_p", "d_i_n", "d_q_p", "d_q_n"] + CORE_PORTS[4:22] +
                     ["vbp", "band_k", "bank_2", "bank_1", "bank_0"]))
    phases, points = blocks.cycle_points(time, waves, main["timeline"].kick)
    lines = [f".temp {temp}", ".param ph=1"]
    for vector, port in names.items():
        if port in CORE_PORTS:
            choice = " : ".join(f"ph=={index + 1} ? {value:.6f}" for index, value in enumerate(points[vector][:-1]))
            lines.append(f".param hold_{port}={{{choice} : {points[vector][-1]:.6f}}}")
    here = bits(bank)
    lines.append(f".param band={band} b2={here[0]} b1={here[1]} b0={here[2]} v_int=0.9 v_prop={rest(env)}")
    return phases, {"core_noise.inc": "\n".join(lines) + "\n"}


def core_noise(env, main, band, bank):
    phases, inputs = core_noise_inputs(env.temp, main, band, bank, env)
    folder, _ = run_deck(env, "core_noise", "core_noise", inputs)
    spectra = []
    for point in range(1, 9):
        frequencies, density = blocks.spectrum(os.path.join(folder, f"core_noise_{point}.txt"))
        spectra.append(density)
    return phases, frequencies, np.array(spectra)


def dac(env, code):
    inputs = {"dac.inc": f".temp {env.temp}\n.param lock={int(round(code))} code_step=16 tank={TANK_DC} "
                         f"rest={rest(env)}\n"}
    folder, _ = run_deck(env, "dac", "dac", inputs)
    table = blocks.read_columns(os.path.join(folder, "dac_table.txt"), 2)
    if np.any(np.diff(table[:, 1]) <= 0):
        raise BenchError("the DAC transfer is not monotonic")
    full = np.interp(np.arange(256), table[:, 0], table[:, 1])
    step = blocks.read_columns(os.path.join(folder, "dac_step.txt"), 2)
    pole = blocks.exponential_pole(step[:, 0], step[:, 1], 100.2e-9)
    frequencies, density = blocks.spectrum(os.path.join(folder, "dac_noise.txt"))
    return full, pole, (frequencies, density)


def bypass_codes():
    """Code of each logic cycle of the bypass deck: a settle, the gear-2 toggle across the segment edge at
    128, a toggle inside a segment, steps of the two gears' sizes, and a bank step's compensation."""
    steps = np.random.default_rng(BYPASS_SEED).choice([-9, -2, 2, 9], size=12)
    return ([128] * 6 + [130, 126] * 4 + [120, 124] * 2 + list(128 + np.cumsum(steps))
            + [100] * 3 + [155] * 3 + [128] * 2)


def bit_sources(codes, vdd):
    """PWL sources d7 to d0 for a code each logic cycle, each edge BYPASS_EDGE long after BYPASS_DELAY."""
    lines = []
    for bit in range(7, -1, -1):
        levels = [vdd * ((int(code) >> bit) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                edge = BYPASS_DELAY + index * T_LOGIC
                points += [(edge, levels[index - 1]), (edge + BYPASS_EDGE, levels[index])]
        lines.append(f"Vd{bit} d{bit} 0 PWL(" + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")")
    return lines


def dac_bypass(env, table):
    """Weights of the bypassed DAC's response on the cores' v_int ports, and the figures of its toggle."""
    codes = bypass_codes()
    stop = BYPASS_DELAY + len(codes) * T_LOGIC + 0.1e-9
    lines = [f".temp {env.temp}", f".param tank={TANK_DC} rest={rest(env)} stop={stop:.5e}"]
    lines += bit_sources(codes, env.vdd) + [f"Vbypass bypass 0 {env.vdd}"]
    folder, _ = run_deck(env, "dac_bypass", "dac_bypass", {"dac_bypass.inc": "\n".join(lines) + "\n"})
    time, waves = read_waves(os.path.join(folder, "dac_bypass.txt"), ["v(v_int)"])
    volts = waves["v(v_int)"]
    per_cycle = np.repeat(codes, 2)
    means = blocks.cycle_means(time, volts, BYPASS_DELAY, T_REF, per_cycle.size)
    levels = np.asarray(table)[per_cycle]
    glitches = np.zeros(per_cycle.size)
    glitches[::2] = blocks.segment_glitches(codes)
    taps, glitch, residual = blocks.bypass_response(means, levels, glitches, BYPASS_TAPS, BYPASS_GLITCH_TAPS)

    # the gear-2 toggle across 128, and the compensation step
    # the last three pairs of the toggle, after a pair to settle
    toggle = range(8, 14)
    cycle_means = blocks.cycle_means(time, volts, BYPASS_DELAY, T_LOGIC, len(codes))
    at_130 = np.mean([cycle_means[index] for index in toggle if codes[index] == 130])
    at_126 = np.mean([cycle_means[index] for index in toggle if codes[index] == 126])
    step_at = codes.index(155)
    before = np.interp(BYPASS_DELAY + step_at * T_LOGIC, time, volts)
    after = np.interp(BYPASS_DELAY + (step_at + 1) * T_LOGIC, time, volts)
    share = (after - before) / (table[155] - table[100])
    print(f"model: bypassed DAC on the cores' v_int ports: mean over a logic cycle {at_130:.4f} V at code 130 and "
          f"{at_126:.4f} V at 126 in the 126/130 toggle, where the levels are {table[130]:.4f} and {table[126]:.4f} V; "
          f"a 55-code step is {share * 100:.0f}% there after one logic cycle", flush=True)
    print("model: bypassed DAC weights by reference cycle " + " ".join(f"{value:.3f}" for value in taps)
          + ", glitch " + " ".join(f"{value * 1e3:.3f}" for value in glitch)
          + f" mV a code, {residual * 1e3:.2f} mV rms left", flush=True)
    print(f"dac_bypass_toggle_mean_difference_mv = {(at_130 - at_126) * 1e3:.3f}")
    print(f"dac_bypass_step_share = {share:.3f}", flush=True)
    return tuple(taps), tuple(glitch)


def prop(env, v_int):
    """Packet of one decision on v_prop at the 0.1 ps setting (shares in volts, tail ratio, kick in volts)."""
    first = 3e-9
    inputs = {"prop.inc": f".temp {env.temp}\n.param first={first:g} hold={PROP_HOLD} tank={TANK_DC} "
                          f"v_int={v_int:.4f} kick1=0 kick0=1\n"}
    folder, _ = run_deck(env, "prop", "prop", inputs)
    wave = blocks.read_columns(os.path.join(folder, "prop_wave.txt"), 4)
    offset = wave[:, 1] - wave[:, 3]
    means = blocks.cycle_means(wave[:, 0], offset, first, T_REF, 2 * PROP_HOLD)
    print("model: v_prop offset by cycle (mV) " + " ".join(f"{value * 1e3:.3f}" for value in means), flush=True)
    return blocks.packet(means, PROP_HOLD), blocks.spectrum(os.path.join(folder, "prop_noise.txt"))


def packets(kick, first, ratio):
    """Shares of a packet for each kick setting: the first cycle as measured, then a share that the
    leak decays by ratio each cycle, sized so that the whole packet moves the measured kick."""
    second = (kick - first) * (1 - ratio)
    return {setting: (setting * first, setting * second) for setting in range(4)}


def block_noise(env):
    inputs = {"block_noise.inc": f".temp {env.temp}\n"}
    folder, text = run_deck(env, "block_noise", "block_noise", inputs)
    values = spice.measures(text, ["pad_slew"])
    return {name: blocks.spectrum(os.path.join(folder, f"noise_{name}.txt"))
            for name in ("ref", "divider")} | {"pad_slew": values["pad_slew"]}


def input_jitter(spectra, div2_slew, vdd):
    """Timing jitter of one edge of the reference path, the divider and the detector input."""
    low = JITTER_BAND[0]
    return {
        "reference and ref_buf": noise.edge_noise(spectra["ref"], spectra["pad_slew"], vdd, low),
        "dividers": noise.edge_noise(spectra["divider"], div2_slew, vdd, low),
        "detector input (budget)": DETECTOR_BUDGET,
    }


def write_phase_noise(path, frequencies, f_vco, free, output, corner):
    """Phase noise by source in dBc/Hz for the plot script."""
    def dbc(density):
        return 10 * np.log10(np.maximum((2 * math.pi * f_vco) ** 2 * density / 2, 1e-300))

    names = list(output)
    with open(path, "w") as handle:
        handle.write(f"# model estimate at corner {corner}, 3.75 GHz; dBc/Hz\n")
        handle.write(",".join(["frequency_hz", "free-running oscillator", "total"] + names) + "\n")
        total = dbc(sum(output.values()))
        columns = [dbc(free), total] + [dbc(output[name]) for name in names]
        for index, frequency in enumerate(frequencies):
            handle.write(",".join([f"{frequency:.6e}"] + [f"{column[index]:.2f}" for column in columns]) + "\n")


def free_running(env, band):
    """Free-running phase noise of the oscillator alone in one band, from its kicks and core noise."""
    start = cpu.child_seconds()
    print(f"model: corner {env.name}, {env.vdd} V, {env.temp} C, free-running oscillator in the "
          f"{CHANNELS[band] / 1e9:g} GHz band", flush=True)
    name = f"oscillator_free_{band}"
    try:
        run = oscillator(env, name, env.temp, band, FIRST_BANK, MAIN_STEPS, KICKS, False, True)
    except BenchError as error:
        # with the core's transistor fingers gathered into devices the kit varactor's charge
        # overflowed at ss in the 3.125 GHz band at both step sizes; the same core with its
        # fingers apart is the extraction as drawn, at about twice the CPU time
        if "exit" not in str(error):
            raise
        print(f"model: {name} stopped with the fingers gathered ({error}); again with them apart", flush=True)
        env = corners.from_environment(gather_fingers=False)
        run = oscillator(env, name, env.temp, band, FIRST_BANK, MAIN_STEPS, KICKS, False, True)
    phases, frequencies, spectra = core_noise(env, run, band, FIRST_BANK)
    timeline = run["timeline"]
    sensitivity, _ = noise.impulse_sensitivity(run["crossings"], timeline.kick_times(),
                                               timeline.kick_charges(KICK_CURRENT))
    free = noise.oscillator_noise(CHANNELS[band], sensitivity, phases, frequencies, spectra)
    value = free.phase_noise_dbc([1e6])[0]
    print(f"model: free-running oscillator in the {CHANNELS[band] / 1e9:g} GHz band, bank {FIRST_BANK}: "
          f"{value:.1f} dBc/Hz at 1 MHz (estimate)", flush=True)
    print(f"oscillator_pn_1mhz_dbc = {value:.2f}")
    cpu.report("model", start)
    return 0


def main():
    env = corners.from_environment()
    if len(sys.argv) == 3 and sys.argv[1] == "--free-running":
        return free_running(env, int(sys.argv[2]))
    if len(sys.argv) != 1:
        raise BenchError("usage: model.py [--free-running BAND]")
    start = cpu.child_seconds()
    own_start = own_seconds()
    print(f"model: corner {env.name}, {env.vdd} V, {env.temp} C", flush=True)
    ends = [temp for temp in (COLD, HOT) if abs(temp - env.temp) > 1]
    low_temps = [temp for temp in LOW_BAND_TEMPS if abs(temp - env.temp) > 1]

    # block simulations at this corner, two at a time
    with ThreadPoolExecutor(2) as pool:
        main_run = pool.submit(oscillator, env, "oscillator_main", env.temp, 1, FIRST_BANK, MAIN_STEPS, KICKS,
                               True, True)
        dac_result = dac(env, 128)
        bypass_run = pool.submit(dac_bypass, env, dac_result[0])
        (share_volts, tail_ratio, kick_volts), prop_spectrum = prop(env, 0.9)
        spectra = block_noise(env)
        low_band = oscillator(env, "oscillator_band0", env.temp, 0, FIRST_BANK, OTHER_STEPS, KICKS, True)
        main = main_run.result()
        bypass_taps, bypass_glitch = bypass_run.result()
    main["rest"] = rest(env)
    low_band["rest"] = rest(env)
    table, pole, dac_spectrum = dac_result
    band1 = band_fit(main, [])
    band0 = band_fit(low_band, [])
    law = tunings.Tuning(bands={0: band0, 1: band1})
    bank, code, v_lock = tunings.kept_bank(law, 1, CHANNELS[1], table, env.temp)
    print(f"model: 3.75 GHz at bank {bank}, v_int {v_lock:.4f} V, code {code:.2f}", flush=True)
    low_bank, low_code, low_v = tunings.kept_bank(law, 0, CHANNELS[0], table, env.temp)
    print(f"model: 3.125 GHz at bank {low_bank}, v_int {low_v:.4f} V, code {low_code:.2f}", flush=True)

    # the other temperatures at each band's kept bank, beside the core noise
    with ThreadPoolExecutor(2) as pool:
        end_runs = [pool.submit(oscillator, env, f"oscillator_{temp:+.0f}C", temp, 1, bank, OTHER_STEPS, 0, False)
                    for temp in ends]
        low_runs = [pool.submit(oscillator, env, f"oscillator_band0_{temp:+.0f}C", temp, 0, low_bank, OTHER_STEPS,
                                0, False, settle=settle_time(0)) for temp in low_temps]
        core = core_noise(env, main, 1, FIRST_BANK)
        others = [run.result() for run in end_runs]
        low_others = [run.result() for run in low_runs]
    band1 = band_fit(main, others)
    band0 = band_fit(low_band, low_others)
    law = tunings.Tuning(bands={0: band0, 1: band1})
    bank, code, v_lock, slope, lsb_hz, drift, step_hz, range_hz = lock_point(law, 1, table, env.temp, rest(env))
    k_prop = main["k_prop"]
    f_vco = CHANNELS[1]
    kick = k_prop * kick_volts * T_REF / f_vco
    first_share = k_prop * share_volts[0] * T_REF / f_vco
    print(f"model: {first_share / kick * 100:.0f}% of the kick in the first cycle and the rest decaying by "
          f"{tail_ratio:.3f} a cycle; K_prop through a lag of {main['k_prop_lag'] * 1e9:.2f} ns under a drift, "
          f"{main['k_prop_residual'] / 1e3:.0f} kHz rms left", flush=True)
    print(f"model: K_prop {k_prop / 1e6:.2f} MHz/V, kick {kick * 1e12:.4f} ps ({kick_volts * 1e3:.3f} mV on v_prop), "
          f"DAC LSB {lsb_hz / 1e6:.3f} MHz, pole {pole / 1e6:.3f} MHz, bank step {step_hz / 1e6:.1f} MHz, "
          f"range {range_hz / step_hz:.2f} bank steps, drift {drift / 1e6:.1f} MHz from {COLD:g} to {HOT:g} C",
          flush=True)
    if not kick > 0:
        raise BenchError(f"the proportional path moves the phase the wrong way ({kick * 1e12:.4f} ps)")

    # the 3.125 GHz band at its own lock point
    low_bank, low_code, low_v, _, low_lsb_hz, low_drift, low_step_hz, low_range_hz = \
        lock_point(law, 0, table, env.temp, rest(env))
    low_k_prop = low_band["k_prop"]
    low_kick = low_k_prop * kick_volts * T_REF / CHANNELS[0]
    print(f"model: 3.125 GHz band at bank {low_bank}, code {low_code:.2f}: K_prop {low_k_prop / 1e6:.2f} MHz/V, "
          f"kick {low_kick * 1e12:.4f} ps, DAC LSB {low_lsb_hz / 1e6:.3f} MHz, bank step {low_step_hz / 1e6:.1f} MHz, "
          f"drift {low_drift / 1e6:.1f} MHz from {COLD:g} to {HOT:g} C", flush=True)
    for band, (band_bank, band_v, band_lsb) in ((1, (bank, v_lock, lsb_hz)), (0, (low_bank, low_v, low_lsb_hz))):
        steepest = tunings.steepest_drift(law, band, band_bank, band_v, rest(env), COLD, HOT)
        gain = RESET_GAIN * TRACK_SCALE[band][0]
        follows = 2 * gain * band_lsb / (1 << FRACTION_BITS) / runs.LOGIC_PERIOD
        print(f"model: {CHANNELS[band] / 1e9:g} GHz band drifts at most {abs(steepest) / 1e6:.3f} MHz/C at its lock "
              f"point, {abs(steepest) * (HOT - COLD) / runs.RAMP_TIME * 1e-6 / 1e3:.2f} kHz/us at the ramps' rate; "
              f"the integral follows at most {follows * 1e-6 / 1e3:.2f} kHz/us at an integral gain of {gain}",
              flush=True)

    # oscillator noise from the impulse sensitivity and the core's noise over its cycle
    timeline = main["timeline"]
    charges = timeline.kick_charges(KICK_CURRENT)
    sensitivity, isf_phases = noise.impulse_sensitivity(main["crossings"], timeline.kick_times(), charges)
    point_phases, core_frequencies, core_spectra = core
    oscillator_noise = noise.oscillator_noise(f_vco, sensitivity, point_phases, core_frequencies, core_spectra)
    isf = sensitivity(np.linspace(0, 1, 64, endpoint=False))
    print(f"model: impulse sensitivity {np.sqrt(np.mean(isf ** 2)):.3g} s/C rms, {np.mean(isf):.3g} s/C mean, "
          f"from {isf_phases.size} kicks, "
          f"free-running oscillator {oscillator_noise.phase_noise_dbc([1e6])[0]:.1f} dBc/Hz at 1 MHz (estimate)",
          flush=True)

    # edge jitter of the reference path and the divider
    time, waves = main["time"], main["waves"]
    div2_slew = blocks.edge_slew(time, waves["v(div2)"], env.vdd / 2)
    edges = input_jitter(spectra, div2_slew, env.vdd)
    for name, value in edges.items():
        print(f"model: {name}: {value * 1e15:.1f} fs rms an edge (estimate)", flush=True)

    # random jitter with the detector gain at its fixed point
    frequencies = np.geomspace(1e3, F_REF / 2, 500)
    integral_hz = RESET_GAIN * lsb_hz / (1 << FRACTION_BITS)
    loop = noise.Loop(f_ref=F_REF, f_vco=f_vco, kick=kick, integral_hz=integral_hz, pole=pole)
    prop_f, prop_s = prop_spectrum
    dac_f, dac_s = dac_spectrum
    sources = {name: ("input", 2 * value ** 2 / F_REF * np.ones_like(frequencies)) for name, value in edges.items()}
    sources["oscillator"] = ("free", oscillator_noise.timing_density(frequencies))
    sources["DAC and res_high_po string"] = ("free", noise.free_timing(frequencies, slope, dac_f, dac_s, f_vco))
    sources["prop_inj"] = ("free", noise.free_timing(frequencies, k_prop, prop_f, prop_s, f_vco))
    sources["delta-sigma"] = ("free", noise.modulator_timing(frequencies, lsb_hz, pole, f_vco, F_REF / 2))
    jitter, sigma, gain, output = noise.jitter_estimate(loop, frequencies, sources, *JITTER_BAND)
    print(f"model: detector sees {sigma * 1e12:.3f} ps rms, K_bb {gain * 1e-12:.3f} /ps", flush=True)
    for name, density in output.items():
        print(f"model: jitter from {name}: {noise.rms(frequencies, density, *JITTER_BAND) * 1e12:.3f} ps rms "
              "(estimate)", flush=True)
    write_phase_noise(os.path.join(env.folder, "phase_noise.csv"), frequencies, f_vco,
                      oscillator_noise.timing_density(frequencies), output, env.name)

    # plant figures for the time-domain runs
    input_sigma = math.sqrt(sum(value ** 2 for value in edges.values()))
    params = runs.MeasuredParameters(
        dac_low_v=float(table[0]), dac_high_v=float(table[-1]), dac_pole_hz=pole, k_prop_hz_per_v=k_prop,
        v_prop_rest=rest(env), kick_s=kick, kick_packets=packets(kick, first_share, tail_ratio),
        kick_tail_ratio=tail_ratio, detector_noise_s=input_sigma,
        oscillator_walk_s=math.sqrt(oscillator_noise.white * T_REF / 2), dac_table=tuple(float(v) for v in table),
        varactor_lags=tuple(float(value) for value in main["lags"]), kick_channel_hz=f_vco,
        bypass_taps=bypass_taps, bypass_glitch=bypass_glitch)

    # reset to lock, both rates and several seeds, the worst kept, each run then held in lock
    times, sums, steady, by_run, locked_runs, losses = [], [], [], [], 0, 0
    trace = runs.Trace(CHANNELS[1], TRACE_AFTER)
    for rate in (1, 0):
        for seed in SEEDS:
            record = trace if (rate, seed) == (1, SEEDS[0]) else None
            run = runs.lock_and_hold(params, law, rate, seed, env.temp, LOCK_HOLD, record=record)
            times.append(run.locked)
            if run.locked is None:
                print(f"model: rate {rate}, seed {seed}: no lock within 40 us, so no decision sums", flush=True)
                continue
            outputs = run.logic.outputs
            found = runs.decision_sums(run.pairs)
            sums += found
            by_run.append(found)
            locked_runs += 1
            if run.lost is None:
                steady += found
            else:
                losses += 1
            held_text = "lock held" if run.lost is None else f"lock lost {run.lost} cycles after lock"
            sums_text = "{} decision sums, {:.1f} rms, up to {}".format(len(found), *runs.sum_figures(found)) \
                if found else "no decision sum"
            print(f"model: rate {rate}, seed {seed}: lock {run.locked * 1e6:.2f} us after reset; {LOCK_HOLD} "
                  f"cycles on, bank {outputs.bank}, code {outputs.dac}, {held_text}, {sums_text}", flush=True)
    worst = runs.worst_lock(times)

    # the first run's trace from reset
    path = os.path.join(env.folder, "lock_from_reset.txt")
    rows = trace.write(path, f"lock from reset at 15 Gb/s (rate 1, seed {SEEDS[0]}), corner {env.name}, "
                             f"{env.vdd} V, {env.temp} C, phase-domain model with pll_ctrl in Verilator")
    print(f"model: wrote {rows} cycles of the rate 1, seed {SEEDS[0]} run to {os.path.basename(path)}", flush=True)

    # lock from reset with the oscillator swept across one bank step about each channel
    sweep, traces = [], {}
    sweep_start = own_seconds()
    for rate in (1, 0):
        sweep_step_hz = bank_step_hz(law, rate, table, env.temp)
        offsets = runs.channel_offsets(sweep_step_hz, SWEEP_POINTS)
        print(f"model: channel sweep at {RATES[rate]}: bank step {sweep_step_hz / 1e6:.1f} MHz, {len(offsets)} offsets "
              f"from {offsets[0] / 1e6:+.1f} to {offsets[-1] / 1e6:+.1f} MHz, seeds {SEEDS[0]} to {SEEDS[-1]}",
              flush=True)
        for seed in SEEDS:
            for offset in offsets:
                trace = runs.Trace(CHANNELS[rate], TRACE_AFTER)
                law.offset = offset
                try:
                    run = runs.lock_and_hold(params, law, rate, seed, env.temp, TRACE_AFTER + 2, record=trace)
                    integral = None
                    if run.locked is not None:
                        integral = runs.read_in_loop(run.logic, run.plant, rtl.ADDR_DAC) / 256.0
                finally:
                    law.offset = 0.0
                item = runs.SweepRun(rate, offset, offset / sweep_step_hz, seed, run.locked, integral, run)
                sweep.append(item)
                traces[id(item)] = trace
                shown = "no lock within 40 us" if run.locked is None else \
                    f"lock {run.locked * 1e6:.2f} us, bank {run.logic.outputs.bank}, integral {integral:.1f}"
                print(f"model: rate {rate}, seed {seed}, oscillator {offset / 1e6:+.1f} MHz "
                      f"({offset / sweep_step_hz:+.3f} bank step) from its channel: {shown}", flush=True)
    worst_run = runs.worst_sweep(sweep)
    worst_any = math.inf if worst_run.locked is None else worst_run.locked
    print(f"model: channel sweep took {(own_seconds() - sweep_start) / 60:.2f} CPU minutes for {len(sweep)} runs",
          flush=True)
    print(f"model: worst lock from reset over the sweep: rate {worst_run.rate} ({RATES[worst_run.rate]}), "
          f"oscillator {worst_run.offset_hz / 1e6:+.1f} MHz ({worst_run.share:+.3f} bank step) from its channel, "
          f"seed {worst_run.seed}: {min(worst_any, 40e-6) * 1e6:.2f} us", flush=True)
    path = os.path.join(env.folder, "lock_from_reset_worst.txt")
    rows = traces[id(worst_run)].write(
        path, f"worst lock from reset over the channel sweep at {RATES[worst_run.rate]} (rate {worst_run.rate}, "
              f"seed {worst_run.seed}), oscillator {worst_run.offset_hz / 1e6:+.1f} MHz from its channel, "
              f"corner {env.name}, {env.vdd} V, {env.temp} C, phase-domain model with pll_ctrl in Verilator")
    print(f"model: wrote {rows} cycles of the worst sweep run to {os.path.basename(path)}", flush=True)

    # temperature ramps at each rate, from the sweep lock whose integral lies furthest from mid-scale
    ramps = {}
    for rate in (1, 0):
        start_run = runs.furthest_from_mid([item for item in sweep if item.rate == rate])
        print(f"model: ramps at {RATES[rate]} start from the sweep lock furthest from mid-scale: seed "
              f"{start_run.seed}, oscillator {start_run.offset_hz / 1e6:+.1f} MHz from its channel, integral "
              f"{start_run.integral:.1f}, taken from {env.temp:g} to {COLD:g} C at the ramps' rate first", flush=True)
        law.offset = start_run.offset_hz
        try:
            ramp = runs.temperature_ramps(params, law, start_run.seed, start=start_run.run)
        finally:
            law.offset = 0.0
        ramps[rate] = ramp
        print(f"model: ramps at {RATES[rate]}: {ramp.slips} cycle slips, {ramp.lock_losses} losses of lock, peak phase "
              f"error {ramp.peak_error * 1e12:.3f} ps, {ramp.bank_steps} bank steps, DAC code within {ramp.codes[0]} "
              f"to {ramp.codes[1]}", flush=True)
    sweep, traces = None, None

    # figures of the specification's rows first
    print("model: random_jitter_ps is an estimate from the impulse sensitivity and .noise at points of the cycle, "
          "because ngspice has no periodic noise analysis and its devices are silent in transient", flush=True)
    print(f"random_jitter_ps = {jitter * 1e12:.4f}")
    print(f"lock_time_us = {min(worst, 40e-6) * 1e6:.3f}")
    print(f"lock_time_worst_us = {min(worst_any, 40e-6) * 1e6:.3f}")
    # a bench without decision sums goes on to its other figures and then fails
    try:
        sum_rms, sum_peak = runs.sum_figures(sums)
    except runs.RunError as error:
        sum_rms = None
        print(f"model: failed: {error} from any of {len(times)} runs", flush=True)
    else:
        print(f"model: decision sums over two lock windows (256 decisions) at every window end in lock: "
              f"{len(sums)} sums from {locked_runs} of {len(times)} runs, {LOCK_HOLD} cycles after each lock",
              flush=True)
        if steady and len(steady) < len(sums):
            print("model: runs that held lock throughout: {} sums, {:.2f} rms, up to {}".format(
                len(steady), *runs.sum_figures(steady)), flush=True)
        # how often the lock test at the reset limit would refuse a loop that is in lock
        limit_logic = rtl.Logic()
        limit_logic.reset()
        limit = limit_logic.read(rtl.ADDR_LOCK) & 0xFF
        outside, total, longest = runs.refusals(by_run, limit)
        print(f"model: at the LOCK[7:0] reset value of {limit}, {outside} of {total} sums in lock lie outside, "
              f"at most {longest} window ends in a row", flush=True)
        print(f"lock_sum_rms = {sum_rms:.2f}")
        print(f"lock_sum_peak = {sum_peak}", flush=True)
    print(f"lock_hold_losses = {losses}", flush=True)
    for rate, suffix in ((1, "15g"), (0, "12g5")):
        print(f"ramp_cycle_slips_{suffix} = {ramps[rate].slips}")
        print(f"ramp_lock_losses_{suffix} = {ramps[rate].lock_losses}")
        print(f"ramp_peak_phase_error_{suffix}_ps = {ramps[rate].peak_error * 1e12:.3f}")
    print(f"ramp_cycle_slips = {max(ramp.slips for ramp in ramps.values())}")
    print(f"ramp_lock_losses = {max(ramp.lock_losses for ramp in ramps.values())}")
    print(f"ramp_peak_phase_error_ps = {max(ramp.peak_error for ramp in ramps.values()) * 1e12:.3f}")
    print(f"ramp_bank_steps = {max(ramp.bank_steps for ramp in ramps.values())}", flush=True)

    # forced bank steps both ways, each from lock at this corner
    # (a step that can't be made in lock prints no figure, so that its rows fail for want of one)
    hits, slips = {}, {}
    step_start = own_seconds()
    print(f"model: forced steps ramp the oscillator offset by {runs.FORCED_RAMP_HZ_PER_S / 1e9:g} GHz/s for at most "
          f"{runs.FORCED_RAMP_LIMIT_S * 1e3:g} ms", flush=True)
    for name, direction in (("up", 1), ("down", -1)):
        try:
            step = runs.forced_step(params, law, SEEDS[0], env.temp, direction)
        except runs.RunError as error:
            print(f"model: no forced bank step {name}: {error}", flush=True)
            continue
        print(f"model: forced bank step {name} after {step.ramp_s * 1e3:.1f} ms of ramp, "
              f"{step.lock_losses} losses of lock on the way", flush=True)
        if step.lock_losses:
            print(f"model: no forced bank step {name} in lock", flush=True)
            continue
        hits[name], slips[name] = step.hit, step.slips
        # a step up adds TRIGGER_LOW and a step down TRIGGER_HIGH (doc/registers.md)
        applied = step.applied[0] if direction == 1 else step.applied[1]
        unscaled = -step.stored[1] if direction == 1 else -step.stored[0]
        print(f"model: forced bank step {name}, {step.bank_before} -> {step.bank_after} at DAC code {step.code}: "
              f"the law needs {step.needed:+.2f} codes there and the logic added {applied:+.2f}, scaled from "
              f"{unscaled:+.2f} (STEP_UP {step.stored[0]:+.2f}, STEP_DOWN {step.stored[1]:+.2f}), which would "
              f"have missed by {step.needed - unscaled:+.2f}; phase hit {step.hit * 1e12:.1f} ps, "
              f"{step.slips} cycle slips", flush=True)
        print(f"forced_step_{name}_phase_hit_ps = {step.hit * 1e12:.2f}")
        print(f"forced_step_{name}_slips = {abs(step.slips)}")
        print(f"forced_step_{name}_difference_error_codes = {step.needed - applied:.2f}", flush=True)
    if len(hits) == 2:
        print(f"forced_step_phase_hit_ps = {max(hits.values()) * 1e12:.2f}")
        print(f"forced_step_slips = {max(abs(value) for value in slips.values())}", flush=True)
    print(f"model: forced steps took {(own_seconds() - step_start) / 60:.2f} CPU minutes", flush=True)

    preset = {"band": 1, "bank": bank, "integral": code, "gain": RESET_GAIN, "kick": 1, "rate": 1, "start": 0}
    critical = runs.critical_phase(params, law, preset, env.temp)
    zero = integral_hz / (kick * f_vco) / (2 * math.pi)
    print(f"critical_phase_ps = {critical * 1e12:.2f}")
    print(f"dac_pole_mhz = {pole / 1e6:.4f}")
    low_gain, low_units = TRACK_SCALE[0]
    low_zero = low_gain * RESET_GAIN * low_lsb_hz / (1 << FRACTION_BITS) / (low_units * low_kick * CHANNELS[0]) \
        / (2 * math.pi)
    print(f"pole_to_zero = {pole / zero:.3f}")
    print(f"pole_to_zero_12g5 = {pole / low_zero:.3f}")
    print(f"kick_ps = {kick * 1e12:.4f}")
    print(f"kick_12g5_ps = {low_units * low_kick * 1e12:.4f}")
    print(f"drift_mhz = {drift / 1e6:.2f}")
    print(f"drift_12g5_mhz = {low_drift / 1e6:.2f}")
    print(f"range_bank_steps = {range_hz / step_hz:.3f}")
    print(f"range_12g5_bank_steps = {low_range_hz / low_step_hz:.3f}")
    print(f"oscillator_pn_1mhz_dbc = {oscillator_noise.phase_noise_dbc([1e6])[0]:.2f}")

    # the model runs in this process, so its own CPU time is counted beside the simulators'
    cpu.report("model", start - (own_seconds() - own_start))
    return 1 if sum_rms is None else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.BlockError, noise.NoiseError, tunings.TuningError, runs.RunError,
            spice.SimulationError, corners.CornerError, OSError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
