# QVCO: integral tuning gain and group settling

With the integral varactors tied straight to the drains, the tuning curve at bank code 3 in the 3.75 GHz band was S-shaped, because every finger had its C-V step near the same gate-to-well voltage. The slope reached about 500 MHz/V near the 3.75 GHz lock point, so one DAC code moved the oscillator 2.4 MHz, more than twice what the integral path is designed for. The varactor is now split into groups, each coupled to the drain through a MIM capacitor and biased from its own reference, so the steps are spread along v_int and their sum is nearly linear.

The first split had three groups with 110 kohm bias resistors and a divider of about 4 uA. When the oscillator started, the drain tap rose by about 0.08 V and that step coupled through the MIM capacitors onto the group nodes, which then recharged through the bias resistors and the divider. The references sagged by up to 60 mV and recovered with a time constant near 90 ns, so a 20 ns transient read the frequency about 10 MHz high and the result depended on the length of the run. Bias resistors of 7.9 kohm with a 115 uA divider settled in about 10 ns, but took 15% of the swing at bank code 7 in the 3.125 GHz band. The bias resistors are now 22 kohm, which costs about 5% of the swing there, and the divider carries 81 uA. The group nodes then settle with a time constant near 25 ns, so the testbench still reads the 3.75 GHz band about 7 MHz high, while its slopes agree with 70 ns runs within 2%.

The three groups met the slope and range targets at tt, but at ss (1.71 V, 125 C) the varactor threshold rises by 0.11 V and every step moved down along v_int. The top of the curve flattened to 125 MHz/V near 1.35 V and the range fell to 4.31 bank steps. Four groups with their steps near 0.25, 0.6, 1.0 and 1.4 V keep 4.72 bank steps at ss and 5.43 at ff.
