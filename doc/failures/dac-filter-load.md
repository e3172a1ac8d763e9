# DAC filter pole below its budget with the oscillator load

The filter was sized for a varactor load of 0.13 to 0.23 pF, with 1.56 Mohm and 0.2 pF of its own. The oscillator's integral varactors present 0.5 pF behind their feed resistors, and about 0.9 pF once they were split into coupled groups, so the loop bench measured the pole at 0.145 MHz and then near 0.1 MHz instead of 0.3 MHz. The integral zero (about 0.07 MHz) was then above a quarter of the pole.

Fix: the filter resistor is 0.47 Mohm (four 118 kohm sections). The loop bench measures the pole with the oscillator's own varactor network as the load at every corner and prints its ratio to the zero.
