#!/usr/bin/env python3
# Closed-loop bench
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())

from qpll import corner as corners  # noqa: E402
from qpll import logic, measure, spice  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
DIVIDE = 24
F_VCO = DIVIDE * F_REF
T_LOGIC = 2 * T_REF
RATE = 1
BAND = 1
BANK = 2
KICK = 1
KICK_START = 2
KICK_START_TIME = 1e-6
KICK_SIGN_RUN = 2
KICK_PS = 0.1
SIGN_OFFSET_PS = 40.0
SIGN_RESOLUTION_PS = 0.5
STARTUP = 20e-9
OPEN_STOP = 48e-9
OPEN_CYCLES = 2
CLOSED_CYCLES = 10
SLEW_CYCLES = 30
GAIN_ADDRESS = 0x1
GAIN = 2
STEP_PS = 10.0
HOLD_CYCLES = 256
SETTLE_CYCLES = 380
SETTLE_BOUND_PS = 2.0
V_INT_POINTS = [0.3, 0.6, 0.9, 1.2, 1.5]
V_PROP_STEP = 0.2
OSCILLATOR_STOP = 32e-9
OSCILLATOR_WINDOW = 14e-9
TANK_DC = 1.2
SOURCE_EDGE = 150e-12
# first steps for a transient that stops in its first picosecond, tried in turn
FIRST_STEPS = (1e-12, 0.2e-12, 0.04e-12)
DITHER_STOP = 1.2e-6
DITHER_AVERAGE = 8

TANK_NETS = re.compile(r"^d_[iq]_[pn]$")
PASSIVE = re.compile(r"__(res_|cap_mim|cap_var)")
STOPS = {"vdd", "vss", "tank"}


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
        net = min(frontier)  # in name order, so that the copy comes out the same in every process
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
    return "\n".join(lines) + "\n"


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
    """.ic values for the DAC, its filter and the varactor feeds.

    The logic's outputs reach the transistors only after time zero, so the
    operating point sees code 0. Without these the string and the filter would
    start from code 0 and pull v_int off its preset for a microsecond, and the
    kit varactor model overflows while the solver searches. state holds the
    DAC's own nodes at the preset's integer code.
    """
    chain = filter_nets(root)
    values = [f"v({dac}.{net})={volts:.6f}" for net, volts in sorted(state.items()) if net not in chain]
    values += [f"v({dac}.{net})={v_int:.6f}" for net in chain]
    for net in sorted(set(re.findall(r"\b(v[ip]_[iq])\b", control_load(root)))):
        values.append(f"v({core}.{net})={v_int if net.startswith('vi') else rest:.6f}")
    return " ".join(values)


def header(env, *tops):
    lines = [f".include {env.header}", f".include {env.netlist}", f".include {env.stdcells}"]
    lines += [f".include {os.path.join(env.root, 'top', name)}" for name in tops]
    return "\n".join(lines) + "\n"


def prop_rest(env):
    """Rest voltage of v_prop: the injector's leak ties it to vmid, half the supply by two equal resistors."""
    return round(env.vdd / 2, 6)


def supplies(env):
    return f"Vdd vdd 0 {env.vdd}\nVss vss 0 0\n"


def reference(env, first_edge, name="ref_in"):
    """Reference source from 50 ohm and a pad; its 50% point crosses at first_edge."""
    delay = first_edge - SOURCE_EDGE / 2
    return (f"Vreference ref_source 0 PULSE(0 {env.vdd} {delay:.6e} {SOURCE_EDGE:g} {SOURCE_EDGE:g} "
            f"{T_REF / 2 - SOURCE_EDGE:.6e} {T_REF:.6e})\n"
            f"Rreference ref_source {name} 50\nCpad {name} 0 300f\n")


