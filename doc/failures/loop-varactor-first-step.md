# Loop decks that stop in their first picosecond

With the integral gain set to 2, the tt settling run stopped 12.5 fs after time zero with `Timestep too small`, after the kit varactor model (`cap_var_lvt`) printed `out of range for cosh` from its charge expression. The deck had run before with a preset that differed in its sixth digit. Copies of the deck with v_int moved by tens of microvolts failed or ran in no visible pattern: two in five at the normal first step, and about one in eight at each of three smaller first steps, with the failing copies different at each step.

The model keeps its charge in a 1 H inductor fed by a behavioural current, so each varactor carries a state that must be consistent with its bias at time zero. When Newton's first try at the operating point overflows the model's log(cosh()), ngspice finishes by gmin stepping, and some of those operating points give the first transient steps a charge state that they cannot follow. Seeding the varactors' inner nodes with `.nodeset` values from an operating point of the control network alone removed the overflow in the settling deck but not the stops, and a `.nodeset` on the model's inductor node corrupts the KLU matrix ("doAnalyses: out of memory"). Putting the seeds in `.ic`, a looser `reltol`, `gmin`, `xmu`, gear integration, device bypass, a series resistor on the DC tank node, and more operating-point iterations each moved which copies failed without removing the failures.

Fix: a transient that stops within its first picosecond has simulated nothing, so `qpll/spice.py` (`run_transient`) runs it again with a smaller first step (the `.tran` print step; the largest step and the stop time stay) at 1, 0.2 and 0.04 ps in turn, prints each try, and fails the run if all of them stop. A stop at any later time is still a failed run. Tests in `tests/test_spice_log.py` cover the stop time, the changed `.tran` line and a deck without one.
