# pll_ctrl lock time over 20 µs at tt and ss

The model bench at 1d31720 gave 21.07 µs from reset to lock at tt, 20.84 µs at ss and 17.91 µs at ff, the worst of both rates and three noise seeds. With the filter pole moved to about 0.6 MHz (da41718), the same logic gave 20.54, 21.70 and 17.87 µs. The state times of those runs showed where the time went:

| step | time at tt and ss |
|---|---|
| bias, oscillator alive, band and bank search | 4.5 µs in every run |
| gear 1 from the search | 1.3 to 2.7 µs |
| gear 2 | 1.05 µs |
| each step-calibration resettle | 1.8 to 2.5 µs, two or three of them |
| landing on a kept neighbour (gears 2 and 3) | 1.5 µs |
| tracking until lock | 1.6 µs at best, 3 to 9 µs in the slow runs |

Two causes stood out. The expected step of 51 codes missed the real bank step by 10 to 25 codes, because the schematic's DAC step is 1.0 to 2.0 MHz and its bank step 42 to 55 MHz, so each resettle first had to pull in 15 to 35 MHz. The other cause was the switch-in of the filter for gear 3. The phase lead of CAL[15:8] = 41 cycles matched a 0.3 MHz pole, but the pole was 0.22 MHz and then 0.6 MHz. The phase swung by up to 70 ps while the capacitor relaxed, gear 3 handed over in mid-swing, and the tracking integral, at 2 × 2^-14 code a decision, then took several microseconds to undo the frequency error that the swing left behind.

## Attempts

The attempts were compared on the model's lock-time runs (`model/runs.py`, RTL in Verilator around the fitted plant) with the block figures that model bench runs at 3646d41 measured, both rates and seeds 1 to 12. "Worst of 3" is the figure that the `lock_time` row takes (seeds 1 to 3). The last column is the logic bench's kept-neighbour case, whose short bank step (20 codes up to code 4, 51 codes below it) tests the calibration steps.

| attempt | change | worst of 3 (tt / ss / ff) | worst of 12 (tt / ss / ff) | kept neighbour |
|---|---|---|---|---|
| 0 | logic of 1d31720 | 20.54 / 21.70 / 17.87 µs | 20.54 / 21.70 / 17.87 µs | 16.95 µs |
| 1 | first filtered cycle charges the capacitor to the integral, CAL[15:8] = 21 | 19.15 / 17.77 / 15.85 µs | 19.15 / 18.06 / 19.75 µs | 16.93 µs |
| 2 | 1, and each further calibration step predicted from the step just measured | 15.86 / 14.81 / 18.24 µs | 16.74 / 16.03 / 19.12 µs | 18.88 µs |
| 3 | 1, and an expected step of 36 codes instead of 51 | 16.18 / 14.67 / 16.00 µs | 16.18 / 17.27 / 18.56 µs | 16.84 µs |
| 4 | 3, and the lock windows start in gear 3 | 16.54 / 11.78 / 13.84 µs | 16.54 / 12.56 / 14.68 µs | 16.46 µs |
| 5 | 4, and gear 3 waits for a window with a balanced decision sum | 14.90 / 13.41 / 14.62 µs | 14.90 / 14.20 / 14.64 µs | 16.46 µs |
| 6 | 5, and twice the gear 3 integral gain | 14.90 / 12.60 / 12.98 µs | 14.90 / 14.20 / 13.00 µs | 16.46 µs |
| 7 | 4, and twice the gear 3 integral gain | 14.90 / 11.78 / 12.98 µs | 14.90 / 11.78 / 14.68 µs | 16.46 µs |

Attempt 2 helps a smooth LC bank but not a bank with a short step. In the kept-neighbour case the predicted step missed by 30 codes twice and each resettle took 3.4 µs, close to the 4.1 µs timeout, so it was dropped for the expected step of attempt 3.

Attempts 4 to 7 were also run over a sweep of the oscillator frequency by ±40 MHz in 5 MHz steps (17 offsets, both rates, seeds 1 to 3), at the measured kick and at half of it. At tt and ff the worst lock times were as follows.

| attempt | tt, kick as measured | tt, half kick | ff, kick as measured | ff, half kick |
|---|---|---|---|---|
| 0 | 21.79 µs | 27.02 µs | 20.22 µs | 25.28 µs |
| 4 | 16.54 µs | 16.29 µs | 16.42 µs | 17.24 µs |
| 5 | 15.48 µs | 17.93 µs | 16.42 µs | 19.70 µs |
| 7 | 15.44 µs | 16.27 µs | 14.91 µs | 15.60 µs |

At ss, attempt 4 gave 15.56 µs worst over the sweep and 16.05 µs at half kick, against 24.60 and 26.88 µs for attempt 0.

## Fix

Attempt 4 stands. The balanced window of attempt 5 delays the handover when the kick is small, which makes the loop less robust. Attempt 7 is a little faster, but it changes the loop that the loop bench starts from (PRESET_START = 1) during the 100 decisions that the model is compared with, so it was left out.

After gear 2, the filter stays bypassed for two cycles at the rounded integral, and the first filtered cycle drives the DAC from that code by the rounding error times CAL[15:8]. The capacitor then reaches the integral within the cycle and the phase no longer swings. CAL[15:8] was set to reset to 21, the filter time constant in logic cycles at the pole of 0.59 to 0.64 MHz, and CAL[6:0] to 36 codes. The filter then went back to its pole near 0.22 MHz (`dac-filter-pole.md`), so CAL[15:8] now resets to 56 cycles. The lock windows start as soon as the filter is switched in for gear 3, and lock still asserts only in tracking. The lock rules themselves are unchanged.

With the logic of b87fe73 the model bench gave 16.54 µs at tt, 11.78 µs at ss and 13.84 µs at ff (model, not the schematic). Its ramps still showed no cycle slip, no loss of lock and no bank step, with peak phase errors of 3.2, 8.9 and 2.0 ps.
