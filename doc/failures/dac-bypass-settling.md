# Bypassed DAC output slower than a logic cycle, with a glitch at each segment crossing

## What was seen

In gears 1 and 2 the DAC filter is bypassed and the logic adds its proportional term to the DAC code each logic cycle. The model took the bypassed output as settled at once. The model bench now runs the DAC as `qpll_loop` wires it (kit buffers on the code and bypass inputs, v_int loaded by the varactor network of qvco_core and the wire) through a 38-cycle code sequence with bypass high: a toggle of 126 and 130 each logic cycle, a toggle inside one segment (120 and 124), a walk of 2- and 9-code steps and a 55-code step (`benches/model/dac_bypass.sp`). Its figures (working tree of 24 December 2026, three corners side by side, schematic DAC):

| figure | tt | ss | ff |
|---|---|---|---|
| mean over a logic cycle at code 130 and at 126 in the 126/130 toggle | 0.9007 V, 0.9056 V | 0.8552 V, 0.8632 V | 0.9456 V, 0.9474 V |
| a 55-code step after one logic cycle | 81% | 75% | 86% |
| weights of this and the five earlier reference cycles | 0.582 0.248 0.051 0.052 0.029 0.038 | 0.489 0.294 0.054 0.068 0.038 0.056 | 0.658 0.211 0.046 0.039 0.020 0.026 |
| glitch weight in the crossing cycle and the next, per code of the tap's jump | 0.80, 0.28 mV | 0.79, 0.39 mV | 0.78, 0.20 mV |

## Cause

Two effects add up. Inside a segment the output moves most of the way within 2 ns, but about a fifth of each step follows only as the varactor groups charge through their 11 kΩ feeds, because the fine tap drives v_int through an estimated 3 kΩ of string and switches (the switch comments of `blocks/dac.sp`). Across a segment edge the fine tap switches before the segment's bridge, so for under a nanosecond the output sits at the old segment with the new tap, 16 codes the wrong way. At tt, going from 126 to 130 v_int first dips 23 mV below the middle of the two levels, and from 130 to 126 it rises 40 mV above it. The glitch outweighs the 2-code term of gear 2, so the mean over the cycle in which that term is applied has the wrong sign, and a toggle that straddles a segment edge biases the mean of the gear that the integral is taken from.

The model now takes the bypassed output as the weighted sum of the DAC levels of the latest six reference cycles, plus the glitch of a segment crossing, with the weights fitted at each corner (`model/plant.py`). The residual of the fit is 2.3 to 3.0 mV rms, most of it the difference between the bypassed levels and the DAC table, which the model reads at every fourth code.

With that response the model bench's lock from reset takes up to 24.41, 29.85 and 26.66 µs over the channel sweep at tt, ss and ff, where the settled DAC gave 21.35, 18.11 and 19.57 µs. With the calibration of `doc/failures/lock-time-low-band-settled.md` the clean-clone CI of ae2123f gives 24.26, 28.24 and 24.45 µs, and the traces of those runs show where the time goes: gear 2 hands gear 3 a frequency error of about 1 MHz, which gear 3 needs 10.7 to 14.8 µs to remove. At ss the 15 Gb/s runs lock on bank 1 at code 110 and lose lock about 450 cycles later with every decision alike, so the forced bank steps print no figure there.

## Attempts

Each attempt ran the model's channel sweep (nine offsets, both rates, seeds 1 to 3) on the plant figures of the model bench's tt run, with the measured response. The columns give the worst lock from reset at 15 and 12.5 Gb/s.

| attempt | 15 Gb/s | 12.5 Gb/s |
|---|---|---|
| reset values | 22.55 µs | 23.77 µs |
| gear-2 term of 3 codes (GEAR[7:4]) | 24.27 µs | 28.63 µs |
| gear-2 term of 4 codes | 25.41 µs | 27.76 µs |
| gear-2 term of 1 code | 23.04 µs | 20.76 µs |
| gear-1 term of 7 codes (GEAR[3:0]) | 24.60 µs | 25.72 µs |
| gear-1 gain exponent 8 (GEAR[15:12]) | 27.37 µs | 24.28 µs |
| each bypassed code change overdriven by a quarter for one cycle, in the plant | 23.81 µs | 24.69 µs |
| the same by a half | no lock in one run | 26.29 µs |

No setting of the registers and no overdrive brings both rates under 20 µs. Bounds from the same sweep: without the glitch 20.81 and 23.45 µs; with the glitch turned the way of the change (a segment that switches before the tap) 20.51 and 23.30 µs; with a DAC that settles 90% in the first reference cycle and has no glitch 16.01 and 19.85 µs. The 12.5 Gb/s figure then still exceeds 20 µs, as it does with the settled DAC (21.35 µs).

## Where the time went

A trace of the worst run at ss (15 Gb/s, on the channel, seed 1) shows it. Entering gear 3, the filter stayed bypassed for two cycles, but the DAC register takes the rounded integral one cycle after the bypass is held, so the rounded code drove v_int for one logic cycle only, after a code that carried the proportional term and, at code 112, a segment crossing. When the filter opened, v_int sat 7.3 mV (1.7 codes) above the rounded code, and the snap, sized for the rounding error alone, moved it by 0.15 mV. The oscillator ran about 2 MHz fast and relaxed with the filter pole; the 0.2 ps kick of gear 3 holds only about 0.1 MHz, so the phase ran to -338 ps and the integral slewed past its code, and gear 3 swung through one slow cycle of +-300 ps for 14.8 µs before a lock window was quiet.

## Fix

On entering gear 3 the filter now stays bypassed for four logic cycles (SNAP_HOLD in `rtl/pll_ctrl_pkg.sv`), the last three at the rounded integral, which the bypassed output follows within the six reference cycles of its measured response, before the snap cycle. The same sweep (nine offsets, both rates, seeds 1 to 3, on the plant figures that the model bench measures at each corner) gives the worst lock from reset at 12.5 and 15 Gb/s for each length of the hold:

| cycles bypassed | tt | ss | ff |
|---|---|---|---|
| 2 (before) | 24.26, 22.23 µs | 22.08, 28.24 µs | 24.45, 22.85 µs |
| 3 | 19.46, 17.52 µs | 19.55, 19.51 µs | 18.73, 17.95 µs |
| 4 | 19.25, 17.56 µs | 18.46, 17.88 µs | 17.43, 17.96 µs |
| 5 | 19.26, 17.57 µs | 18.47, 17.89 µs | 18.14, 17.97 µs |
| 6 | 19.28, 17.59 µs | 18.85, 17.91 µs | 18.15, 17.98 µs |

Four cycles cost 26 ns more than two. With seeds 1 to 8 the four-cycle hold gives up to 20.16, 18.46 and 18.39 µs at 12.5 Gb/s and 17.56, 19.26 and 17.96 µs at 15 Gb/s; the 20.16 µs run (tt, half a bank step below the channel, seed 7) spends 6.1 µs in gear 1 on the searched code, whose lock point lies 31 codes above mid-scale, and 17.4 µs with the DAC settled at once. The model bench in the clean-clone CI of 25b74b0 gives 19.25, 18.46 and 17.96 µs at tt, ss and ff (`lock_time_worst_us`) and 16.12, 15.28 and 16.49 µs with the oscillator on its channel (`lock_time_us`). The slower bypass still costs gear 1 and gear 2 some of their margin, and the DAC keeps its glitch at each segment crossing.
