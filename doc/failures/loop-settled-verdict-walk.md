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