def oscillator_copy(env, bank, index, v_int, v_prop):
    """One copy of the loaded oscillator at one control point, in a deck of its own.

    Copy 0 also carries the TSPC divider, for the delay from the tank to fb. Each copy
    has its own bias: copies that share vbp pull one another through the heads.
    """
    name = f"oscillator{index}"
    text = [f"* oscillator tuning at one corner, copy {index}\n", header(env, "qpll_loop.sp", "qvco.sp", "qpll.sp"),
            supplies(env)]
    levels = {"band": BAND, "mode": RATE, "bank2": (bank >> 2) & 1, "bank1": (bank >> 1) & 1, "bank0": bank & 1}
    for level_name, level in levels.items():
        text.append(f"V{level_name} {level_name} 0 {env.vdd * level}\n")
    text.append(f"Xbias{index} vbn{index} vbp{index} vmid{index} vdd vss bias\n")
    text.append(f"Vint{index} vi{index} 0 {v_int}\nVprop{index} vp{index} 0 {v_prop}\n")
    outputs = " ".join(f"ck{index}_{side}" for side in ("ip", "in", "qp", "qn"))
    vectors = [f"v(i{index}p)", f"v(i{index}n)", f"v(q{index}p)", f"v(q{index}n)"]
    if index == 0:
        text.append(f"Xchain{index} vi{index} vp{index} i{index}p i{index}n q{index}p q{index}n fb0 fbb0 "
                    f"div{index} {outputs} vbn{index} vbp{index} band mode bank2 bank1 bank0 vdd vss "
                    "oscillator_chain\n")
        text.append("Cload_fb fb0 0 15f\nCload_fbb fbb0 0 15f\n")
        vectors = ["v(fb0)", "v(fbb0)"] + vectors
    else:
        text.append(f"Xosc{index} vi{index} vp{index} i{index}p i{index}n q{index}p q{index}n "
                    f"div{index} {outputs} vbn{index} vbp{index} band bank2 bank1 bank0 vdd vss oscillator\n")
        text.append(f"Cload_div{index} div{index} 0 5f\n")
    for side in ("ip", "in", "qp", "qn"):
        text.append(f"Cload{index}_{side} ck{index}_{side} 0 100f\n")
    text.append(f".ic v(i{index}p)={TANK_DC + 0.05} v(i{index}n)={TANK_DC - 0.05}\n")
    step = 1 / (F_VCO * 50)
    text.append(f".options method=trap klu\n.tran {step:.3e} {OSCILLATOR_STOP:g} 0 {step:.3e}\n")
    text.append(f".control\nrun\nwrdata {name}.txt " + " ".join(vectors) + "\n.endc\n.end\n")
    spice.run_transient("".join(text), env.folder, name, 1200, FIRST_STEPS)
    return measure.read_wrdata(os.path.join(env.folder, f"{name}.txt"), vectors)


def oscillator_bench(env, bank):
    """Tuning of the loaded oscillator at this corner, one copy a control point, the copies side by side."""
    rest = prop_rest(env)
    points = [(v_int, rest) for v_int in V_INT_POINTS] + [(0.9, rest + V_PROP_STEP)]
    with ThreadPoolExecutor(len(points)) as pool:
        runs = [pool.submit(oscillator_copy, env, bank, index, v_int, v_prop)
                for index, (v_int, v_prop) in enumerate(points)]
        copies = [run.result() for run in runs]
    start = OSCILLATOR_STOP - OSCILLATOR_WINDOW
    results = []
    for index, (point, (time, waves)) in enumerate(zip(points, copies)):
        window = time >= start
        i_diff = waves[f"v(i{index}p)"] - waves[f"v(i{index}n)"]
        q_diff = waves[f"v(q{index}p)"] - waves[f"v(q{index}n)"]
        frequency = measure.frequency(time[window], i_diff[window], 0.0)
        i_edges = measure.crossings(time[window], i_diff[window], 0.0)
        q_edges = measure.crossings(time[window], q_diff[window], 0.0)
        lag = np.median([q_edges[q_edges > edge][0] - edge for edge in i_edges[:-2]])
        amplitude = 0.5 * (np.max(i_diff[window]) - np.min(i_diff[window]))
        common = float(np.mean((waves[f"v(i{index}p)"] + waves[f"v(i{index}n)"])[window]) / 2)
        results.append({"v_int": point[0], "v_prop": point[1], "f": frequency, "iq_deg": 360.0 * lag * frequency,
                        "amplitude": amplitude, "common": common})
        print(f"oscillator: v_int {point[0]:.2f} V v_prop {point[1]:.2f} V: {frequency / 1e9:.5f} GHz, "
              f"Q lags I by {360.0 * lag * frequency:.1f} deg, amplitude {amplitude:.3f} V, tank at {common:.3f} V",
              flush=True)
    time, waves = copies[0]
    window = time >= start
    fb_edges = measure.crossings(time[window], (waves["v(fb0)"] - waves["v(fbb0)"])[window], 0.0)
    tank_edges = measure.crossings(time[window], (waves["v(i0p)"] - waves["v(i0n)"])[window], 0.0)
    if fb_edges.size < 1:
        raise measure.MeasureError("no fb edge in the oscillator bench window")
    periods = np.diff(fb_edges) * results[0]["f"]
    if periods.size and np.any(np.abs(periods - DIVIDE) > 0.01):
        raise measure.MeasureError(f"fb periods of {periods} oscillator cycles, {DIVIDE} expected")
    delays = [edge - tank_edges[tank_edges < edge][-1] for edge in fb_edges if np.any(tank_edges < edge)]
    delay = float(np.median(delays)) if delays else 0.0
    print(f"oscillator: fb follows a tank edge by {delay * 1e12:.1f} ps (modulo one oscillator cycle)", flush=True)
    return results, delay


def fit_tuning(results, rest):
    integral = [row for row in results if abs(row["v_prop"] - rest) < 1e-9]
    if len(integral) < 4 or not any(row["v_int"] == 0.9 and row["v_prop"] != rest for row in results):
        raise measure.MeasureError(f"the oscillator copies hold {len(integral)} integral points at "
                                   f"{rest} V on v_prop and need four, and a proportional point")
    volts = np.array([row["v_int"] for row in integral])
    freqs = np.array([row["f"] for row in integral])
    poly = np.polyfit(volts, freqs, min(3, len(volts) - 1))
    prop = [row for row in results if row["v_int"] == 0.9]
    prop_volts = np.array([row["v_prop"] for row in prop])
    prop_freqs = np.array([row["f"] for row in prop])
    k_prop = float(np.polyfit(prop_volts, prop_freqs, 1)[0])
    return poly, k_prop


