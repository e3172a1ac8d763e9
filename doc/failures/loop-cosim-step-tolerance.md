# Loop settling run too slow under XSPICE

The first settling run took 185 s for 40 reference cycles at tt, so a run of 380 cycles would have taken about 30 minutes. ngspice cuts the truncation tolerance `trtol` from 7 to 1 as soon as a deck holds an XSPICE device, and every co-simulated deck has the d_cosim instance and its bridges, so the time step stayed near 10 ps between edges.

Fix: every run folder's `.spiceinit` sets `xtrtol=7`, which keeps the ordinary tolerance, and the settling deck uses KLU with a 100 ps step limit. The same 40 cycles then took 45 s with a stand-in DAC. The phase error is no longer read from interpolated fb crossings, which a coarse step would blur, but from the oscillator's excess phase node, which is integrated exactly.
