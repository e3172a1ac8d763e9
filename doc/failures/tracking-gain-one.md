# Loss of lock and no forced step at the tracking gain of 1

## What was seen

GAIN[11:0] resets to 1, so that the integral zero stays at least four times below the DAC filter pole at every corner (pole_to_zero 9.88, 7.53 and 10.20 at tt, ss and ff), and LOCK[15:8] to 255 (1,020 equal decisions). With that logic the model bench (working tree of 22 December 2026, before the fix) lost lock in 5 of its 18 noisy lock runs: at tt at 15 Gb/s with seeds 1 and 3, and at ss at 12.5 Gb/s with all three seeds, 500 to 560 logic cycles after lock, by the run limit. The decision sums in lock came to 87, 85 and 45 rms at tt, ss and ff, with peaks of 256, 256 and 204. The forced bank step never stepped, because the 12 GHz/s offset ramp outran the integral, and the model bench printed no `forced_step_*` figure, so the `drift_step_slips` row failed at every corner.

## Cause

Calibration returned to the home code b with a bank step, from b-1 or b+1, and went straight into gear 3. The bank acts at once while v_int reaches the varactors through their feed in 8 to 13 ns, so the step cost the phase 65 to 200 ps. Gear 3 pulled that in with the 0.2 ps kick and its integral (gain 4), which ran with every decision alike for 2 to 5 µs. Gear 3 then handed over at its first change of decision, the moment when that windup was largest, and tracking started with the oscillator up to 95 kHz fast at tt (88 and 95 kHz in the two runs that lost lock). The 0.2 ps kick of the first microsecond holds about 128 kHz, so lock asserted, but the 0.1 ps kick that follows holds only 58.6 kHz. The phase then walked at up to about 11 ps/µs while the gain-1 integral moved at most 9 kHz/µs, and a run of 1,020 equal decisions raised lol.

Without the pull-in, a second error is left. The mean of gear 2 misses the channel by up to about 80 kHz (33 kHz rms at the entry of gear 3 over seeds 1 to 8 in attempt d below), because its 64-cycle window ends anywhere in the ±20 ps limit cycle of the proportional term. Gear 3 at 4 times the tracking gain removes that with a time constant of about 3.5 µs, but its 32-cycle dwell left most of it to tracking.

The forced step's ramp of 12 GHz/s is faster than the integral can follow at GAIN 1 with every decision alike (9.0 GHz/s at tt and ff and 11.4 GHz/s at ss from the DAC steps of 0.945, 1.199 and 0.947 MHz), so the phase ran away. With either logic, the loop slipped about 2,140 cycles and lost lock 190 times in the first 3 ms at tt, and with the decisions averaging out over the slips the integral stayed within codes 146 to 148 instead of walking to a trigger. Under 4 GHz/s the same 3 ms moved it from 148 to 134 with no slip and no loss of lock.

## Attempts and what they gave

The attempts ran the model's lock runs (`model/runs.lock_and_hold`, 4,096 cycles held after lock) with a variant of the logic in Verilator, on the plant figures that the model bench measured at tt, ss and ff in the working tree of 22 December 2026, outside the bench. The columns give the worst lock time of both rates and seeds 1 to 3, the runs that lost lock after lock (of 18) and the rms decision sum in lock.

| attempt | change | worst lock (tt / ss / ff) | lost lock | rms sum (tt / ss / ff) |
|---|---|---|---|---|
| 0 | logic before the fix | 17.97 / 19.52 / 18.82 µs | 5 | 87.1 / 85.0 / 45.4 |
| a | tracking gain doubled during the 1 µs of 0.2 ps kick | 17.97 / 19.52 / 16.36 µs | 5 | 86.1 / 84.5 / 45.1 |
| b1 | gear 3 integral held while more than 64 equal decisions run | 17.97 / 21.16 / 19.64 µs | 0 | 36.6 / 35.8 / 32.7 |
| b2 | the same above 16 decisions | 18.79 / 21.98 / 21.27 µs | 0 | 35.9 / 38.1 / 33.4 |
| b3 | gear 3 ends only after a lock window with a sum within ±32 | 21.24 / 28.53 / 18.00 µs | 3 | 60.1 / 67.2 / 34.3 |
| c | 0.2 ps kick and doubled gain kept in tracking until such a window, lock only after it | 23.69 / 25.25 / 19.64 µs | 3 | 59.3 / 69.2 / 36.8 |
| d | the home landing runs gear 2 before gear 3 | 19.87 / 16.95 / 18.82 µs | 0 | 40.6 / 36.3 / 26.2 |
| d + b1 | | 19.87 / 16.95 / 19.64 µs | 0 | 40.6 / 36.4 / 27.1 |
| d + c | | 22.53 / 20.22 / 19.64 µs | 0 | 34.0 / 31.2 / 24.6 |
| d + b3 | | 19.25 / 18.59 / 18.00 µs | 0 | 33.5 / 31.5 / 23.1 |
| e + b3 | the home landing pulls in its phase in gear 2 with the integral held and keeps the recorded integral | 16.82 / 16.97 / 18.00 µs | 0 | 28.7 / 33.6 / 25.8 |
| f + b3 | the home landing's gear 2 ends with the average of its mean and the recorded integral | 17.65 / 17.77 / 18.00 µs | 0 | 32.2 / 30.9 / 23.1 |
| f + b3 + g | and each gear 3 window adds its sum times 2^-11 code to the integral | 17.65 / 17.77 / 17.18 µs | 0 | 29.9 / 33.9 / 24.5 |

