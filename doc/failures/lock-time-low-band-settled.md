# Lock at 12.5 Gb/s over 20 µs with the 3.125 GHz band read on a settled oscillator

## What was seen

The model bench measured the 3.125 GHz band in a run that started its v_int ramp 6 ns and its bank step 30 ns after the oscillator, while the varactor groups' bias still recharged, and gave that band the K_prop of the other band. Its bank step read 38.6 MHz at tt. Read on a settled oscillator, with the kicks and the v_prop square first, the step is 32.3 MHz and K_prop 10.03 MHz/V, and lock from reset over the channel sweep then took up to 21.35 µs at tt (12.5 Gb/s, 16.2 MHz below the channel, seed 2; model bench, working tree of 24 December 2026, with the DAC taken as settled at once).

A trace of the worst run (seed 5 of 8 at the same place, CAL_LOW written to 56) shows where the time goes. The search keeps bank 4, whose lock point lies about half a bank step above mid-scale, and gears 1 and 2 need 7.2 µs there. The first mean lies 34 codes from mid-scale, under the 5E/8 (35 codes) that moves the home code, so step calibration resettles on banks 5, 3 and 2 (3.5 µs) and keeps bank 3, and gear 3 then takes 3.3 µs.

## Cause

CAL_LOW was 66 codes, set from the unsettled bank step, where a step spans 43 to 56 codes at the settled lock points at tt, ss and ff. The prediction of gear 1's start and the estimate of each resettle missed by that much. A home code half a step off mid-scale also stayed home and cost a third resettle.

## Attempts

The model's channel sweep (nine offsets, seeds 1 to 8) on the plant figures of the model bench at each corner, with the DAC settled at once, gave the worst lock from reset at 12.5 Gb/s:

| change | tt | ss | ff |
|---|---|---|---|
| none (CAL_LOW 66) | 21.47 µs | 19.83 µs | 19.87 µs |
| CAL_LOW 56 | 20.58 µs | 18.88 µs | 18.32 µs |
| CAL_LOW 50 | 21.02 µs | 18.71 µs | 17.70 µs |
| home code moved beyond E/2, CAL_LOW 66 | 21.47 µs | 19.83 µs | 19.87 µs |
| home code moved beyond E/2, CAL_LOW 56 | 18.29 µs | 16.05 µs | 18.57 µs |
| home code moved beyond E/2, CAL_LOW 50 | 18.92 µs | 18.14 µs | 17.32 µs |

With the home code moved beyond E/2 the 15 Gb/s sweep took up to 15.90, 16.08 and 17.74 µs.

## Fix

CAL_LOW resets to 50, the middle of the 43 to 56 codes, and the home code moves when the first mean lies over half a step from mid-scale. The logic bench passes its 244 checks. With the bypassed DAC's measured response (`doc/failures/dac-bypass-settling.md`) the same sweep still takes up to 22.90, 27.98 and 23.91 µs at 12.5 Gb/s, so `lock_time_any_channel` stays in `signoff/pending` until that is mended.
