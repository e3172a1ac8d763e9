# QVCO testbench: second transient from a wrong state

In one ngspice session, a second transient after changing the sources with alter started at t = 0 with the drain centre tap at 1.89 V and a drain at -0.25 V, instead of from the operating point. The mirror gate then needed tens of nanoseconds to recover, and the case reported 7.4 mA and 1.1 V of swing where a fresh run gave 5.0 mA and 0.66 V. The testbench now runs reset before it sets the sources of each case.
