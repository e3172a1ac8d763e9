# QVCO: drain centre-tap bias loop

The pair gates take their DC from a divider on their own drain centre tap, because the PMOS head fixes the current and the tap must float to where the pair carries it. With a 24 kohm and 36 kohm divider decoupled by 0.8 pF and a 2 pF tap capacitor, the tap swung between 0.34 V and 1.48 V over tens of nanoseconds in the 3.75 GHz band. The tap node fed by a current source acts as an integrator, so the divider pole made a second pole inside the loop. A slower divider (83 kohm and 125 kohm with 3.9 pF) was stable but let the tap fall to 0.4 V at start-up, when the growing swing raised the average pair current, and took more than 60 ns to recover.

The fix removed the divider capacitor (5.9 kohm and 14.9 kohm now), added 100 ohm between the source choke centre tap and ground to lower the common-mode gain of the pair, and kept 1.9 pF on the tap. The tap now settles within about 8 ns of start-up, between 0.97 V and 1.24 V over the codes.
