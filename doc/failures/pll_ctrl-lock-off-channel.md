# pll_ctrl lock time over 20 µs away from the channel

## What was seen

The `lock_time` row judges lock from reset with the oscillator on its channel, where the model locked in 17.65, 17.77 and 18.00 µs at tt, ss and ff (clean-clone CI of 3427949). Where the channel falls inside a bank step differs from die to die, so the model bench now sweeps the oscillator's offset across one bank step about each channel (nine offsets from half a step below to half a step above, both rates, seeds 1 to 3). With the logic of 3427949 the worst of those 54 runs took 25.22 µs at tt, 25.16 µs at ss and 21.76 µs at ff, each at 12.5 Gb/s with the oscillator half a step from its channel.

## Cause

The trace of the worst run at ss (12.5 Gb/s, +21.8 MHz) shows three causes.

- The search's count of 128 reference cycles resolves 0.78% of the frequency, about half a bank step, so it often keeps the farther code of the bracketing pair. Gear 1 then starts from mid-scale with the lock point 30 to 48 codes away and took 3.9 to 4.9 µs to pull it in, because its runs of equal decisions overshoot the channel before the phase comes back.
- The expected step of 47 codes fits the 3.75 GHz band (43 to 57 codes a bank step in the model's tuning laws at tt, ss and ff), but a bank step in the 3.125 GHz band spans 57 to 81 codes. Each calibration resettle in that band started 15 to 34 codes off, and two of the three at ss ran into the 4.1 µs timeout.
- A searched code far from mid-scale makes calibration keep a neighbour, which costs a third resettle (the far code) and a second landing.

## Attempts

Each attempt was run over the same sweep (model runs with the block figures that the model bench measures at each corner, RTL in Verilator, outside CI). The figure is the worst lock time of the 54 runs.

| attempt | change | tt | ss | ff |
|---|---|---|---|---|
| 0 | logic of 3427949 | 25.22 µs | 25.16 µs | 21.76 µs |
| 1 | gear 1 starts from the integral predicted by the bracketing counts, a 66-code expected step in the 3.125 GHz band (CAL_LOW) | 19.26 µs | 22.00 µs | 20.57 µs |
| 2 | 1, and a crawl after 16 cycles of equal decisions instead of 24 | 18.50 µs | 20.79 µs | 18.96 µs |
| 3 | 2, and a searched code whose gear-1 mean lies over half a step from mid-scale hands the home to its neighbour | 18.33 µs | 17.45 µs | 19.19 µs |
| 4 | 3, and twice the gear 3 integral gain in automatic mode | 18.20 µs | 17.45 µs | 17.55 µs |
| 5 | 4, with the home handed over beyond five eighths of a step and a neighbour kept only when nearer mid-scale by a sixteenth of a step | 16.86 µs | 17.59 µs | 17.55 µs |
| 6 | 5, and the crawl halved at each reversal | 17.95 µs | 17.88 µs | 17.66 µs |
| 7 | 5, and calibration started after gear 1, without gear 2 | 18.21 µs | 20.10 µs | 18.75 µs |

Attempt 3 of the model bench (`signoff sim signoff/qpll.toml model` at each corner, working tree of 23 December 2026) gave 18.33, 17.45 and 19.19 µs, the same as the sweep above. Attempt 6 moved the overshoot of gear 1 but not its first swing, which sets the time. Attempt 7 left the calibration without gear 2's finer mean of the home code, so the landings took longer. Attempt 5 over seeds 4 to 8 gave 17.51, 18.27 and 19.08 µs, and over 17 offsets with seeds 1 to 3 18.32, 17.59 and 17.92 µs.

## Fix

Attempt 5 stands, with its products later moved off single-cycle paths (`pll_ctrl-trigger-scaling-timing.md`), which starts gear 1 a cycle later. The model bench with that logic (`signoff sim signoff/qpll.toml model` at each corner, working tree of 23 December 2026, model and not the schematic) gives `lock_time_worst_us` of 17.28, 18.41 and 17.42 µs and `lock_time_us` of 14.95, 17.63 and 17.42 µs at tt, ss and ff, in 4.07, 4.26 and 4.06 CPU minutes (runs side by side), the sweep's 54 runs taking 0.02 CPU minutes a corner. Its prediction gains little where the pair's counts differ by only one or two, which is most of the time, and the first swing of gear 1 (about 4 µs for 30 to 45 codes) and the wait of gear 3 for a quiet window (up to 2.5 µs) are now the largest steps. The aim of 15 µs is not reached. The manual start in gear 3 runs exactly as before, because the prediction, the home hand-over and the doubled gear 3 gain act only in automatic mode.
