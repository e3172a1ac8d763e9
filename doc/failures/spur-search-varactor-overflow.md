# spur bench search stopped at a detector tie

The first version of the spur bench searched for the detector's lock point with the oscillator's control network on v_prop. Near the tie the comparator resolves slowly, the solver cuts its step, and the kit varactor (cap_var_lvt) overflowed its cosh() on the v_prop feed until ngspice gave up with a time step too small (tt, fb 226.6 ps after the reference source).

Fix: the search runs its own deck (`benches/spur/detector.sp`) with the injector's v_prop on a plain 100 fF capacitor and the kick off. The decision does not depend on v_prop, and the held runs, which stay 10 ps from the tie, keep the control network.
