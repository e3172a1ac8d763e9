# Detector lock point away from the loop's loads

The lock point, the fb delay after the reference at which the detector's decision flips, was searched with the reference buffer and the detector alone, with lumped loads on ref and ref_b. In the settling run at tt the loop then settled 7.2 ps below that lock point, so the 10 ps step was in fact a 17 ps step, and a model started from 10 ps could not agree with it.

Fix: the detector deck holds the blocks of qpll_loop that touch ref, fb and dec (bias, reference buffer, logic clock divider, retime flops, injector and the kit flops that sample fb and the decision pair) with the loop's own wire loads, and leaves out the DAC, which sees none of these nets and made each run four times slower. The reference buffer delay comes from the same runs.
