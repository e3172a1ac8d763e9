# Integral zero above a quarter of the pole at the reset gain

With the integral gain resetting to 3, the kick (0.075 to 0.084 ps a decision) and the DAC step (1.108 MHz a code) measured by the `loop` bench at tt put the integral zero at 0.10 to 0.12 MHz, above a quarter of the 0.357 MHz filter pole, which the design review's rule forbids in tracking. The gain had been chosen from the planned 0.1 ps kick and 1 MHz step; the measured kick is smaller and the step larger.

Fix: the gain resets to 2 (`rtl/pll_ctrl.sv`, the reset test's expected DAC words, the loop bench and the register map). The clean-clone sign-off run gives 0.072 MHz at tt, 4.94 times below the pole. At ff the kick is 0.048 ps and the rule still fails there (listed in `signoff/pending`).
