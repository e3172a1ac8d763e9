# iq bench phase drifting through the run

Started from its operating point with a 50 mV kick on the I tank, the loaded oscillator of the first loop at ss in the 3.75 GHz band was still 0.3 degrees from its final I/Q phase after 15 ns and 0.1 degrees after 25 ns. The tank common mode rose from 1.2 V at the operating point to 1.365 V when it ran, and the integral varactor groups, coupled to the tank through MIM capacitors, recharge through their 22 kohm bias resistors for about 25 ns. A run of that length at 50 steps a cycle cost about 45 CPU seconds a band.

Fix: the decks start both tanks at the running common mode of their band at ss and kick both alike, so that each tank builds its swing at once. On that core the 3.125 GHz band then stayed within 0.05 degrees of its final phase from 11 ns and the 3.75 GHz band from 7 ns, so the runs stop at 22 ns and 16 ns and the bench measures over the last 24 cycles. Starting I at its peak and Q at zero instead left the 3.125 GHz band 0.3 degrees off at 19 ns, because Q had to build up its swing from nothing.

The common modes are bench inputs, so they must follow the core. For the re-centred core they are 1.075 V (3.125 GHz band) and 1.24 V (3.75 GHz band), from 30 ns runs at ss without mismatch at bank 3 and 0.9 V on v_int. The bench fails a run whose mean phase moves by more than 0.5 degrees, or whose amplitude ratio moves by more than 0.1 dB, between the two halves of its window, which catches a start that has gone stale.
