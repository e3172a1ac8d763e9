# DAC boundary DNL from the bus switches

With equal-width bus switches on every segment, the code table at tt gave a DNL of +1.28 LSB at the step from code 175 to 176. The fine-string current flows through the two bus switches, so their resistance is added to the step at each segment boundary, and the PMOS switches near 1.1 V had about 300 ohm each. Each bus switch is now sized for 120 ohm at its own level, the top fine unit is shortened by the 240 ohm of two switches, and two thirds of the segment current runs in the fine path. `benches/dac_dev.sp` now gives a DNL of -0.18 to +0.01 LSB at tt.
