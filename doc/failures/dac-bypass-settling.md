# DAC bypass settling exceeds one logic period for large steps

With bypass asserted, `benches/dac_dev.sp` at tt shows a 10-code step settling to half an LSB in 8.3 ns, but a 55-code step (the size of a bank-step compensation) takes 20.4 ns and is still 2.2 LSB short at 12.8 ns. The 21 uA ladder alone has a source resistance near 22 kohm at mid-scale, so a low-resistance booster ladder is switched in during bypass. With the booster at 12 times the ladder current the 55-code step took 31 ns, and at 24 times it takes 20 ns. The remaining time constant of about 4 ns comes from roughly 4 pF of switch channel and junction capacitance on the coarse nodes behind the booster and fine-string resistance. This is not yet fixed. Options are a smaller filter capacitor, fewer and smaller bus switches with a lower fine-string current, or holding bypass for two logic periods after a bank step.
