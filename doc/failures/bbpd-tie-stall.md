# bbpd left a tie unresolved for nanoseconds

The first StrongARM had no path from its inner nodes to ground other than the input pair. In a bisection of the fb offset down to 0.01 ps, the decision near the tie was still at 0.68 V on dec 3 ns after the ref edge, with outp stuck near 0.7 V. The fb_b input had reached 0 V by then and cut off the pair on the winning side, so outp could not fall further and only leakage moved the latch. Two NMOS now pull x1 and x2 to vss from a copy of ref delayed by two inverters, so the latch completes without the inputs once the aperture has closed. An exact tie now reaches full swing about 290 ps after the ref edge at tt.