def dac_alone(env, title, levels):
    """Deck head of the DAC alone, bit b held at levels[b] and the filter bypass open."""
    text = [f"* {title}\n", header(env, "qpll_loop.sp"), supplies(env)]
    bits = " ".join(f"b{bit}" for bit in range(7, -1, -1))
    text.append(f"Xdac {bits} bypass_in v_int vdd vss dac\n")
    text += [f"Vb{bit} b{bit} 0 {level}\n" for bit, level in enumerate(levels)]
    text.append("Vbypass bypass_in 0 0\n")
    return "".join(text)


def dac_bench(env, codes):
    """DAC output at each of codes at this corner, from operating points."""
    text = [dac_alone(env, "DAC transfer at one corner", [0] * 8), ".control\n"]
    for code in codes:
        for bit in range(8):
            text.append(f"alter vb{bit} dc = {env.vdd * ((code >> bit) & 1)}\n")
        text.append("op\nprint v(v_int)\n")
    text.append(".endc\n.end\n")
    log = spice.run("".join(text), env.folder, "dac", timeout=600)
    found = [float(value) for value in re.findall(r"^v\(v_int\) = ([-+0-9.eE]+)", log, re.MULTILINE)]
    if len(found) != len(codes):
        raise measure.MeasureError(f"DAC bench printed {len(found)} of {len(codes)} codes")
    return dict(zip(codes, found))


def dac_state(env, code):
    """Node voltages inside the DAC at one code, to start the loop decks from."""
    levels = [env.vdd * ((code >> bit) & 1) for bit in range(8)]
    text = [dac_alone(env, "DAC state at one code", levels), ".control\nop\nprint all\n.endc\n.end\n"]
    log = spice.run("".join(text), env.folder, "dac_state", timeout=300)
    state = {name: float(value) for name, value in
             re.findall(r"^xdac\.([a-z0-9_]+) = ([-+0-9.eE]+)$", log, re.MULTILINE)}
    if len(state) < 10:
        raise measure.MeasureError(f"the DAC state at code {code} has only {len(state)} nodes")
    return state


def dac_pole(env, table, code):
    """Filter pole from the step response between two codes with the bypass open."""
    text = ["* DAC filter step at one corner\n", header(env, "qpll_loop.sp"), supplies(env)]
    bits = " ".join(f"b{bit}" for bit in range(7, -1, -1))
    text.append(f"Xdac {bits} bypass_in v_int vdd vss dac\n")
    upper = code + 16
    volts = [table[code], table[upper]]
    for bit in range(8):
        low = env.vdd * ((code >> bit) & 1)
        high = env.vdd * ((upper >> bit) & 1)
        text.append(f"Vb{bit} b{bit} 0 PWL(0 {low} 100n {low} 100.1n {high})\n")
    text.append("Vbypass bypass_in 0 0\n")
    text.append(control_load(env.root) + f"Xload v_int v_prop_rest tank vdd vss control_load\n"
                f"Vtank tank 0 {TANK_DC}\nVprop v_prop_rest 0 {prop_rest(env)}\n.ic v(v_int)={volts[0]:.6f}\n")
    target = volts[0] + (1 - math.exp(-1)) * (volts[1] - volts[0])
    text.append(f".tran 1n 4u 0 5n\n.meas tran tau when v(v_int)={target:.6f} rise=1\n.end\n")
    log = spice.run("".join(text), env.folder, "dac_pole", timeout=600)
    tau = spice.measures(log, ["tau"])["tau"] - 100.05e-9
    return 1 / (2 * math.pi * tau)


def filter_final(start, level, elapsed, pole):
    """Final level of a one-pole filter that started at start and reads level after elapsed seconds."""
    if not pole > 0 or not elapsed > 0:
        raise measure.MeasureError(f"a pole of {pole} Hz and {elapsed} s elapsed give no final level")
    decay = math.exp(-2 * math.pi * pole * elapsed)
    return (level - start * decay) / (1 - decay)


