# pll_ctrl phase hit when the DAC filter is switched in

Leaving a bypassed gear, the filter capacitor held the last DAC code, which carried the proportional term of up to 5 codes, and relaxed from it to the integral over the 0.53 µs time constant. Even from a plain modulator code it starts up to one code off. Each code of error costs about 150 ps of phase (3.8 ps a logic cycle over 41 cycles), which tracking pulls in at only 0.2 ps a decision, and lock came several µs late.

Fix: the filter stays bypassed for three cycles after a bypassed gear. The DAC gets the integral rounded to a whole code, so the capacitor starts at most half a code off, and the first of the three cycles adds the rounding error times the filter time constant (CAL[15:8], 41 cycles) to lead the phase that the relaxation will cost. That phase lead assumes the pole of the register. A pole 20% off leaves about 15 ps.

The phase lead was later replaced, because it swung the phase by up to 70 ps in gear 3 and only cancelled the relaxation when the register matched the pole. The first filtered cycle now charges the capacitor to the integral instead (see the note on the lock time over 20 µs at tt and ss).
