# Kit varactor errors in the loop operating point

The loop decks printed `Error: ... out of range for cosh` from the kit varactor model (`cap_var_lvt`) while ngspice stepped gmin for the operating point, and the bench treats any ngspice error as a failed run. The varactor's other terminal sits at the tank voltage, and the proportional control node v_prop had no initial value, so the solver tried voltages far outside the model's range.

Fix: every loop deck gives v_prop its rest voltage (0.9 V) in `.ic` beside v_int, and the DAC's DC table is taken without the varactor load, which draws no DC current.