def dac_dither(env, table, code, pole, state):
    """Level that v_int settles to while the modulator dithers a fractional code.

    The DAC table comes from operating points at whole codes. In the loop the
    first-order modulator moves between two codes every logic cycle, and the charge
    and settling of the switches move the filtered mean off the line between them.
    This run has the DAC with its kit buffers, the varactor load and the logic alone,
    with the integral held (one decision of each kind every edge) and v_int started on
    the table's value; the filter's pole then gives the level that it settles to.
    state holds the DAC's own nodes at the code's integer part.
    """
    folder = os.path.join(env.folder, "dac_dither")
    os.makedirs(folder, exist_ok=True)
    vvp = logic.build(env.root, folder, "dac_dither", BAND, BANK, code, 0, 0, RATE)
    boundary = logic.deck_section(vvp, folder, env.vdd, DITHER_STOP, [], T_LOGIC)
    start = volts_of(table, code)
    rest = prop_rest(env)
    # the kit buffers between the logic and the DAC, as in qpll_loop
    nets = [(f"d{bit}", f"dac_{bit}") for bit in range(7, -1, -1)] + [("bypass", "dac_bypass")]
    buffers = "".join(f"Xbuffer_{net} {net} vss vss vdd vdd {driven} sky130_fd_sc_hd__buf_2\n" for net, driven in nets)
    text = [
        "* DAC under the modulator\n", header(env, "qpll_loop.sp"), supplies(env),
        f"Vclock clk_logic 0 PULSE(0 {env.vdd} 5n 50p 50p {T_LOGIC / 2 - 50e-12:.6e} {T_LOGIC:.6e})\n",
        f"Vpair1 dec_pair1 0 {env.vdd}\nVpair0 dec_pair0 0 0\nVfb fb 0 0\n",
        buffers,
        "Xdac dac_7 dac_6 dac_5 dac_4 dac_3 dac_2 dac_1 dac_0 dac_bypass v_int vdd vss dac\nCw_v_int v_int 0 30f\n",
        control_load(env.root),
        f"Xload v_int v_prop tank vdd vss control_load\nVtank tank 0 {TANK_DC}\nVprop v_prop 0 {rest}\n",
        boundary,
        f".ic v(v_int)={start:.6f} " + control_ic(env.root, "xdac", "xload", start, state, rest)
        + "\n",
        ".options method=trap klu\n",
        f".tran 10p {DITHER_STOP:.6e} 0 200p\n",
        ".control\nrun\nwrdata dac_dither.txt v(v_int)\n.endc\n.end\n",
    ]
    spice.run_transient("".join(text), folder, "dac_dither", 1200, FIRST_STEPS)
    time, waves = measure.read_wrdata(os.path.join(folder, "dac_dither.txt"), ["v(v_int)"])
    window = time >= DITHER_STOP - DITHER_AVERAGE * T_LOGIC
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("the DAC dither run has too few points at its end")
    end = float(np.trapezoid(waves["v(v_int)"][window], time[window]) / (time[window][-1] - time[window][0]))
    settled = filter_final(start, end, DITHER_STOP - DITHER_AVERAGE * T_LOGIC / 2, pole)
    print(f"dac dither: code {code:.4f}, table {start:.5f} V, {end:.5f} V after {DITHER_STOP * 1e6:.1f} us, "
          f"settles to {settled:.5f} V", flush=True)
    return settled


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


def ref_buffer_delay(env):
    """Delay from the reference pad to the buffered ref that clocks the detector."""
    text = ["* reference buffer delay\n", header(env, "qpll_loop.sp"), supplies(env),
            reference(env, 2e-9), "Xbuffer ref_in ref ref_b vdd vss ref_buf\n",
            "Cload_ref ref 0 60f\nCload_ref_b ref_b 0 30f\n",
            f".tran 1p 12n 0 2p\n.meas tran delay trig v(ref_in) val={env.vdd / 2} rise=2 "
            f"targ v(ref) val={env.vdd / 2} rise=2\n.end\n"]
    log = spice.run("".join(text), env.folder, "ref_buffer", timeout=300)
    return spice.measures(log, ["delay"])["delay"]


def fb_sources(env, argument):
    """Behavioural divided clock pair: edges of about 60 ps, through the TSPC output resistance."""
    return (f"Bfb fb_source 0 V={env.vdd / 2}*(1+tanh(sin({argument})/0.03))\n"
            f"Bfb_b fb_b_source 0 V={env.vdd / 2}*(1-tanh(sin({argument})/0.03))\n"
            "Rfb fb_source fb 400\nRfb_b fb_b_source fb_b 400\n")


def detector_decides_late(env, delay):
    """Decision of the detector when fb rises delay after the reference source edge (True: fb early)."""
    first_ref = 2e-9
    argument = f"2*pi*({F_REF:.9e}*time-({(first_ref + delay) * F_REF:.9f}))"
    text = ["* detector lock point\n", header(env, "qpll_loop.sp"), supplies(env), reference(env, first_ref),
            "Xbuffer ref_in ref ref_b vdd vss ref_buf\n", "Cload_ref ref 0 45f\nCload_ref_b ref_b 0 15f\n",
            fb_sources(env, argument), "Xdetector ref fb fb_b dec dec_b vdd vss bbpd\n",
            "Cw_fb fb 0 15f\nCw_fb_b fb_b 0 15f\nCload_dec dec 0 20f\n",
            f".options method=trap klu\n.tran 2p {first_ref + 3 * T_REF:.6e} 0 5p\n",
            f".meas tran decision find v(dec) at={first_ref + 2.5 * T_REF:.6e}\n.end\n"]
    log = spice.run("".join(text), env.folder, "detector", timeout=300)
    return spice.measures(log, ["decision"])["decision"] > env.vdd / 2


def detector_lock_point(env, ref_delay):
    """Delay from the reference source edge to the fb edge at which the detector's decision flips."""
    early, late = ref_delay - 60e-12, ref_delay + 160e-12
    if not detector_decides_late(env, early) or detector_decides_late(env, late):
        raise measure.MeasureError("the detector does not flip between "
                                   f"{early * 1e12:.0f} and {late * 1e12:.0f} ps after the reference")
    while late - early > 0.5e-12:
        middle = (early + late) / 2
        if detector_decides_late(env, middle):
            early = middle
        else:
            late = middle
    return (early + late) / 2


