# Temperature ramps at 12.5 Gb/s lose lock

## What was seen

The ramps ran from a 15 Gb/s lock only, because only the 3.75 GHz band carried a drift fitted from oscillator runs at both temperature ends. A first attempt gave the 3.125 GHz band runs at both ends, each started 6 ns after the oscillator, and at tt the ramps from a 12.5 Gb/s lock lost lock five times and reached 807 ps. That band's fit at -40 °C missed its own points by up to 30.3 MHz, because the varactor groups' bias was still recharging when v_int began to move.

The model bench now fits the 3.125 GHz band from settled runs at its kept bank, at -40, 0, 27, 60 and 125 °C. Each run lets the oscillator run free for as long as the kicks and the v_prop square of the main run take (55 ns) before v_int moves. The band's main run has the kicks and the square itself, so the band has its own K_prop (10.03 MHz/V at tt). A fit at the two ends and 27 °C alone gave 0.426 MHz/°C as the steepest drift at tt, against 0.523 MHz/°C with all five points, because the drift bends between 0 and 27 °C. Both rates now ramp from the sweep lock whose integral lies furthest from mid-scale (`signoff sim signoff/qpll.toml model`, working tree of 24 December 2026, the three corners side by side, model and not the schematic):

| figure at 12.5 Gb/s | tt | ss | ff |
|---|---|---|---|
| kept bank and code at the corner's temperature | 4, 131.6 | 2, 146.4 | 7, 133.2 |
| drift from -40 to 125 °C at the lock point | -64.4 MHz | -45.0 MHz | -100.8 MHz |
| steepest drift, and its rate at 8.25 °C/ms | 0.523 MHz/°C, 4.31 kHz/µs | 0.340 MHz/°C, 2.81 kHz/µs | 0.809 MHz/°C, 6.68 kHz/µs |
| fastest integral at GAIN 1 (DAC step) | 5.47 kHz/µs (0.573 MHz) | 6.82 kHz/µs (0.715 MHz) | 5.55 kHz/µs (0.582 MHz) |
| ramps: cycle slips, losses of lock, peak phase error | 0, 1, 6.37 ps | 0, 0, 5.13 ps | 113172, 614, slipping |

## Cause

In tracking the integral moves at most GAIN × 2^-14 code a decision, two decisions a logic cycle. The 3.125 GHz band's DAC step is 0.57 to 0.72 MHz, against 0.95 to 1.20 MHz in the 3.75 GHz band, and that band drifts faster, so at tt the integral follows its steepest drift with almost no margin and at ff not at all. Decisions then run one way for more than the 1,020 of LOCK[15:8], lol is raised, and at ff the phase runs away.

## Fix

In the 3.125 GHz band tracking takes twice GAIN's integral gain and one more kick unit than GAIN.kick names (`pll_integral`). K_prop and the DAC step are both about 0.55 to 0.6 times those of the 3.75 GHz band, so the integral zero stays about where it is there (pole over zero 8.97 at tt from the bench's K_prop, kick and DAC step, against 9.88 in the other band), and the integral follows up to about 11 kHz/µs. The same bench with the fix (working tree of 24 December 2026, three corners side by side, model and not the schematic) gave at 12.5 Gb/s:

| figure at 12.5 Gb/s | tt | ss | ff |
|---|---|---|---|
| ramps: cycle slips, losses of lock | 0, 0 | 0, 0 | 0, 0 |
| peak phase error, bank steps | 1.95 ps, 0 | 2.89 ps, 0 | 50.6 ps, 2 |

At tt the fix was also run from five channel positions across one bank step (seed 1): none lost lock and the peak was 1.98 to 2.22 ps, where the logic before it lost lock up to twice with peaks of 6.24 to 6.60 ps.

## Still open at ff

At ff the 3.125 GHz band sits at bank 7 and drifts 100.8 MHz over the range, while the integral between the drift triggers (codes 16 to 239) spans about 130 MHz. From a lock near mid-scale at -40 °C the ramp up must therefore step the bank, here twice (7 to 6 to 5 from the lock at bank 6), and each drift step costs tens of picoseconds, as the forced steps do (`review_drift_step_10ps`). From a lock at bank 7 the stored difference above the kept code is missing and takes CAL_LOW (66 codes) where a step spans about 43, so the scaled difference overshot by 18 codes and the steps cost 1.12 and 1.27 ns. The row needs a smaller drift of that band at ff, a wider integral range there, or a drift step within the ramp's 10 ps. `ramp_peak_phase_error` stays in `signoff/pending`, at 48.7 ps in the clean-clone CI of ae2123f, whose calibration lands the ramp's start lock a little differently, and at 40.8 ps with two bank steps in that of 25b74b0, whose gear 3 holds the bypass four cycles. Delaying the bank behind the DAC code by none, two or three logic cycles instead of one brought no forced step near 10 ps (`doc/failures/drift-step-difference.md`).