Attempt a does nothing for the windup, which is about five times what a doubled gain removes in 1 µs. Attempts b1 and b2 stop the windup, but the kick alone then needs up to 6 µs to pull in 196 ps at ss. Attempts b3 and c wait for the integral to come back from its windup, which takes longer than the 6.5 µs that gear 3 may last, so lock comes late or is lost.

Over seeds 1 to 8 the worst lock times were 19.26 / 19.29 / 18.10 µs for d + b3, 18.48 / 20.94 / 18.10 µs for e + b3 and 17.68 / 17.95 / 18.10 µs for f + b3. Attempt e starts gear 3 from the single mean recorded before calibration, and at ss with seed 4 that mean was 53 kHz off and gear 3 took 5.8 µs. The average of attempt f cut the error at the entry of gear 3 from 33 to 25 kHz rms.

The attempts were also run over a sweep of the oscillator frequency by ±40 MHz in 10 MHz steps, both rates and seeds 1 and 2, at the measured kick and at half of it (36 runs each). The logic before the fix lost lock in 6, 30 and 7 runs at tt, ss and ff with the measured kick, and in 30 runs at every corner with half of it. f + b3 lost lock in none. Attempt g lost lock in two runs at half kick and took 30.0 µs at ss, so it was dropped. In that sweep both logics lock in up to 24.8 to 27.2 µs at tt and ss, 12.5 Gb/s and -30 MHz, where gear 1 after the search and the calibration take 3 and 4 µs longer than at the channel. That case lies outside the `lock_time` row and is left open here.

For the forced step, the logic before the fix and the fix both step cleanly under a 4 GHz/s ramp. At tt the hit of a step down was 93 and 129 ps with seed 1 and 129 and 74 ps with seed 2, before and after the fix, so the spread of the hit comes from where the step meets the first gear's limit cycle and not from the change of gear 3.

## Fix

- Every landing after calibration runs gear 2 before gear 3, and on the home code gear 2 ends with the average of its own mean and the integral recorded for that code before calibration (attempt f).
- In automatic mode gear 3 hands over only at a change of decision after a lock window that passes and whose 128 decisions sum to within ±32, or after 511 cycles (attempt b3). A manual start in gear 3 keeps the 32-cycle dwell, so the loop bench's preset start is unchanged.
- The forced step ramps the oscillator offset by 4 GHz/s for at most 60 ms (`model/runs.py`). That is twice the specification's 1% over the 20 ms temperature ramp and under half of what the integral follows at GAIN 1. The model bench prints the time that the ramp took, the losses of lock on the way, which must be zero for the step to give figures, and the CPU time of both steps.
- LOCK[7:0] resets to 128, four times the largest rms decision sum of the model bench's runs in lock (32.15 at tt).

GAIN stays at 1 and no tracking setting raises it, so pole_to_zero stays 9.88, 7.53 and 10.20. The model bench (`signoff sim signoff/qpll.toml model`, working tree of 22 December 2026, model and not the schematic) then gave the figures below. No run lost lock after lock, and at the LOCK default of 128 no decision sum in lock lay outside the limit.

| figure | tt | ss | ff |
|---|---|---|---|
| lock_time_us | 17.651 | 17.766 | 17.997 |
| lock_sum_rms / lock_sum_peak | 32.15 / 124 | 30.89 / 84 | 23.08 / 82 |
| ramp_cycle_slips / ramp_lock_losses | 0 / 0 | 0 / 0 | 0 / 0 |
| ramp_peak_phase_error_ps | 3.258 | 3.626 | 1.849 |
| forced step up: hit, slips | 85.36 ps, 0 | 317.54 ps, 0 | 62.08 ps, 0 |
| forced step down: hit, slips | 128.66 ps, 0 | 85.57 ps, 0 | 105.52 ps, 0 |
| ramp to the trigger, up / down | 28.3 / 25.2 ms | 22.0 / 44.0 ms | 30.3 / 24.1 ms |
| forced steps, CPU | 0.80 min | 0.99 min | 0.77 min |
| random_jitter_ps | 0.2246 | 0.3982 | 0.1664 |

The logic bench passed all 192 checks (`failures = 0`, `unknown_outputs_after_reset = 0`). The flow bench (`signoff sim signoff/qpll.toml flow`, same working tree, routed layout of the logic) gave no route violation, 0.281 ns of setup slack at the slow corner and 0.141 ns of hold slack at the fast corner, with 8,989 cells and 5.28 mW at typical, in 28.4 CPU minutes.
