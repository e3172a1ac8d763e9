# Settled verdict passed a loop that walks away

The settling run was judged settled when every phase error of the last 256 reference cycles lay within ±2 ps of their mean. A steady walk of 0.0155 ps a cycle with every decision the same stays inside that band for 256 cycles, so it read as settled. The ss run of the first loop walked 0.02 ps a cycle with a decision sum of 240 of 256 and still passed the old rule for most of its length.

Fix: `lock_verdict` in `qpll/measure.py` judges the hold (128 reference cycles) on four conditions, all of which must hold:

| Condition | Limit |
|---|---|
| every phase error from the mean of the hold | within ±2 ps |
| straight-line drift over the hold | below 0.5 ps |
| decision values in the hold | both present |
| decision sum (+1 for a 1, -1 for a 0) | within ±75, the lock detector's ±150 for 256 decisions scaled to the hold |

The bench prints every condition that fails. The unit tests include a walk of 0.015 ps a cycle with every decision equal, which the old rule passes and the new one fails on three counts.

## A limit cycle that still pumps

The decision sum was held to the lock detector's 150 of 256, scaled to ±75 of 128. The settling run is noiseless, so a settled limit cycle sums to near zero, and ±75 let through a loop whose proportional path still held about 40 kHz that the integral had not taken over (a sum of -52 of 128 at ff in the clean-clone CI of b4c7316). The sum must now lie within ±16 of 128. The unit tests hold a hold of -52 and one of +52, which must read as not settled, and sums of ±16, which pass.

With the tracking gain of 1 the integral takes that offset over slowly, and after 1 µs of tracking the kick drops from 0.2 to 0.1 ps, which moves the injector's rest and the detector's lock point by about a picosecond (ff, working tree of 2026-12-22: the phase walked 0.09 ps a cycle with every decision 0 for the 14 cycles after the switch). The settling run therefore ends at cycle 220, before that switch, and its hold of 128 cycles runs at the 0.2 ps setting.
