# Ten-cycle run closed outside 3 to 17 ps at ss

The ten-cycle run must close its loop 3 to 17 ps from the lock point, or it counts for neither `lock_count` nor `lock_sign`. The reference is placed from a probe, the loop deck itself run up to its first fb edge after the 10 ns start-up, so that this fb edge lies 10 ps from the lock point.

At ss (re-centred core, bank 1) the first measured edge lay 33.2 ps early and the loop closed three cycles later 20.8 ps early. The phase still moved 8.6 ps in the first cycle after start-up, while v_int came down from 13 mV above the preset, and the reference itself, placed 1.9 ns away from where the probe had it, moved the first fb edge by about 23 ps. At tt (previous core) the same placement gave 14 ps, and the loop closed 9.4 ps early, inside the range.

Both the count and the sign were right at ss (24 cycles in each of the ten, a correction of 1.22 ps against the twin), but they do not count. The fix is a probe that runs through the closing edge with the reference already near its final place, so that both the start-up drift and the reference's pull on fb are in it. It costs about 3 CPU minutes more and has not been run.