def settling_run(env, poly, k_prop, preset, bank, lock_delay, divider_delay, tank):
    """Behavioural oscillator and dividers fitted at this corner; every other block as transistors."""
    cycles = SETTLE_CYCLES
    first_ref = 3e-9
    stop = first_ref + cycles * T_REF
    # tracking starts with the larger kick for its first microsecond, as the sequencer will
    vvp = logic.build(env.root, env.folder, "settling", BAND, bank, preset["code"], GAIN, KICK_START, RATE)
    writes = [(first_ref + KICK_START_TIME - T_LOGIC, GAIN_ADDRESS, (KICK << 12) | GAIN)]
    boundary = logic.deck_section(vvp, env.folder, env.vdd, stop, writes, T_LOGIC)
    # fb rises STEP_PS after the detector's lock point, so the loop starts 10 ps behind
    fb_first = first_ref + lock_delay + STEP_PS * 1e-12
    phase_offset = (fb_first - divider_delay) * F_REF
    tuning = " + ".join(f"({value:.9e})*pow(v(v_int),{len(poly) - 1 - power})"
                        for power, value in enumerate(poly))
    argument = f"2*pi*({F_REF:.9e}*(time-{divider_delay:.6e})+v(phase)/{DIVIDE}-({phase_offset:.9f}))"
    inner = control_ic(env.root, "xloop.xdac", "xload", preset["v_int"], preset["state"], prop_rest(env))
    text = [
        "* settling run, behavioural oscillator and dividers\n",
        header(env, "qpll_loop.sp"), supplies(env), reference(env, first_ref),
        "Xloop ref_in fb fb_b v_int v_prop vbn vbp clk_logic dec_pair1 dec_pair0 "
        "kick1 kick0 d7 d6 d5 d4 d3 d2 d1 d0 bypass vdd vss qpll_loop\n",
        "* oscillator phase in excess cycles\n",
        "Cphase phase 0 1\nRphase phase 0 1e12\n",
        f"Bphase 0 phase I=u(time)*({tuning} + ({k_prop:.6e})*(v(v_prop)-{prop_rest(env)}) - {F_VCO:.9e})\n",
        "* divided clock after the fitted divider delay\n",
        fb_sources(env, argument),
        "* oscillator varactors on the control nodes\n",
        control_load(env.root),
        f"Xload v_int v_prop tank vdd vss control_load\nVtank tank 0 {tank:.4f}\n",
        boundary,
        f".ic v(v_int)={preset['v_int']:.6f} v(v_prop)={prop_rest(env)} v(phase)=0 {inner}\n",
        ".options method=trap klu\n",
        # a largest step of 400 ps matched this at tt but slowed the kick's slew by a third at ff
        f".tran 5p {stop:.6e} 0 100p\n",
        ".control\nrun\nwrdata settling.txt v(phase) v(v_int) v(v_prop) v(xloop.dec)\n.endc\n.end\n",
    ]
    spice.run_transient("".join(text), env.folder, "settling", 4800, FIRST_STEPS)
    names = ["v(phase)", "v(v_int)", "v(v_prop)", "v(xloop.dec)"]
    time, waves = measure.read_wrdata(os.path.join(env.folder, "settling.txt"), names)
    # The fb edge leads the ideal one by the excess phase over the oscillator frequency.
    ref_edges = first_ref + lock_delay + T_REF * np.arange(cycles)
    ref_edges = ref_edges[ref_edges < time[-1] - T_REF]
    errors = STEP_PS * 1e-12 - np.interp(ref_edges, time, waves["v(phase)"]) / F_VCO
    decisions = np.interp(ref_edges + T_REF / 2, time, waves["v(xloop.dec)"]) > env.vdd / 2
    settled, index = measure.settling(errors, HOLD_CYCLES, SETTLE_BOUND_PS * 1e-12)
    balance = int(np.sum(np.where(decisions[-HOLD_CYCLES:], 1, -1)))
    with open(os.path.join(env.folder, "settling_errors.txt"), "w") as handle:
        handle.write("# ref edge (s), phase error (ps), decision\n")
        for edge, error, decision in zip(ref_edges, errors, decisions):
            handle.write(f"{edge:.6e} {error * 1e12:.4f} {int(decision)}\n")
    return {"errors": errors, "settled": settled, "index": index,
            "balance": balance, "edges": ref_edges}


TRANSISTOR_NAMES = ["v(xpll.xloop.ref)", "v(fb)", "v(xpll.fb_b)", "v(xpll.i_p)", "v(xpll.i_n)", "i(vdd)",
                    "v(xpll.v_prop)", "v(xpll.xloop.vmid)", "v(xpll.xloop.dec)", "v(xpll.v_int)"]


