# Loop bench read three quarters of each packet

The switched leak of `prop_inj` resets its capacitor to the mid bias once a reference cycle, so each packet leaves part of itself on v_prop for the cycles that follow. The loop bench fitted every packet as four shares, one for each reference cycle after its decision. At tt the shares of the 0.2 ps setting came out as 0.026, 0.050, 0.046 and 0.035 ps, and the tail went on falling by about 0.7 a cycle after the fourth. Four cycles hold only about three quarters of such a packet. The bench read the 0.1 ps setting as 0.050 ps at tt (fitted over the few decisions of that setting near the end of the run) and as half the 0.2 ps setting's four shares at ss and ff, 0.088 and 0.093 ps, all in the clean-clone CI of acfd234. In the same run the spur bench, which holds the decisions and reads the whole offset, gave 0.090 to 0.103 ps.

The short reading also put the integral zero too high, so `pole_to_zero` read 1.97, 2.87 and 3.83 at tt, ss and ff against the 4 that the plan asks for.

## Fix

`measure.kick_packet` fits the first three cycles of a packet one by one and the rest as a geometric tail that starts from the third share, `a[l] = a[2] r^(l - 2)`. The ratio r is picked from 0 to 0.95 by least squares, the history reaches 24 cycles back, and decisions before the run count as none. The fit also returns its constant, the phase that the proportional path adds in a cycle with no net push, which is the injector's rest off the behavioural oscillator's. `packet_total` gives the whole kick and `packet_series` the share in each cycle, which the ten-cycle check uses. A unit test builds a packet with the shares of the plan (0.749, 0.728 and 0.470 mV, then a tail falling by 0.7, 3.03 mV in all) and must get it back within 5%.

Loop bench by `signoff sim` on the working tree of 2026-12-22 (settling run with the extracted QVCO core fitted behaviourally, every other block as transistors):

| Corner | Shares at 0.2 ps (ps) | Tail ratio | Whole kick at 0.2 ps | 0.1 ps kick | Four-cycle reading before |
|---|---|---|---|---|---|
| tt | 0.024, 0.053, 0.035 | 0.70 | 0.194 ps | 0.097 ps | 0.050 ps |
| ss | 0.020, 0.052, 0.030 | 0.76 | 0.197 ps | 0.099 ps | 0.088 ps |
| ff | 0.024, 0.048, 0.034 | 0.72 | 0.192 ps | 0.096 ps | 0.093 ps |

The kick now lies within 5% of its setting at every corner. The model is handed the shares and the tail ratio, and its plant carries the tail on with the same ratio.
