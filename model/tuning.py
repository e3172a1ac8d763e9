# Oscillator tuning fitted from block simulations
import math
from dataclasses import dataclass

import numpy as np


class TuningError(ValueError):
    """A fit that the measured points can't give."""


def horner(coefficients, x):
    value = 0.0
    for coefficient in coefficients:
        value = value * x + coefficient
    return value


def bank_unit(f_bank, f_next):
    """Rise of 1/f^2 for one bank code, from one step bank -> bank + 1.

    The bank adds a fixed capacitance a code to the tank, so 1/f^2, which is
    proportional to L times the whole capacitance, rises by the same amount for each
    code wherever the varactors sit.
    """
    if not (f_bank > 0 and f_next > 0) or f_next >= f_bank:
        raise TuningError(f"a higher bank code must lower the frequency ({f_bank:.6g} -> {f_next:.6g} Hz)")
    return 1 / f_next ** 2 - 1 / f_bank ** 2


@dataclass
class Band:
    """One band: frequency polynomials in v_int at several temperatures, each at its own bank code.

    unit is the rise of 1/f^2 for one bank code (bank_unit); banks gives the bank code of
    each polynomial, and all of them default to `bank`.
    """
    bank: int
    unit: float
    temperatures: list
    polynomials: list
    k_prop: float
    v_prop_rest: float
    # v_int span that each polynomial was fitted over; beyond it the curve goes on straight
    spans: list = None
    banks: list = None

    def __post_init__(self):
        if len(self.temperatures) != len(self.polynomials) or not self.temperatures:
            raise TuningError("one polynomial a temperature is needed")
        order = np.argsort(self.temperatures)
        spans = self.spans or [(-math.inf, math.inf)] * len(self.temperatures)
        banks = self.banks or [self.bank] * len(self.temperatures)
        self.temperatures = [float(self.temperatures[index]) for index in order]
        self.polynomials = [[float(value) for value in self.polynomials[index]] for index in order]
        self.spans = [spans[index] for index in order]
        self.banks = [int(banks[index]) for index in order]
        if not self.unit > 0:
            raise TuningError(f"bank unit {self.unit} must be positive")

    def at_bank(self, frequency, bank, fitted=None):
        """Frequency at a bank code from one at the fitted code (LC law, binary-weighted bank)."""
        fitted = self.bank if fitted is None else fitted
        return 1 / math.sqrt(1 / frequency ** 2 + (bank - fitted) * self.unit)

    def curve(self, index, v_int):
        """One fitted polynomial, continued straight from the ends of its span."""
        coefficients = self.polynomials[index]
        low, high = self.spans[index]
        end = min(max(v_int, low), high)
        if end == v_int:
            return horner(coefficients, v_int)
        degree = len(coefficients) - 1
        slope = horner([value * (degree - power) for power, value in enumerate(coefficients[:-1])], end)
        return horner(coefficients, end) + slope * (v_int - end)

    def at(self, index, v_int):
        """One fitted curve, moved to the band's own bank code."""
        return self.at_bank(self.curve(index, v_int), self.bank, self.banks[index])

    def base(self, v_int, temperature):
        """Frequency at the band's bank code, linear in temperature between the fitted ones."""
        temps = self.temperatures
        if len(temps) == 1:
            return self.at(0, v_int)
        high = 1
        while high < len(temps) - 1 and temps[high] < temperature:
            high += 1
        low = high - 1
        share = (temperature - temps[low]) / (temps[high] - temps[low])
        return (1 - share) * self.at(low, v_int) + share * self.at(high, v_int)


@dataclass
class Tuning:
    """Callable tuning law for the plant: f(band, bank, v_int, v_prop, temperature) in Hz."""
    bands: dict
    offset: float = 0.0

    def __call__(self, band, bank, v_int, v_prop, temperature):
        table = self.bands.get(band)
        if table is None:
            table = self.bands[max(self.bands)]
        frequency = table.at_bank(table.base(v_int, temperature), bank)
        return frequency + table.k_prop * (v_prop - table.v_prop_rest) + self.offset

    def slope(self, band, bank, v_int, temperature, delta=5e-3):
        """df/dv_int at a point."""
        return (self(band, bank, v_int + delta, self.bands[band].v_prop_rest, temperature)
                - self(band, bank, v_int - delta, self.bands[band].v_prop_rest, temperature)) / (2 * delta)

    def volts_for(self, band, bank, frequency, temperature, low=0.3, high=1.5):
        """v_int that gives frequency, or None outside low to high."""
        rest = self.bands[band].v_prop_rest
        grid = np.linspace(low, high, 601)
        values = np.array([self(band, bank, volts, rest, temperature) for volts in grid])
        if not values.min() <= frequency <= values.max():
            return None
        order = np.argsort(values)
        return float(np.interp(frequency, values[order], grid[order]))


def steepest_drift(law, band, bank, v_int, v_prop, cold, hot, step=5.0):
    """Steepest frequency change per kelvin at a fixed v_int between cold and hot, with its sign (Hz/K)."""
    if not (math.isfinite(cold) and math.isfinite(hot) and hot > cold) or not step > 0:
        raise TuningError(f"no temperature steps of {step} K from {cold} to {hot} C")
    temperatures = np.append(np.arange(cold, hot, step), hot)
    frequencies = np.array([law(band, bank, v_int, v_prop, temp) for temp in temperatures])
    if temperatures.size < 2 or not np.all(np.isfinite(frequencies)):
        raise TuningError("the law gives no finite drift over the range")
    slopes = np.diff(frequencies) / np.diff(temperatures)
    return float(slopes[np.argmax(np.abs(slopes))])


def fit_polynomial(volts, frequencies, degree=3):
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.size < degree + 2 or not np.all(np.isfinite(frequencies)):
        raise TuningError(f"{volts.size} points can't fit a polynomial of degree {degree}")
    coefficients = np.polyfit(volts, frequencies, degree)
    worst = float(np.max(np.abs(np.polyval(coefficients, volts) - frequencies)))
    return [float(value) for value in coefficients], worst


def kept_bank(law, band, channel, table, temperature):
    """Bank whose lock point lies nearest mid-scale, as step calibration keeps it.

    Returns (bank, fractional DAC code, v_int); table holds the DAC output of every code.
    """
    codes = np.arange(len(table))
    best = None
    for bank in range(8):
        volts = law.volts_for(band, bank, channel, temperature, table[0], table[-1])
        if volts is None:
            continue
        code = float(np.interp(volts, table, codes))
        if best is None or abs(code - 127.5) < abs(best[1] - 127.5):
            best = (bank, code, volts)
    if best is None:
        raise TuningError(f"no bank code reaches {channel / 1e9:.4f} GHz within the DAC range")
    return best