def transistor_run(env, preset, bank, first_ref, name, stop, kick_on=None, kick=0, timeout=2400):
    """Every block as transistors from a preset state with the kick off; kick_on writes kick."""
    vvp = logic.build(env.root, env.folder, name, BAND, bank, preset["code"], GAIN, 0, RATE)
    folder = os.path.join(env.folder, name)
    os.makedirs(folder, exist_ok=True)
    writes = [] if kick_on is None else [(kick_on, GAIN_ADDRESS, (kick << 12) | GAIN)]
    boundary = logic.deck_section(vvp, folder, env.vdd, stop, writes, T_LOGIC)
    tmax = 1 / (F_VCO * 50)
    text = [
        f"* {name}, whole loop on transistors\n",
        header(env, "qpll_loop.sp", "qvco.sp", "qpll.sp"), supplies(env), reference(env, first_ref),
        "Xpll ref_in ck_i_p ck_i_n ck_q_p ck_q_n clk_logic dec_pair1 dec_pair0 fb "
        "kick1 kick0 d7 d6 d5 d4 d3 d2 d1 d0 bypass band mode bank2 bank1 bank0 vdd vss qpll\n",
        "Cload_i_p ck_i_p 0 100f\nCload_i_n ck_i_n 0 100f\nCload_q_p ck_q_p 0 100f\nCload_q_n ck_q_n 0 100f\n",
        boundary,
        f".ic v(xpll.v_int)={preset['v_int']:.6f} v(xpll.v_prop)={prop_rest(env)} "
        f"v(xpll.i_p)={TANK_DC + 0.05} v(xpll.i_n)={TANK_DC - 0.05} "
        + control_ic(env.root, "xpll.xloop.xdac", "xpll.xchain.xoscillator.xqvco.xcore", preset["v_int"],
                     preset["state"], prop_rest(env)) + "\n",
        ".options method=trap klu\n",
        f".tran {tmax:.3e} {stop:.6e} 0 {tmax:.3e}\n",
        f".control\nrun\nwrdata {name}.txt " + " ".join(TRANSISTOR_NAMES) + "\n.endc\n.end\n",
    ]
    spice.run_transient("".join(text), folder, name, timeout, FIRST_STEPS)
    return measure.read_wrdata(os.path.join(folder, f"{name}.txt"), TRANSISTOR_NAMES)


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


def open_loop(env, preset, table, bank, lsb_hz, slope, lock_delay, offset):
    """Open-loop run for the refined preset, then a probe at that preset that places the reference.

    Where fb falls after the oscillator's start moves by whole oscillator cycles from one
    preset to another, so the open-loop run's fb edge cannot place the reference for a
    deck at the refined preset. The probe is that deck up to its first fb edge after
    start-up; the reference's own placement moves that edge by a few picoseconds only.
    """
    time, waves = transistor_run(env, preset, bank, 3e-9, "open_loop", OPEN_STOP)
    ref, fb, osc = edges_of(env, time, waves)
    late = osc[osc > STARTUP]
    if late.size < 20:
        raise measure.MeasureError("the oscillator did not start in the open-loop run")
    f_open = (late.size - 1) / (late[-1] - late[0])
    refined = {"code": preset["code"] + (F_VCO - f_open) / lsb_hz * math.copysign(1.0, slope)}
    refined["v_int"] = volts_of(table, refined["code"])
    refined["state"] = preset["state"] if int(refined["code"]) == int(preset["code"]) else \
        dac_state(env, int(refined["code"]))
    print(f"open loop: {f_open / 1e9:.6f} GHz at code {preset['code']:.4f}, refined code {refined['code']:.4f}",
          flush=True)

    # a first placement from the open-loop run, as if the preset had moved the frequency from time zero
    guess, _ = place_reference(fb * (1 - (F_VCO - f_open) / F_VCO), lock_delay, offset)
    time, waves = transistor_run(env, refined, bank, guess, "probe", STARTUP + T_REF + 0.5e-9)
    _, fb, _ = edges_of(env, time, waves)
    first_ref, first_edge = place_reference(fb, lock_delay, offset)
    print(f"open loop: the probe at the refined preset moves the first reference edge by "
          f"{((first_ref - guess + T_REF / 2) % T_REF - T_REF / 2) * 1e12:.1f} ps", flush=True)
    return refined, first_ref, first_edge


