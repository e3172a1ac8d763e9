# Detector decisions on coarse steps

The settling run takes steps of up to 100 ps, and near lock its decisions did not follow the phase error. It settled 2.7 ps (tt) and 3.4 ps (ss) away from the lock point found by the detector deck, which runs with 5 ps steps. The detector deck at tt, run for eight reference cycles with fb a set delay after the reference, showed why:

| Largest step | fb at the lock point | fb 2 ps later |
|---|---|---|
| 5 ps | 1 1 1 1 1 1 1 1 | 0 0 0 0 0 0 0 0 |
| 100 ps | 1 1 1 1 1 1 0 1 | 0 0 1 0 1 0 0 1 |
| 100 ps, with breakpoints around the decision | | 0 0 0 0 0 0 0 0 |

With coarse steps the StrongARM's decision near lock depended on where the time points fell.

Fix: the settling deck has an unconnected pulse source whose corners, 150, 170, 310 and 330 ps after each reference source edge, force time points around the decision. In a 10-cycle copy of the ff settling run this added 11 % time points and 7 % Newton iterations, and the phase errors moved by at most 0.013 ps.
