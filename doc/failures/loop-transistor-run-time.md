# Ten-cycle transistor runs over budget

The first ten-cycle plan had three runs of the whole transistor netlist: an open-loop run for the preset, an open-loop twin and a closed-loop run to compare with it. The open-loop run alone, 62 ns at 50 steps a cycle, took 517 s at tt (43 ms a time point for about 1,100 transistors), so the three runs would have taken about 40 minutes a corner.

Fix: the twin is gone. One run starts four reference cycles before the kick is switched on by a register write, and those four cycles give the open-loop phase trend against which the correction is judged. The open-loop run for the preset is cut to 48 ns, and the settling run goes in parallel with the two transistor runs.

The DAC table was also slow. 256 operating points took 161 s, so the bench now takes 17 coarse codes and the 8 codes around the preset.
