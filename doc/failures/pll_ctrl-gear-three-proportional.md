# pll_ctrl last gear limit cycle through the DAC filter

Gear 3 first ran with the filter in and a digital proportional term of about 2.5 MHz. Through the 0.3 MHz filter pole (41 logic cycles) the term acts late, and with 2 codes the plant settled into a limit cycle of about ±3 MHz and ±300 ps, which tracking then had to pull in at 0.2 ps a decision. Handing over at a change of decision, when the phase is near zero, caught the frequency at its largest.

Fix: the gear 3 proportional term resets to 0 (GEAR[11:8]), and gear 3 runs on the analog kick at 0.2 ps with an integral gain of 4. The bypassed gears deliver a code accurate to about 0.02 code through their mean, so gear 3 needs no proportional term. For the same reason the gear 2 term is 2 codes (about 2.5 MHz) rather than the 5 MHz it first had, because its limit cycle sets the error of the mean.
