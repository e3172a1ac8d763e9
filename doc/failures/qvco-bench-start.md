# QVCO testbench: start from rest and slow settling

A transient that starts from the operating point with no stimulus at all only starts from numerical noise. At ss the tanks were still below 2 mV after 16 ns, so the start time measured the solver, not the circuit. Every run of the testbench now starts with one 8 ps current impulse into i_p. It excites the I tank alone, which is an equal sum of the two modes of the ring, so it favours neither, and the mode that wins is the circuit's own.

After a start the drain taps fall by about 0.25 V. The step couples through the group MIM capacitors onto the integral group nodes and the group references, which recover over 20 to 40 ns, and the frequency keeps moving by about 0.25 % meanwhile. Starting the band edge runs from the running tap voltage (.ic on ct_i and ct_q) did not help, because the tap leaves the forced value at time zero and the tap loop rings for about 8 ns, and a run started that way read 0.45 % below a settled one. The band edge runs now start from rest like the start-up check and run 11 ns at 200 steps a cycle, which fits the CPU budget. Their frequency can still be up to about 0.3 % above the fully settled value, which is small against the 1.5 % margin but is not measured by the testbench.
