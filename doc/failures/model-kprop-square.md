# Model: proportional gain lost in the cycle-to-cycle scatter

The oscillator run of the `model` bench toggles v_prop either side of its rest each nanosecond and reads K_prop from the frequency difference between the high and low halves, with a line through the halves to remove the oscillator's slow drift.

## Cause

With 25 mV steps the frequency moved by about 0.5 MHz, and each half leaves about 0.6 ns, two cycles, after the v_prop feed settles. The scatter of the cycle frequencies read from the transient is of the same order, so two ss runs that differed only in iq_buf read 15.5 and 9.8 MHz/V. Because the kick is K_prop times the measured offset on v_prop, the kick and pole_to_zero moved with it, and the loop at ss went from holding the ramps to losing lock nine times.

## Fix

v_prop now steps 100 mV either side of its rest, which moves the frequency about 3 MHz. The gain is then a secant over 200 mV rather than the small-signal slope at rest; at ss it read 14.3 MHz/V. The loop bench's own figure from 25 mV steps in settled runs remains the reference for the loop's agreement.
