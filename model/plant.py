# Phase-domain plant of the loop
import collections
import dataclasses
import math

import numpy as np


def segment_glitch(before, after, segment=16):
    """Glitch in codes of a DAC code change, signed against the change.

    The fine tap follows a new code before the segment does, so for a moment the output sits at the
    old segment with the new tap: one segment's worth of codes the wrong way for each one crossed.
    """
    return segment * (before // segment - after // segment)


@dataclasses.dataclass
class PlantParameters:
    """Nominal figures of the blocks around pll_ctrl, in SI units."""

    reference_hz: float = 156.25e6
    # oscillator at bank 3.5, DAC mid-scale and 27 C, switch open and closed
    band_center_hz: tuple = (3.125e9, 3.75e9)
    # frequency step of one bank code, as a fraction of f (a set bank bit lowers f)
    bank_step: float = 0.015
    # integral tuning range over the whole DAC, in bank steps
    integral_range_steps: float = 5.0
    # DAC output at code 0 and at the top code (a code is about 1.1 MHz at 3.75 GHz)
    dac_low_v: float = 0.3
    dac_high_v: float = 1.5
    dac_codes: int = 256
    # pole of the DAC filter with its varactor load, bypassed by dac_bypass
    dac_pole_hz: float = 0.3e6
    # proportional varactor gain and the rest voltage of v_prop
    k_prop_hz_per_v: float = 18e6
    v_prop_rest: float = 0.9
    # phase moved by one decision at kick setting 1 (setting 2 doubles it)
    kick_s: float = 0.1e-12
    # phase that one decision moves in each reference cycle from its own on, by kick setting
    # (None: the whole kick in the cycle after the decision)
    kick_packets: dict = None
    # share of the last listed packet share that the leak carries into each later cycle
    kick_tail_ratio: float = 0.0
    # oscillator frequency at which kick_s and the packets were measured; a packet is a fixed charge
    # on v_prop, so it moves the edge in inverse proportion to the frequency and in proportion to
    # each band's own K_prop (None: the kick in seconds is the same in both bands)
    kick_channel_hz: float = None
    # fractional frequency change per kelvin (1% from -40 to 125 C)
    temperature_coeff: float = -60e-6
    # fixed frequency offset added to the tuning law
    offset_hz: float = 0.0
    # rms noise at the detector input, Gaussian at each reference edge
    detector_noise_s: float = 0.0
    # rms random walk of the fb edge in each reference cycle
    oscillator_walk_s: float = 0.0
    # the oscillator runs from this time on (math.inf: never)
    start_delay_s: float = 0.0
    # where clk_logic samples the fb count, in reference periods after the
    # detector's edge (an fb edge in lock then never straddles a count)
    count_offset: float = 0.5
    # v_int reaches the varactors through their feed resistors: (feed tau, group tau, share),
    # the varactors seeing (1 - share) of v_int through the feed's pole and share through the
    # groups' (None: at once); the bank switches act at once
    varactor_lags: tuple = None
    # v_int of the bypassed DAC over each reference cycle, as weights of the DAC levels of this and
    # the earlier cycles (None: the level at once), and the weights of a segment crossing's glitch,
    # in volts for each code of the fine tap's jump, in the cycle of the crossing and after it
    bypass_taps: tuple = None
    bypass_glitch: tuple = ()
    # codes of one segment of the two-level string
    dac_segment: int = 16

    @property
    def reference_period_s(self):
        return 1.0 / self.reference_hz

    @property
    def dac_lsb_v(self):
        return (self.dac_high_v - self.dac_low_v) / (self.dac_codes - 1)

    def dac_volts(self, code):
        return self.dac_low_v + code * self.dac_lsb_v


def lc_tuning(params):
    """Plain LC law: f = f_center / sqrt(C / C_center), each term a relative capacitance."""
    mid_v = 0.5 * (params.dac_low_v + params.dac_high_v)
    span_v = params.dac_high_v - params.dac_low_v

    def tuning(band, bank, v_int, v_prop, temperature):
        center = params.band_center_hz[band]
        capacitance = (1.0 + 2.0 * params.bank_step * (bank - 3.5)
                       - 2.0 * params.bank_step * params.integral_range_steps * (v_int - mid_v) / span_v
                       - 2.0 * params.k_prop_hz_per_v / center * (v_prop - params.v_prop_rest))
        return center / math.sqrt(capacitance) * (1.0 + params.temperature_coeff * (temperature - 27.0)) \
            + params.offset_hz

    return tuning


class Plant:
    """Oscillator, dividers, DAC filter and detector, stepped once a logic cycle."""

    NOISE_BLOCK = 4096

    def __init__(self, params=None, tuning=None, seed=1, temperature=27.0, phase_s=0.0, integral_v=None):
        self.params = params or PlantParameters()
        self.tuning = tuning or lc_tuning(self.params)
        self.random = np.random.default_rng(seed)
        self.temperature = temperature
        self.period = self.params.reference_period_s
        # fb phase against the reference, in reference cycles (fb early is positive)
        self.phase = -phase_s / self.period
        self.v_int = self.params.dac_volts(128) if integral_v is None else integral_v
        # the two lagged copies of v_int that the varactors see
        self.lagged = [self.v_int, self.v_int]
        # DAC levels and glitch codes of the latest reference cycles, newest first, and the last code
        self.levels = collections.deque(maxlen=max(1, len(self.params.bypass_taps or ())))
        self.glitches = collections.deque(maxlen=max(1, len(self.params.bypass_glitch)))
        self.last_code = None
        self.time_s = 0.0
        self.frequency_hz = 0.0
        self.slips = 0
        self.errors_s = (0.0, 0.0)
        self.last_decision = 0
        self.pushes = collections.deque()
        self.tail_s = 0.0
        self.pole = 1.0 - math.exp(-2.0 * math.pi * self.params.dac_pole_hz * self.period)
        # volts on v_prop that move the phase by one second in one reference period, per Hz of channel
        self.volts_per_second = 1.0 / (self.params.k_prop_hz_per_v * self.period)
        self.packets = self.params.kick_packets or {setting: (setting * self.params.kick_s,) for setting in range(4)}
        self.packet_length = max(len(shares) for shares in self.packets.values())
        self.walk = self.params.oscillator_walk_s / self.period
        self.detector_noise = self.params.detector_noise_s / self.period
        self._noise = []

    @property
    def phase_s(self):
        """Phase error at the last reference edge, fb late positive."""
        return -self.phase * self.period

    @phase_s.setter
    def phase_s(self, value):
        self.phase = -value / self.period

    def _gaussian(self):
        if not self._noise:
            self._noise = self.random.standard_normal(self.NOISE_BLOCK).tolist()
        return self._noise.pop()

    def step(self, band, bank, mode, dac, dac_bypass, kick):
        """Two reference cycles with the logic's outputs; returns (dec_pair, fb_edges)."""
        params = self.params
        period = self.period
        ratio = 24 if mode else 20
        v_dac = params.dac_volts(dac)
        packet_volts = self.volts_per_second * (params.kick_channel_hz or ratio * params.reference_hz)
        offset = params.count_offset
        decisions = 0
        edges = 0
        phase = self.phase
        first_error = 0.0
        if not self.pushes:
            self.pushes.append((-1.0 if self.last_decision else 1.0, self.packets.get(kick, ())))
        glitch = self.segment_glitch(dac)
        for half in range(2):
            # DAC filter
            if dac_bypass:
                self.v_int = self.bypassed(v_dac, glitch if half == 0 else 0)
            else:
                self.v_int += self.pole * (v_dac - self.v_int)
                self.levels.clear()

            # oscillator with the proportional kick of the previous decision
            running = self.time_s >= params.start_delay_s
            self.time_s += period
            if not running:
                phase -= 1.0
                decisions <<= 1
                if half == 0:
                    first_error = -phase * period
                continue
            v_prop = params.v_prop_rest + packet_volts * self.packet_offset()
            frequency = self.tuning(band, bank, self.varactor_volts(), v_prop, self.temperature)
            self.frequency_hz = frequency

            # divider, oscillator noise and the fb edges before the count sample
            before = phase
            phase += frequency * period / ratio - 1.0
            if self.walk:
                phase += self.walk * self._gaussian()
            edges += 1 + math.floor(phase + offset) - math.floor(before + offset)

            # detector at the reference edge
            sampled = phase + self.detector_noise * self._gaussian() if self.detector_noise else phase
            decision = 1 if sampled - math.floor(sampled + 0.5) >= 0.0 else 0
            self.last_decision = decision
            self.carry_tail()
            self.pushes.appendleft((-1.0 if decision else 1.0, self.packets.get(kick, ())))
            if len(self.pushes) > self.packet_length:
                self.pushes.pop()
            decisions = (decisions << 1) | decision
            if half == 0:
                first_error = -phase * period

        self.phase = phase
        self.slips = int(math.floor(phase + 0.5))
        self.errors_s = (first_error, -phase * period)
        return decisions, edges

    def segment_glitch(self, code):
        """Glitch in codes of the change from the last logic cycle's code to this one (segment_glitch)."""
        last, self.last_code = self.last_code, code
        return 0 if last is None else segment_glitch(last, code, self.params.dac_segment)

    def bypassed(self, v_dac, glitch):
        """Mean v_int of the bypassed DAC over this reference cycle, from the levels of the latest cycles."""
        taps = self.params.bypass_taps
        if not taps:
            return v_dac
        if not self.levels:
            self.levels.extend([self.v_int] * self.levels.maxlen)
            self.glitches.extend([0] * self.glitches.maxlen)
        self.levels.appendleft(v_dac)
        self.glitches.appendleft(glitch)
        seen = sum(weight * level for weight, level in zip(taps, self.levels))
        return seen + sum(weight * codes for weight, codes in zip(self.params.bypass_glitch, self.glitches))

    def varactor_volts(self):
        """Mean voltage that the varactors see over this reference cycle, v_int being held across it.

        Each lagged copy approaches v_int exponentially, so its mean over a period T is
        v + (x0 - v) tau / T (1 - exp(-T / tau)); the copies end the cycle where they have got to.
        """
        lags = self.params.varactor_lags
        if not lags:
            return self.v_int
        feed_tau, group_tau, share = lags
        seen = 0.0
        for index, (tau, weight) in enumerate(((feed_tau, 1.0 - share), (group_tau, share))):
            start = self.lagged[index]
            decay = math.exp(-self.period / tau)
            seen += weight * (self.v_int + (start - self.v_int) * tau / self.period * (1.0 - decay))
            self.lagged[index] = self.v_int + (start - self.v_int) * decay
        return seen

    def packet_offset(self):
        """Phase in seconds that the packets of the past decisions add to this reference cycle.

        A 1 (fb early) asks for a lower frequency. Until the plant has decided once,
        last_decision stands in at the setting of the first step.
        """
        total = self.tail_s
        for lag, (push, shares) in enumerate(self.pushes):
            if lag < len(shares):
                total += push * shares[lag]
        return total

    def carry_tail(self):
        """Move the leak's geometric tail on by one cycle, taking in each packet past its listed shares."""
        ratio = self.params.kick_tail_ratio
        if not ratio:
            return
        entering = 0.0
        for lag, (push, shares) in enumerate(self.pushes):
            if lag == len(shares) - 1:
                entering += push * shares[lag]
        self.tail_s = ratio * (self.tail_s + entering)

    def code_for(self, band, bank, frequency_hz):
        """DAC code (with fraction) that tunes to frequency_hz, by bisection; None outside the DAC range."""
        params = self.params

        def error(code):
            return self.tuning(band, bank, params.dac_volts(code), params.v_prop_rest, self.temperature) - frequency_hz

        low, high = 0.0, params.dac_codes - 1.0
        if error(low) > 0.0 or error(high) < 0.0:
            return None
        for _ in range(50):
            middle = 0.5 * (low + high)
            if error(middle) < 0.0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def step_word(self, word):
        """Step with the outputs packed in a harness word (model.rtl)."""
        return self.step((word >> 34) & 1, (word >> 31) & 7, (word >> 30) & 1, (word >> 22) & 0xFF,
                         (word >> 21) & 1, (word >> 19) & 3)
