# Model: block noise deck spent its time in gmin stepping

The `block_noise` deck finds the input level at which ref_buf and the divider's clock buffer cross mid-supply, then runs .noise there.

## Cause

The first deck swept each input from 0 to the supply in 2 mV steps with every block of the deck in circuit: the detector evaluating with equal inputs, the TSPC stages with their clock at mid-level, and the proportional path with its varactor load. Nearly every point of both sweeps needed gmin stepping, and the deck took 60 to 80 CPU seconds, a sixth of the bench's budget.

## Fix

The detector is held in reset (ref low) during the sweeps and is switched to evaluation by `alter` before its own noise run. The sweeps cover 0.8 to 1.0 V in 10 mV steps, which holds both crossings at every corner run so far. The proportional path's noise moved into the `prop` deck, which already has it at its operating point. A sweep that misses the crossing fails the bench through its failed measure.
