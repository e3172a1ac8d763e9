# The extracted core's varactors overflowed in several decks

Once the benches simulated the extracted core, the kit varactor's charge expression overflowed (`out of range for cosh`) or the step fell to yoctoseconds in decks that had run on the schematic:

- the loop bench's tuning copies at tt, ss and ff stopped in their first picosecond after every smaller first step (`signoff sim` at e495fae);
- in the `iq` bench at ss, 15 of 20 mismatch samples stopped 60 ps into the 3.75 GHz run, and after a tighter reltol still 3 of 20 at its first time point;
- the `model` bench's main oscillator run at ff stopped 78 ns in, and the loop bench's probe at ff did the same on transistors.

Every case was a Newton step that put about 100 V across one varactor of the core. The same decks ran with every node given 1e12 ohm to ground (`rshunt`): the model run at ff and the I/Q samples tried by hand all went through. The sign-off configurations now set `rshunt=1e12` for every simulation. The start of a deck also gets a last try with reltol 1e-4 after its smaller first steps, and the I/Q bench tries the tanks 10 mV either side of their running common mode before it gives up, because some samples still stopped at the exact start value with rshunt alone.

With the transistor fingers of the core gathered into multi-finger devices, three of the I/Q samples stopped at the start whatever the first step, and one of them ran with the fingers apart. The I/Q bench therefore kept the fingers apart, which cost it about twice the CPU time, and the other benches, which run no mismatch, gathered them. Since every node got its 1e12 ohm shunt, all 20 samples at ss run with the fingers gathered (`iq` bench on the working tree of 2026-12-22, 4.5 CPU minutes against 10.3), so the bench gathers them too and runs a sample again with the fingers apart only if a band still stops at its start.

The free-running run of the 3.125 GHz band at ss (`benches/model.py --free-running 0`, the `noise_12g5` bench outside CI) stopped the same way, at both step sizes, with the fingers gathered, on the oscillator of 7afe79a and on that of 60d852e. The free-running mode now tries that run once more with the transistor fingers apart when ngspice stops, and both ran through: -98.0 dBc/Hz at 1 MHz before and -103.6 dBc/Hz after (estimates, in the datasheet).

The model bench's main run of the 3.125 GHz band at ss, once it ran the kicks and the v_prop square first, stopped the same way at both step sizes, 64.6 ns in, where v_int falls from the supply to 0 V in 0.1 ns (working tree of 2026-12-24). With the fingers apart it also stopped there. The same deck ran through at 40 steps a cycle with the fingers gathered and edges of 0.4 ns, so an oscillator run of the model bench that stops twice is tried last with 0.4 ns v_int edges. The tuning fit reads v_int as it was simulated, so the slower edge does not bias it.
