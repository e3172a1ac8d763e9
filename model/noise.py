# Phase noise and random jitter estimate
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """Inputs that can't give a noise figure."""


def require(condition, message):
    if not condition:
        raise NoiseError(message)


def finite_positive(name, value):
    require(value is not None and np.all(np.isfinite(value)) and np.all(np.asarray(value) > 0),
            f"{name} must be finite and positive, got {value}")


def integrate(frequencies, density, low, high):
    """Integral of a one-sided density between low and high, trapezoidal on a log grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    require(frequencies.ndim == 1 and frequencies.size == density.size and frequencies.size >= 2,
            "frequencies and density must be two equal vectors")
    require(np.all(np.diff(frequencies) > 0), "frequencies must increase")
    require(np.all(np.isfinite(density)) and np.all(density >= 0), "density must be finite and not negative")
    require(frequencies[0] <= low < high <= frequencies[-1],
            f"{low:g} to {high:g} Hz is not inside the grid {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def rms(frequencies, density, low, high):
    return math.sqrt(integrate(frequencies, density, low, high))


def impulse_sensitivity(rising, kicks, charges, settle=1.5, degree=4, harmonics=2):
    """Timing shift a coulomb against the phase of a kick, from the oscillator's rising crossings.

    The crossing times are fitted at once by a slow polynomial in the cycle count and a step at each
    kick, the step being the kick's charge times a Fourier series of its phase, over the crossings
    from three kick spacings before the first kick to two after the last; crossings within
    `settle` periods after a kick are left out while the tank's amplitude recovers. Kicks of one
    sign at even spacing would make the mean of the series a drift, so the charges must change sign.
    Returns a callable sensitivity(phase) in s/C and the phases (cycles from the rising crossing).
    """
    rising = np.asarray(rising, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    require(kicks.size == charges.size and kicks.size >= 2 * harmonics + 2, "too few kicks for the series")
    require(np.all(np.isfinite(charges)) and np.all(charges != 0), "every kick charge must be finite and not zero")
    require(np.any(charges > 0) and np.any(charges < 0), "the kick charges must change sign")
    require(np.all(np.diff(kicks) > 0), "the kicks must be in time order")
    spacing = float(np.median(np.diff(kicks)))
    rising = rising[(rising > kicks[0] - 3 * spacing) & (rising < kicks[-1] + 2 * spacing)]
    before = np.count_nonzero(rising < kicks[0])
    require(before >= 4, f"only {before} crossings before the first kick, four needed")
    require(np.count_nonzero(rising > kicks[-1]) >= 4, "fewer than four crossings after the last kick")
    period = float(np.median(np.diff(rising[:before])))
    phases = []
    for kick in kicks:
        phases.append(((kick - rising[rising <= kick][-1]) / period) % 1.0)
    phases = np.asarray(phases)

    # one column a Fourier term, each the sum of the kicks' steps so far
    terms = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        terms += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    after = (rising[:, None] > kicks[None, :]).astype(float)
    columns = [after @ (charges * term) for term in terms]
    count = np.arange(rising.size, dtype=float) / max(rising.size - 1, 1)
    columns += [count ** power for power in range(degree + 1)]
    kept = np.ones(rising.size, dtype=bool)
    for kick in kicks:
        kept &= ~((rising > kick) & (rising < kick + settle * period))
    design = np.column_stack(columns)[kept]
    require(design.shape[0] > design.shape[1] + 4, "too few crossings for the kicks and the drift")
    norms = np.linalg.norm(design, axis=0)
    require(np.all(norms > 0), "a term of the fit has no weight")
    fitted, *_ = np.linalg.lstsq(design / norms, rising[kept] - rising[0], rcond=None)
    series = (fitted / norms)[: len(terms)]

    def sensitivity(phase):
        phase = np.asarray(phase, dtype=float)
        value = series[0] * np.ones_like(phase)
        for order in range(1, harmonics + 1):
            value = value + series[2 * order - 1] * np.cos(2 * math.pi * order * phase) \
                + series[2 * order] * np.sin(2 * math.pi * order * phase)
        return value

    return sensitivity, np.sort(phases)


@dataclass
class Oscillator:
    """Free-running timing noise of the oscillator: white and flicker parts of d(timing)/dt."""
    f_vco: float
    white: float                  # one-sided density of d(timing)/dt, 1/Hz
    flicker_frequencies: np.ndarray
    flicker: np.ndarray           # the same for the flicker part, 1/Hz at each frequency

    def timing_density(self, frequencies):
        """One-sided density of the free-running timing, s^2/Hz."""
        frequencies = np.asarray(frequencies, dtype=float)
        flicker = np.exp(np.interp(np.log(frequencies), np.log(self.flicker_frequencies),
                                   np.log(np.maximum(self.flicker, 1e-300))))
        return (self.white + flicker) / (2 * math.pi * frequencies) ** 2

    def phase_noise_dbc(self, frequencies):
        """Single-sideband phase noise in dBc/Hz."""
        density = self.timing_density(frequencies)
        return 10 * np.log10((2 * math.pi * self.f_vco) ** 2 * density / 2)


def oscillator_noise(f_vco, sensitivity, point_phases, frequencies, spectra, tanks=2):
    """Free-running oscillator noise from the impulse sensitivity and the noise at points of the cycle.

    spectra[k] is the one-sided density (A^2/Hz) of the differential noise current into one tank
    at point_phases[k], over frequencies. The white part is taken at f_vco, where the noise
    that folds onto the carrier lies; the rest below it is flicker and reaches the phase through
    the mean of the sensitivity. The tanks carry equal and independent noise.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    require(spectra.ndim == 2 and spectra.shape == (len(point_phases), frequencies.size),
            "one spectrum a point, each over the frequencies")
    require(frequencies[-1] >= f_vco, "the noise spectra must reach the oscillator frequency")
    require(np.all(np.isfinite(spectra)) and np.all(spectra > 0), "noise spectra must be finite and positive")
    sensitivity = sensitivity(np.asarray(point_phases, dtype=float))
    white_points = np.array([np.exp(np.interp(math.log(f_vco), np.log(frequencies), np.log(row)))
                             for row in spectra])
    white = tanks * float(np.mean(sensitivity ** 2 * white_points))
    excess = np.sqrt(np.maximum(spectra - white_points[:, None], 0.0))
    flicker = tanks * np.mean(sensitivity[:, None] * excess, axis=0) ** 2
    keep = frequencies < f_vco / 10
    return Oscillator(f_vco=f_vco, white=white, flicker_frequencies=frequencies[keep],
                      flicker=np.maximum(flicker[keep], 1e-300))


