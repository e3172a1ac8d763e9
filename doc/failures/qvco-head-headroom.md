# QVCO: weak start at ss in the 3.75 GHz band

With 200 mirror units (3.6 mA a core) in the 3.75 GHz band, the oscillator at bank code 7 and the lowest v_int did not start from rest at ss and 125 C. Its tank amplitude decayed from the start impulse to 6 mV in 22 ns. The drain centre tap sat at 1.52 V on a 1.71 V supply, which left the PMOS head in triode, so most of the current never reached the pair. Two things set the tap that high. The 100 ohm common-mode resistor at the source choke centre tap dropped 0.36 V at 3.6 mA, and the 80 um pair needed a large gate overdrive at that current.

The pair was widened to 120 um and the resistor halved to 50 ohm. The case then started, but once the integral groups were enlarged for the range at ss it grew only from 0.18 to 0.21 V across the last 5 ns of the 12 ns run, so the qvco bench read it as not settled. The band input now switches in 80 more units (230 in all, 4.1 mA a core), the switch in series with them is 160 um wide, and the common-mode resistor is 33 ohm (three 100 ohm resistors in parallel). Every band edge then starts from rest and settles in the intended mode at ss at both temperature ends.