def ten_cycles(env, preset, table, bank, lsb_hz, slope, lock_delay, ref_delay):
    """Ten cycles from lock on transistors, beside a twin run in which the kick stays off.

    The two decks are the same up to the kick's register write after OPEN_CYCLES, so the
    oscillator's own settling after its start is the same in both and the difference
    between them is the correction alone.
    """
    refined, first_ref, first_edge = open_loop(env, preset, table, bank, lsb_hz, slope, lock_delay,
                                               SIGN_OFFSET_PS * 1e-12)
    edges = first_edge + T_REF * np.arange(OPEN_CYCLES + CLOSED_CYCLES + 1)
    stop = edges[-1] + T_REF / 2
    # the register write takes effect at the next logic clock edge, after edge OPEN_CYCLES
    kick_on = edges[OPEN_CYCLES] + 0.3e-9
    with ThreadPoolExecutor(2) as pool:
        closed_run = pool.submit(transistor_run, env, refined, bank, first_ref, "ten_cycles", stop,
                                 kick_on=kick_on, kick=KICK_SIGN_RUN)
        twin_run = pool.submit(transistor_run, env, refined, bank, first_ref, "ten_cycles_twin", stop)
        time, waves = closed_run.result()
        twin_time, twin_waves = twin_run.result()
    count = OPEN_CYCLES + CLOSED_CYCLES + 1
    ref, fb, osc = edges_of(env, time, waves)
    measured = ref[ref > STARTUP][:count]
    twin_ref, twin_fb, _ = edges_of(env, twin_time, twin_waves)
    twin_measured = twin_ref[twin_ref > STARTUP][:count]
    if min(measured.size, twin_measured.size) < count:
        raise measure.MeasureError(f"only {min(measured.size, twin_measured.size)} reference edges after start-up")
    # phase error from the detector's lock point, which lies that far after the buffered ref edge
    errors = measure.phase_errors(measured, fb, T_REF) - (lock_delay - ref_delay)
    twin_errors = measure.phase_errors(twin_measured, twin_fb, T_REF) - (lock_delay - ref_delay)
    closed = measured[OPEN_CYCLES:]
    counts = measure.cycle_counts(osc, closed)
    power = measure.average_power(time, waves["i(vdd)"], env.vdd, closed[0], closed[-1])
    sign = measure.correction(errors, twin_errors, OPEN_CYCLES, SIGN_RESOLUTION_PS * 1e-12)
    print("ten cycles: phase error from the lock point (ps), open then closed: "
          + " ".join(f"{value * 1e12:.2f}" for value in errors))
    print("ten cycles: the twin with the kick off (ps): " + " ".join(f"{value * 1e12:.2f}" for value in twin_errors))
    decisions = np.interp(measured + T_REF / 2, time, waves["v(xpll.xloop.dec)"]) > env.vdd / 2
    levels = {name: np.interp(measured, time, waves[f"v({name})"]) for name in ("xpll.v_prop", "xpll.xloop.vmid",
                                                                               "xpll.v_int")}
    print("ten cycles: decisions " + "".join(str(int(value)) for value in decisions) + ", v_prop - vmid (mV) "
          + " ".join(f"{1e3 * (a - b):.2f}" for a, b in zip(levels["xpll.v_prop"], levels["xpll.xloop.vmid"]))
          + f", v_int {levels['xpll.v_int'][0]:.5f} to {levels['xpll.v_int'][-1]:.5f} V")
    print(f"ten cycles: oscillator cycles a reference cycle {list(counts)}, correction against the twin "
          f"{(errors[-1] - twin_errors[-1]) * 1e12:.2f} ps, sign {sign}", flush=True)
    # The run stands for the loop in lock only if it closes near the lock point: the placement
    # aims at SIGN_OFFSET_PS, and as much again is allowed for its error.
    in_lock = abs(errors[OPEN_CYCLES]) <= 2 * SIGN_OFFSET_PS * 1e-12
    if not in_lock:
        print(f"ten cycles: the loop closed {errors[OPEN_CYCLES] * 1e12:.1f} ps from the lock point, more than "
              f"{2 * SIGN_OFFSET_PS:.0f} ps, so the run did not start in lock and counts for neither row", flush=True)
    return {"counts": counts, "sign": sign, "power": power, "in_lock": in_lock}


def full_settling(env, preset, table, bank, lsb_hz, slope, lock_delay):
    """The settling run with every block as transistors, from a 10 ps step."""
    refined, first_ref, first_edge = open_loop(env, preset, table, bank, lsb_hz, slope, lock_delay,
                                               STEP_PS * 1e-12)
    stop = first_edge + (SETTLE_CYCLES + 0.5) * T_REF
    time, waves = transistor_run(env, refined, bank, first_ref, "full_settling", stop,
                                 kick_on=first_edge - T_LOGIC - 0.3e-9, kick=KICK, timeout=48 * 3600)
    ref, fb, _ = edges_of(env, time, waves)
    measured = ref[ref > STARTUP]
    errors = measure.phase_errors(measured[measured < fb[-1] - T_REF / 2], fb, T_REF)
    settled, index = measure.settling(errors, HOLD_CYCLES, SETTLE_BOUND_PS * 1e-12)
    print(f"full settling: held within {SETTLE_BOUND_PS} ps from cycle {index} of {errors.size}", flush=True)
    return settled


def edges_of(env, time, waves):
    ref = measure.crossings(time, waves["v(xpll.xloop.ref)"], env.vdd / 2)
    fb = measure.crossings(time, waves["v(fb)"] - waves["v(xpll.fb_b)"], 0.0)
    osc = measure.crossings(time, waves["v(xpll.i_p)"] - waves["v(xpll.i_n)"], 0.0)
    return ref, fb, osc


def integral_zero(step_hz, kick_s):
    """Zero of the bang-bang loop: the integral path's frequency step a decision against the kick.

    After n equal decisions the integral has moved the phase slope by n step/f_vco and the kick
    gives kick f_ref, so the two meet after kick f_vco / step seconds.
    """
    return step_hz / (kick_s * F_VCO) / (2 * math.pi)