def edge_noise(spectrum, slew, vdd, low):
    """Timing jitter of an edge from its input-referred noise over the band that the edge spans.

    An edge of slew rate S crosses the supply in vdd/S, so noise above S/(2 vdd) averages out
    while it passes; noise below `low` is wander that the loop follows and is left out.
    """
    finite_positive("slew", slew)
    frequencies, density = spectrum
    high = min(slew / (2 * vdd), frequencies[-1])
    return rms(frequencies, density, low, high) / slew


def free_timing(frequencies, gain_hz_per_v, source_frequencies, density, f_vco):
    """Free-running timing density from voltage noise (V^2/Hz) on a tuning input of gain Hz/V."""
    frequencies = np.asarray(frequencies, dtype=float)
    volts = np.exp(np.interp(np.log(frequencies), np.log(source_frequencies), np.log(np.maximum(density, 1e-300))))
    return gain_hz_per_v ** 2 * volts / (f_vco ** 2 * (2 * math.pi * frequencies) ** 2)


def modulator_timing(frequencies, lsb_hz, pole, f_vco, f_logic):
    """Free-running timing density from a first-order modulator's error, held a logic cycle, through the RC."""
    frequencies = np.asarray(frequencies, dtype=float)
    shaped = np.abs(1 - np.exp(-2j * math.pi * frequencies / f_logic)) ** 2
    hold = np.sinc(frequencies / f_logic) ** 2
    filtered = 1 / (1 + (frequencies / pole) ** 2)
    density = lsb_hz ** 2 * (2 / 12 / f_logic) * shaped * hold * filtered
    return density / (f_vco ** 2 * (2 * math.pi * frequencies) ** 2)


