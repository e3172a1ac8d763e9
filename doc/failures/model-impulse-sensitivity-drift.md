# Model: impulse sensitivity hidden by the oscillator's drift

The oscillator's impulse sensitivity is measured from 20 small charge kicks into i_p in one transient, at a spacing that walks the kick round the cycle.

## Cause

The first run used kicks of one sign, each 3.05 cycles after the last, and took each kick's shift as the change of the crossing times against a line fitted before the first kick. The oscillator was still drifting by about 0.3 ps a cycle after its start, far more than the 0.1 to 0.3 ps that a kick of 6 fC moves the phase, and the fitted sensitivities came out at thousands of seconds a coulomb. A fit of a slow drift with a step at each kick could not help either, because equal steps at an even spacing look the same as a change of frequency, so the mean sensitivity, which sets the flicker upconversion, could not be told from the drift.

## Fix

The kicks now alternate in sign, 3.382 cycles apart, so that the phase moves round the cycle in about 0.38 of a cycle each time. The crossings from a few kicks before the first to a few after the last are fitted at once by a polynomial in the cycle count and a step at each kick, the step being the kick's charge times a Fourier series of its phase (mean and two harmonics). The crossing just after a kick is left out while the tank's amplitude recovers. A unit test plants a known sensitivity on a drifting oscillator and checks that the fit recovers it.
