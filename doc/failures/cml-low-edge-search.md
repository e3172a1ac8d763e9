# Lowest dividing frequency is not monotonic

The first search for the lowest input frequency bisected between 3.75 GHz and 50 MHz. At ss with high resistor and capacitor values and 0.3 V on the tank, cml_div2 divides at 1.0 GHz and 1.4 GHz but not at 1.2 GHz, where both latches are partly transparent around each slow crossing of the sine clock and the outputs flip every input cycle. Bisection can step over such a gap. The testbench now steps outward from the tuning range by a fixed ratio until division fails and bisects only that last interval, so it reports the failure nearest the range.