@dataclass
class Loop:
    """Linear bang-bang loop, one decision a reference cycle."""
    f_ref: float
    f_vco: float
    kick: float          # s of timing moved by one decision
    integral_hz: float   # oscillator frequency moved by one decision through the integral path
    pole: float          # DAC filter pole, Hz
    delay: int = 3       # reference cycles from a decision to the DAC

    def shaping(self, frequencies):
        """A(z): timing moved by a unit decision, proportional and integral paths."""
        z = np.exp(2j * math.pi * np.asarray(frequencies, dtype=float) / self.f_ref)
        decay = math.exp(-2 * math.pi * self.pole / self.f_ref)
        filtered = (1 - decay) / (1 - decay / z)
        integral = (self.integral_hz / self.f_vco / self.f_ref) * filtered * z ** (-self.delay) / (1 - 1 / z)
        return (self.kick + integral) / (z - 1)


def decision_noise_variance():
    """Variance of the part of a sign decision that the linear gain does not explain."""
    return 1 - 2 / math.pi


def closed_loop(loop, gain, frequencies, sources):
    """Output timing density of each source through the loop at detector gain `gain` (1/s).

    sources maps a name to (kind, density): kind "input" for timing at the detector input
    (reference, dividers, detector), "free" for free-running oscillator timing (oscillator,
    DAC and proportional noise through the tuning gain), "decision" for the density of the
    decision noise itself.
    Returns {name: output timing density}, {name: density of the error at the detector}.
    """
    shaping = loop.shaping(frequencies)
    open_loop = gain * shaping
    output, error = {}, {}
    for name, (kind, density) in sources.items():
        density = np.asarray(density, dtype=float)
        if kind == "input":
            output[name] = np.abs(open_loop / (1 + open_loop)) ** 2 * density
            error[name] = np.abs(1 / (1 + open_loop)) ** 2 * density
        elif kind == "free":
            output[name] = np.abs(1 / (1 + open_loop)) ** 2 * density
            error[name] = output[name]
        elif kind == "decision":
            output[name] = np.abs(shaping / (1 + open_loop)) ** 2 * density
            error[name] = output[name]
        else:
            raise NoiseError(f"unknown kind of source {kind} for {name}")
    return output, error


def jitter_estimate(loop, frequencies, sources, low=10e3, high=40e6, iterations=80, span=(1e-15, 1e-9)):
    """Random jitter with the detector gain at its fixed point K_bb = sqrt(2/pi)/sigma.

    sources as for closed_loop, without the decision noise, which is added here with the
    variance that the gain leaves. The fixed point is found by bisection on a log scale of
    sigma, between a gain so high that the loop's own noise exceeds sigma and one so low that
    it falls short. Returns (jitter between low and high, sigma at the detector, gain, output
    densities by source).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    require(frequencies[-1] <= loop.f_ref / 2 * 1.0001, "the grid must stop at half the reference")
    require(sources, "no noise source given")
    decision = 2 * decision_noise_variance() / loop.f_ref * np.ones_like(frequencies)
    everything = dict(sources)
    everything["bang-bang decisions"] = ("decision", decision)

    def excess(sigma):
        _, error = closed_loop(loop, math.sqrt(2 / math.pi) / sigma, frequencies, everything)
        found = rms(frequencies, sum(error.values()), frequencies[0], frequencies[-1])
        require(math.isfinite(found), "the detector jitter is not finite")
        return math.log(found / sigma)

    lower, upper = span
    require(excess(lower) > 0 > excess(upper), f"no fixed point of the detector gain for sigma within {span}")
    for _ in range(iterations):
        middle = math.sqrt(lower * upper)
        if excess(middle) > 0:
            lower = middle
        else:
            upper = middle
    sigma = math.sqrt(lower * upper)
    gain = math.sqrt(2 / math.pi) / sigma
    output, _ = closed_loop(loop, gain, frequencies, everything)
    jitter = rms(frequencies, sum(output.values()), low, high)
    return jitter, sigma, gain, output