def main():
    env = corners.from_environment()
    print(f"loop: corner {env.name}, {env.vdd} V, {env.temp} C", flush=True)

    # oscillator, DAC and reference buffer at this corner
    bank = BANK
    for _ in range(3):
        results, divider_delay = oscillator_bench(env, bank)
        poly, k_prop = fit_tuning(results, prop_rest(env))
        low, high = sorted(np.polyval(poly, [0.3, 1.5]))
        if low <= F_VCO <= high:
            break
        # a higher bank code adds capacitance, so a channel above the range needs a lower code
        bank += -1 if F_VCO > high else 1
        if not 0 <= bank <= 7:
            raise measure.MeasureError("no bank code reaches 3.75 GHz")
        print(f"loop: 3.75 GHz is outside {low / 1e9:.4f} to {high / 1e9:.4f} GHz, trying bank {bank}", flush=True)
    else:
        raise measure.MeasureError("no bank code within three tries reaches 3.75 GHz")
    tank = float(np.median([row["common"] for row in results]))
    v_int = volts_for(poly, F_VCO)
    table = dac_bench(env, list(range(0, 256, 16)) + [255])
    guess = int(code_for(table, v_int))
    table.update(dac_bench(env, [code for code in range(guess - 3, guess + 5) if 0 <= code <= 255]))
    code = code_for(table, v_int)
    slope = float(np.polyval(np.polyder(poly), v_int))
    lsb_volts = (table[255] - table[0]) / 255
    lsb_hz = abs(slope) * lsb_volts
    pole_code = max(0, min(224, 16 * round((code - 8) / 16)))
    pole = dac_pole(env, table, pole_code)
    state = dac_state(env, int(code))
    with ThreadPoolExecutor(1) as pool:
        dither = pool.submit(dac_dither, env, table, code, pole, state)
        ref_delay = ref_buffer_delay(env)
        lock_delay = detector_lock_point(env, ref_delay)
        settled = dither.result()
    # move the preset by what the modulator adds to the table's line at this code
    moved = code_for(table, v_int - (settled - volts_of(table, code)))
    if int(moved) != int(code):
        state = dac_state(env, int(moved))
    code = moved
    preset = {"code": code, "v_int": v_int, "state": state}
    print(f"loop: bank {bank}, v_int {v_int:.4f} V, preset code {code:.4f}, K_prop {k_prop / 1e6:.2f} MHz/V, "
          f"DAC LSB {lsb_hz / 1e6:.3f} MHz, filter pole {pole / 1e6:.3f} MHz, ref buffer {ref_delay * 1e12:.1f} ps, "
          f"detector lock point {lock_delay * 1e12:.1f} ps after the reference",
          flush=True)

    if "--full-settling" in sys.argv[1:]:
        settled = full_settling(env, preset, table, bank, lsb_hz, slope, lock_delay)
        print(f"full_settled = {int(settled)}")
        return 0

    # settling run beside the transistor runs
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settling_run, env, poly, k_prop, preset, bank, lock_delay, divider_delay, tank)
        transistors = pool.submit(ten_cycles, env, preset, table, bank, lsb_hz, slope, lock_delay, ref_delay)
        settle = settling.result()
        ten = transistors.result()
    errors_ps = settle["errors"] * 1e12
    final = float(np.mean(errors_ps[-HOLD_CYCLES:]))
    print(f"settling: first error {errors_ps[0] - final:.2f} ps from the final {final:.2f} ps, "
          f"held within {SETTLE_BOUND_PS} ps from cycle {settle['index']} of {errors_ps.size}, "
          f"decision sum {settle['balance']} over the last {HOLD_CYCLES}", flush=True)

    # integral zero and RC pole, with the kick measured on the slew of the settling run, which runs
    # at the start setting; the injector's settings are in proportion
    slew = -np.diff(settle["errors"][:SLEW_CYCLES])
    kick_s = float(np.mean(slew)) * KICK / KICK_START
    if kick_s <= 0:
        raise measure.MeasureError("the settling run did not slew towards lock")
    step_hz = GAIN * lsb_hz / (1 << logic.FRACTION_BITS)
    zero = integral_zero(step_hz, kick_s)
    print(f"loop: kick {kick_s * 1e12:.3f} ps a decision, integral {step_hz:.1f} Hz a decision, "
          f"zero {zero / 1e6:.4f} MHz", flush=True)

    print(f"settled = {int(settle['settled'])}")
    counts = ten["counts"]
    print(f"count_right = {int(ten['in_lock'] and counts.size == CLOSED_CYCLES and all(c == DIVIDE for c in counts))}")
    print(f"sign_right = {int(ten['in_lock'] and ten['sign'] == 1)}")
    print(f"power_mw = {ten['power'] * 1e3:.3f}")
    print(f"dac_lsb_mhz = {lsb_hz / 1e6:.4f}")
    print(f"pole_mhz = {pole / 1e6:.4f}")
    print(f"zero_mhz = {zero / 1e6:.4f}")
    print(f"pole_to_zero = {pole / zero:.2f}")
    print(f"kick_ps = {kick_s * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimulationError, corners.CornerError, RuntimeError, OSError,
            ValueError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
