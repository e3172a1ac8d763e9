# pll_ctrl acquisition too slow from the search residual

The bank search counts 128 reference cycles, so one count is 0.78% of the frequency, and the kept code can leave the channel up to half a bank step plus a count away, about 1.5% or 50 DAC codes. The bang-bang detector carries no frequency information, so the gears could only pull this in through the slight bias that the proportional term gives the decisions while the phase slips. Lock came after 20 to 30 µs in most runs of the plant and not at all in some.

Three attempts were recorded:

| attempt | change | result on the plant (8 channels, 2 seeds, both rates) |
|---|---|---|
| 1 | gear integral gains of 2^13, 2^11 and 2^9 (2^-14 code a decision), scaled down with the proportional terms | the integral of gear 1 swung 15 codes in each half slip and never settled; no lock in most runs |
| 2 | gains lowered to 2^9, 2^8 and 2^2 so that the integral winds up less than half the proportional term while the phase is pulled in | phase captured, but the residual error then decayed with a time constant of about 150 cycles; lock in 20 to 28 µs, some runs never |
| 3 | cycle slips and long runs of equal decisions steer the integral by a fixed step; the bypassed gears end by loading the mean DAC input over 64 cycles of held phase | lock in 12 to 17 µs at the nominal plant, worst 21 µs over a sweep of ±1% in channel position |
| 3, tuned | steer of 16 codes in gear 1, runs of 24 cycles, gear 2 term of 2 codes instead of 5 so that its mean carries less limit cycle (mean error 0.02 instead of 0.05 code at the handover) | median 13.4 µs, worst 16.0 µs over the same sweep |
| 3, final | calibration resettles in gear 1 (see the note on the short bank step), half a steer on long runs, lock judged from the start of tracking | median 12.4 µs, worst 16.2 µs over the same sweep; worst 16.7 µs with the kick at half its setting |

Fix: attempt 3 stands, with its numbers in `doc/registers.md`. The lock time at every corner comes from the model, which replaces the nominal plant with one fitted from the block benches.
