# bbpd decisions at slow and cold

At the slow and cold crossing (ss, 1.71 V, -40 °C, high R and C) the `bbpd_dev` deck of c3a0736 reported two failed decisions 1 ps from the balance point and printed no time constant for the retime flop. The circuit was not at fault. Both searches in the deck stopped on their run limit before they had found the balance point, and the deck went on with the unfinished result.

## Reproducing it

You can rerun the failing deck with `make dev DECK=bbpd_dev CORNER=slow_cold` at c3a0736. A rerun with the same deck and blocks gave the same log, with 2 failures in 5.66 CPU minutes.

The detector search moved a regula falsi on the signed weight exp(-t/20 ps), where t is the time the comparator outputs take to split by 1.2 V. At slow and cold the split time grows by about 50 ps for each e-fold of smaller offset (about 14 ps at tt), so the weight falls as the offset to the power 2.5 and is far from the straight line that a secant step assumes. It was -0.0076 at the low end of the bracket (32 ps at the source) and about 1e-8 near the balance point. Each secant step therefore landed just above the balance point, and the low end never moved. After 12 runs the bracket still spanned 32 to 44.39 ps. The deck took its middle (38.2 ps) as the balance point without checking the width, so the decision runs at 1 ps either side were both placed 5 to 7 ps early. dec stayed high in both, which is the correct answer for those offsets.

The flop search stalled in the same way, and after 12 runs its bracket was 60.0045 to 90 ps. The run at 90 ps never left its old state, so the deck counted its 0.6 V crossing as 100 ps after ref fell and sampled both runs 60 and 100 ps after ref fell, before either had regenerated. Their difference changed sign between the two times, and the logarithm of the ratio was undefined. A bisection that closed the bracket to 0.015 ps showed a second problem. In the 1.2 ns run the runs nearest balance were still unresolved at the end, so their last 0.6 V crossing was the fall from the old state (136 ps after ref fell), and the measure compared two nearly equal runs (tau of 169 ps).

## Time step and breakpoints

With its largest step of 5 ps the deck resolves the decision. A bisection of the first decision with a 1 ps largest step put the balance point at 44.30 ps at the source, against 44.36 ps with 5 ps. From 44.36 ps, runs at 1, 3 and 6 ps either side (5 ps step) and at 0.3 and 1 ps either side (1 ps step), each after a cycle 5 ps on the other side, all decided correctly, with dec changing in the decision cycle 376 to 491 ps after ref. The ref and fb sources have a corner at each end of every edge, so the simulator already places breakpoints around each decision. The balance point taken at the first ref edge also holds at the second, where the decisions are judged, to within 0.3 ps.

## Fix

The deck in 7a551f7 makes these changes:

- Both searches bisect on the sign of the outcome. The bracket moves by 16 ps (30 ps for the flop) until its ends decide differently and is then halved to 0.1 ps (0.02 ps for the flop).
- A search that has not reached its width within 16 runs (20 for the flop) is a failure, and so is a growth measure whose difference does not grow.
- The decisions are made at 1, 3 and 6 ps either side of the balance point.
- The flop run lasts 2.6 ns and its outcome is read 2.1 ns after ref falls. The 0.6 V crossing is the last rising one, which is the regeneration.

No check was eased, and blocks/bbpd.sp, blocks/retime.sp and blocks/prop_inj.sp are unchanged.

## Results

Every corner passes with the deck of 7a551f7, which simulates the schematics of the blocks as committed. The balance point is the fb crossing after the ref crossing, and the resolution time is that of flop A from 0.01 ps off balance (limit 2 ns).

| corner | balance point | ref to dec, 1 ps either side | flop A tau | flop A resolution | failed checks | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 35.81 ps | 292 to 314 ps | 34.5 ps | 397 ps | 0 | 6.80 |
| ss | 51.75 ps | 388 to 411 ps | 42.5 ps | 517 ps | 0 | 6.84 |
| ff | 26.50 ps | 228 to 248 ps | 23.9 ps | 287 ps | 0 | 7.57 |
| slow_cold | 44.03 ps | 415 to 444 ps | 80.5 ps | 1132 ps | 0 | 6.60 |
| fast_hot | 33.58 ps | 266 to 287 ps | 28.8 ps | 351 ps | 0 | 6.77 |
| ss_rclow | 43.87 ps | 360 to 382 ps | 43.9 ps | 514 ps | 0 | 6.86 |
| ff_rchigh | 29.62 ps | 246 to 267 ps | 26.8 ps | 319 ps | 0 | 6.57 |

At tt the figures agree with the earlier deck (balance point 35.78 ps, ref to dec 292 to 313 ps, tau 33.7 ps). At ss the earlier deck gave 74.7 ps and 769 ps for the flop from a bracket that had also stopped 0.33 ps wide, so the figures above replace them. The deck now takes 6.6 to 7.6 CPU minutes a corner, about one minute more than before, because of the four added decision runs and the longer flop runs.

Note that at slow and cold the flop's resolution time grows by about 145 ps for each e-fold of smaller data offset between 0.05 and 0.7 ps, about twice the 80 ps tau that the deck reads in the 40 ps before 0.6 V. The likely reason is that near its metastable point the master's devices sit close to threshold at mid-supply, so regeneration starts slowly. The 2 ns check is not affected, because the bracketing runs lie within 0.015 ps of balance and are themselves resolved. The unresolved window that the deck prints for 2 ns is too small at this crossing by about a factor of 200. At tt and ss the same estimate gives 33 to 43 ps, close to the deck's tau.
