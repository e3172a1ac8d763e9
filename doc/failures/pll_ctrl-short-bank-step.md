# pll_ctrl short bank step left unmeasured

With a bank whose top bit is 15% light, the step from code 3 to code 4 is 20 DAC codes instead of 51. Step calibration raised the integral by the expected 51 codes, the resettle then started 31 codes (28 MHz) off, and gear 2 with its 2-code proportional term and 4-code steer could not pull that in within 160 cycles. The resettle timed out, STEP_UP kept the expected 51 codes, and a later drift step from that code would have landed 31 codes off. Runs of equal decisions also steered gear 2 the wrong way while it was still pulling in the phase.

Fix: each calibration resettle runs in gear 1 (9-code term, 16-code steer) with a time-out of 320 cycles, and the run steer acts in gear 1 only. A neighbour's integral, which now comes from the coarser mean of gear 1, is refined in gear 2 before gear 3 when that neighbour is kept. With the light top bit the stored differences then lie within 0.25 code of the plant's, and lock comes after 14 to 18 µs over ±0.8% of channel position (model, nominal plant). The bench case "kept neighbour" checks both stored differences against the plant.
