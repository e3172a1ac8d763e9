# Settling at ss and ff with the 165 kohm DAC filter

With the DAC filter at one 165 kohm resistor (pole near 0.55 MHz in place of 0.21 MHz), the settling run no longer reads as lock at ss and ff. At ss the phase settled from cycle 81 but drifted by -0.53 ps over the 128-cycle hold, against a limit of 0.5 ps. At ff it settled only from cycle 118 and drifted by -2.09 ps. In both runs the phase first rose from 10 ps to about 12 ps over 15 cycles before it turned, which it did not do with the slower filter. At ss the settling run's kick at the 0.2 ps setting also grew from 0.190 ps to 0.205 ps, so the ten-cycle correction came to 0.725 of what that kick predicts, below the 0.8 that `sign_right` needs.

The saved ss settling deck was run again with one thing changed at a time:

| ss settling deck | Held from cycle | Drift over the hold | Kick at setting 2 |
|---|---|---|---|
| as run in the bench | 81 | -0.53 ps | 0.205 ps |
| without the breakpoints around the decision | 241 | -2.22 ps | 0.202 ps |
| control logic from before its last change | 81 | -0.53 ps | 0.205 ps |
| DAC filter of four 132 kohm segments | 72 | -0.01 ps | 0.190 ps |

The filter alone accounts for the change.

Fix: the filter is back to four 132 kohm segments (about 0.53 Mohm, pole near 0.22 MHz), because with the faster pole one step of the modulator's code moves the oscillator by more than the 0.1 ps kick can hold. The 0.6 MHz pole had been chosen to bring the pole 4 times above the integral zero, and that ratio stays open.
