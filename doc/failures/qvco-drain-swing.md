# QVCO: drain peak above the device limit

With 200 mirror units (4 mA) per core, the drain nodes peaked at 1.97 V to 2.4 V and dipped below ground, for 1.45 V to 1.7 V differential swing. Part of the excess was a common-mode swing of 0.46 V at twice the oscillation frequency. The first coil model left the two halves of each centre-tapped winding uncoupled, which couples common mode between windings as strongly as differential mode. A centre-tapped winding does not behave like that, so the model was changed to a half-to-half coupling of 0.4 and a common-mode coupling of 0.2 between windings.

The head was then cut to 90 units, with 50 more units switched in by the band input, because the shorted winding costs tank Q in the 3.75 GHz band. The worst voltage across an lvt device is now 1.70 V at tt.
