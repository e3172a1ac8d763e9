# Operating point of the transistor deck

Every run of the whole transistor deck (the probe and the ten-cycle pair) spent about two minutes of CPU on its operating point before the first time step. The direct Newton solve failed, dynamic gmin stepping failed, and true gmin stepping then completed after about 1,700 iterations. The three runs start from the same `.ic` values, the same reference level at time zero and the same logic reset, so they solve the same operating point three times.

Three ways of reusing the first run's solution were tried on a 2 ns copy of the ff deck:

| Start of the later run | Operating point | Result |
|---|---|---|
| `.nodeset` on every node of the first run's Initial Transient Solution | direct Newton and dynamic gmin still fail, 148 s | no gain |
| `.ic` on every node | dynamic gmin completes in seconds | the transient stops in its first step, because a held coil node loses its current balance |
| `.ic` on every loop node outside the oscillator | dynamic gmin completes, 19 s | rows within 4 uV of the first run after 2 ns |

Nodes inside the kit varactor (`p2`, `cg_int1`) can't take a `.nodeset` or `.ic` under KLU ("The needed element doesn't exist in the matrix"), which is why the oscillator is left out. Adding a shunt to every node (`.options rshunt=1e12`) let dynamic gmin stepping converge as well, but it put the retime latches and the sampling flops into the other of their two states, so it changes the run and is not used.

Fix: the probe solves its operating point in full. The ten-cycle run and its twin hold every loop node outside the oscillator at the probe's values (`held_start` in `benches/loop.py`), and each of them fails unless its own Initial Transient Solution matches the probe's within 0.1 mV on every node. At tt the pair started within 3 uV of the probe and needed no gmin stepping.
