# Preset off by the modulator's offset at ss

At ss the settling run held near the lock point for about 100 cycles and then drifted away at 0.19 ps a cycle with every decision the same. v_int, started on the DAC table's value for the preset code, sank 0.9 mV over two microseconds: about 0.2 MHz, more than the kick at its 0.1 ps setting holds and far more than the integral path moves in the run. The table comes from operating points at whole codes, but in the loop the first-order modulator moves between two codes every logic cycle, and the charge and settling of the string's switches shift the filtered mean off the straight line between them (at code 215.5 at ss four bits toggle at once).

Fix: the bench runs the DAC with its kit buffers, the varactor load and the logic alone for 1.2 us at the preset code, with the integral held, and takes the level that v_int settles to from the run's last eight logic cycles and the filter's measured pole (`filter_final`, tested on a known exponential). The preset code moves by that offset. At ss the run gave 1.24661 V against the table's 1.24753 V, the level the settling run itself reached after two microseconds.

Only partly fixed: the offset grows with how often the modulator toggles, so it depends on the fractional code. At ss the moved code (215.75 for 215.54) toggles half as often, and in the sign-off run v_int rose 0.46 mV above its target over the settling run instead of sinking 0.9 mV; the phase drifted 0.02 ps a cycle instead of 0.19, still with every decision the same, and ss still does not hold lock. A second dither run at the moved code is the next step.
