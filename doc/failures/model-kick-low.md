# Model: proportional kick read about a quarter low

The `model` bench takes the kick as K_prop times the settled offset that one decision leaves on v_prop. At tt it read 0.072 ps at the 0.1 ps setting, while the spur bench read 0.104 ps and the settling run of the loop bench moved 0.180 ps a decision at the 0.2 ps setting. The smaller kick set pole_to_zero, the lock time and the bang-bang part of the jitter estimate.

## Cause

Two readings were low. The switched-MIM leak keeps about 70% of the offset on v_prop from one reference cycle to the next, so the six decisions of each kind in the `prop` deck left the offset at about 80% of its settled value (2.36 mV against 3.00 mV at tt). K_prop was a secant over 100 mV either side of the rest level, and the proportional varactors bend enough over that swing to read 17.5 MHz/V at tt and 14.3 MHz/V at ss, where the loop bench read 20.0 and 21.7 MHz/V over 25 mV.

## Fix

The `prop` deck holds each decision for 16 reference cycles and the bench takes the offset from the cycle means of its last two, which are within 0.3% of settled. The same cycle means give the shape of one packet: the share in the cycle of the decision, and the ratio by which the rest decays each cycle. The plant spreads each decision over the following cycles with that shape, so the time-domain runs see the delay of the proportional path.

The oscillator run toggles v_prop by 50 mV either side of its rest in three halves of 8 ns. The oscillator is still drifting by some MHz over the square, and the drift bends, so a straight line through the halves left up to 20% of error (23.6 MHz/V at ff). K_prop is now fitted over every cycle of the square as a quadratic drift plus the gain times v_prop's offset through a one-pole lag (about 0.2 ns), the lag chosen for the best fit. Halves of 1 to 1.5 ns had left the frequency still moving, and the same square in such halves read from 15.7 to 20.3 MHz/V between corners and runs.

| Corner | K_prop before | K_prop after | loop bench, 25 mV | kick before | kick after | spur bench |
|---|---|---|---|---|---|---|
| tt | 17.90 MHz/V | 18.68 MHz/V | 19.98 MHz/V | 0.0721 ps | 0.0955 ps | 0.104 ps |
| ss | 14.33 MHz/V | 19.79 MHz/V | 21.68 MHz/V | 0.0735 ps | 0.1038 ps | 0.100 ps |
| ff | 17.74 MHz/V | 20.59 MHz/V | 19.92 MHz/V | 0.0651 ps | 0.1070 ps | 0.098 ps |

The figures before are from the model bench in the sign-off run of 5336b42, those after from runs of the changed bench on e48cf52, with the kick deck's largest step at 50 ps. The bench now runs that deck at 100 ps, which moved the first share by 1.4% and the kick by 0.01% at ff. The loop bench's figures are from the same sign-off run (ff from a run of 75741a2), and the spur bench's from that sign-off run.

## The model fault

With the kick read this way, one DAC filter resistor drawn ten times too long (pole 0.063 MHz, pole_to_zero 0.79 at ss with the 165 kohm filter of da41718) no longer failed a row: the ramps peaked at 6.8 ps, and the loop locked in 16.7 us. The larger kick holds the loop through a slow integral path. The fault now types the filter MIM w=99 l=99 for w=9.9 l=9.9. On 9f35adc at ss that gave a ramp peak of 2.3e8 ps, 35068 slips and 2222 losses of lock, and no lock within 40 us, so the fault fails `ramp_peak_phase_error` by its figure.

Larger or smaller kicks made by a unit MIM of prop_inj typed w=10 l=10 gave no figure at all, so they were not used: a kick seventeen times larger leaves the jitter estimate without a fixed point of the detector gain, and a pack five times larger keeps the kick deck's offset from settling within its 16 cycles.
