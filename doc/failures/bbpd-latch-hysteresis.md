# bbpd balance point moved with the previous decision

With the NAND SR latch driven straight from outn and outp, the balance point found by bisection moved by 1.4 ps between a previous decision of 1 and of 0. The held latch state sets the gate capacitance that each NAND input presents, so the two comparator outputs were loaded unequally. Each output now drives a small inverter and a second inverter before the latch. Both first inverters see the same state before every decision, and the shift dropped to 0.003 ps.
