# Model: oscillator tuning read from fast ramps

The `model` bench reads the oscillator's tuning from one transient in which v_int moves between levels faster than the varactors settle, because a settled point for each level would cost most of the bench's CPU budget.

## Cause

The first fit took the frequency of each cycle against v_int at the same instant and averaged the rising and the falling legs. It missed the static curve by up to 40 MHz, and the band seemed to span only 80 MHz instead of about 250 MHz. v_int reaches the varactors of each tank through an 11 kohm feed into their common node, which takes about 4 ns, and part of each change reaches them only as the groups' bias nodes recover through their 22 kohm resistors. A leg of 3 to 5 ns is faster than both, so the varactors saw a smoothed copy of the ramp, and the legs did not mirror each other.

## Fix

The bench now fits the polynomial against the voltage that the varactors see: v_int through a feed lag, with a share of it through a second lag. Both time constants and the share are searched with the polynomial, and the set that lets one cubic explain every part of the run is kept. A ramp within 0.3 to 1.5 V left the varactors seeing only 0.75 to 1.12 V, so the polynomial was extrapolated over most of the DAC range. v_int is now stepped to the supply for 9 ns, to ground for 11 ns and back to 0.9 V, and the bench fails when the lagged voltage does not cover 0.6 to 1.2 V, where the loop locks. At ss the groups' bias recovers more slowly (about 13 to 19 ns), the varactors saw only about 0.45 to 1.35 V, so the model continues the curve straight from the ends of that span, which the bench prints. On the tt run the cubic then held every cycle within about 12 MHz. The bench prints the fitted lags, so you can see when a change of the varactor network moves them. The bank step is read the same way, against the fitted curve at the lagged voltage of the cycles after the step.
