# Ten-cycle twin walked several picoseconds a cycle

The ten-cycle pair shows the count of oscillator cycles and the sign of the correction against a twin run with the kick off. A correction means little while the twin itself walks, so a pair now counts only where its twin moves less than 1 ps in every reference cycle after closing. In the clean-clone CI of acfd234 the twin walked up to 8.9 ps a cycle at tt and 17.9 ps at ff, while v_int rose 22 and 60 mV over the 14 cycles and v_prop started 52 to 61 mV above its rest, and `lock_count` and `lock_sign` still passed.

## Causes

The tanks start from their DC levels with 0.1 V across the I tank. As the swing builds in the first nanoseconds, the MIM capacitors carry it onto the varactor groups' bias nodes, whose mean falls by about 0.1 V, and their 22 kohm bias resistors bring it back with a time constant near 30 ns. Through the varactors this moved v_int, which the DAC filter holds only through 0.53 Mohm, by tens of millivolts, and the groups' own bias moved the frequency directly. The same start knocked v_prop.

The oscillator copies that fit the lock point ran 24 ns from the same start, so they read the frequency while the bias nodes were still off. Run for 110 ns, the first lock copy at tt gave 3.7378 GHz where the 24 ns copy gave 3.7472 GHz at the same v_int, so the preset lay about 9 MHz from the running oscillator's channel.

## Fix

| Change | Result (loop bench, `signoff sim` on the working tree of 2026-12-22) |
|---|---|
| v_int and v_prop clamped through 100 ohm to the preset and the injector's mid bias until the closing edge, three open cycles | v_int and v_prop held, but the twin still walked 16.0, 3.3 and 22.8 ps a cycle at tt, ss and ff |
| the tanks kicked about their running common mode instead of 1.2 V | no change at the bias nodes (their knock comes from the swing, not the common mode) |
| eight open cycles | walk at closing about a third lower, still well over 1 ps |
| first lock copy run for 110 ns, frequency read over its last 30 ns, twelve open cycles | twin walk 1.17, 0.48 and 1.39 ps a cycle at tt, ss and ff |
| the pair's logic released at time zero as in the settling run, the walk a straight-line fit over the cycles after closing | twin walk +0.89, +0.14 and +1.04 ps a cycle at tt, ss and ff (`signoff sim` of each corner on the working tree of ae8c3f0, run side by side); ff is not counted, and `lock_count` and `lock_sign` stand open at ff in `signoff/pending` |

The twelve open cycles make the probe 93 ns and each run of the pair 152 ns of 5.3 ps steps; on the machine of these runs the three took 759, 986 and 1010 s at tt, most of the loop bench's 72 CPU minutes there (`doc/failures/loop-cpu-budget.md`). A corner whose twin still walks 1 ps or more reads `count_right` and `sign_right` as 0 with the walk printed.

## Slow nodes started settled

The knock does not come from the swing alone. The copies started their slow nodes (the varactor groups, their references, the integral varactors' wells and the bank's open switch nodes) at the means of a 20 ns tuning copy, which still held that copy's own knock, so every later copy started 30 to 60 mV off and relaxed for over 100 ns. Started at their operating point instead, the lock copy at tt drifted 0.4 MHz between 8 and 15 ns, against 12 MHz between 5 and 107 ns before.

The bench now runs a 12 ns copy (`knock`) from a kicked start with no `.ic` on the slow nodes, so that its first point is their operating point, and reads how far the building swing has moved each of them over 4.2 to 6.6 ns (up to 35 mV, the I tank's groups most, because the kick itself crosses their MIM capacitors). Every copy near lock, the probe and the pair then start each slow node that far on the other side of its operating point, and the integral varactors' wells that far from their own v_int. Started this way, the lock copy at tt drifted 0.44 MHz from 7 to 55 ns, against 1.1 MHz over its last 32 ns before. The lock copy is read over the same reference cycles as the pair's closed cycles, and the two proportional copies at v_lock, carried over by the lock copy's own drift between their windows, move v_lock by what they still miss (+0.37, -0.19 and +0.23 MHz at tt, ss and ff). The pair needs three open cycles instead of twelve.

| Start | Twin walk after closing, tt / ss / ff (ps a reference cycle) |
|---|---|
| twelve open cycles, slow nodes at the tuning copy's means (working tree of ae8c3f0) | +0.89 / +0.14 / +1.04 |
| three open cycles, slow nodes started settled, v_lock from the lock copy | -1.13 / +0.96 / -0.79 |
| the same with v_lock moved by the proportional copies | -0.43 / +0.71 / -0.35 |

The last row counts at every corner, so `lock_count` and `lock_sign` hold at tt, ss and ff (`signoff sim` of each corner on the working tree of 23 December 2026, run side by side).
