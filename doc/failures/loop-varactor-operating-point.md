# Kit varactor errors in the loop operating point

The loop decks printed `Error: ... out of range for cosh` from the kit varactor model (`cap_var_lvt`) while ngspice stepped gmin for the operating point, and the bench treats any ngspice error as a failed run. The first cause was the proportional control node v_prop, which had no initial value, so the solver tried voltages far outside the model's range. Giving v_prop and the varactor feed nodes their rest voltages in `.ic` removed most of the messages.

With the integral varactor split into groups coupled through MIM capacitors, the group nodes still overflowed for a few gmin steps in some decks, and the solver recovered each time: a whole settling run at tt completed normally after such a message and locked. The bench now lets that one message through when it comes from a varactor before the transient starts, and fails a run on it anywhere else, or on any other error (`qpll/spice.py`, with tests in `tests/test_spice_log.py`).
