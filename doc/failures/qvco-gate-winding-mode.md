# QVCO: parasitic mode at the lowest bank code

The first cut had 6 nH drain and gate windings, k1 = 0.6, k2 = 0.75 and no gate capacitors. At bank code 0 it started in a 10.5 GHz mode, passed through 5.4 GHz and then wandered between 3.7 and 4.0 GHz with an I-to-Q phase of 64 to 103 degrees for the whole 25 ns run. A linear mode analysis of the ring showed why: the gate winding resonated near 10 GHz with the small gate capacitance and saw the negative resistance of the capacitive source network, and the upper mode of equation (1) in "A Dual-Band E-Band Quadrature VCO with Switched Coupled Transformers in 28nm HPM bulk CMOS" (section II.A) needed little more transconductance than the lower one.

The fix spaced the two modes of equation (1) further apart (k1 = 0.75), halved the gate winding against the drain winding and added 0.2 pF on each gate. Every case of the testbench, and runs kicked at the Q drain, at a gate, with a 5 uA kick and with no kick, then settled at +90 degrees.
