# Loop bench stepped the bank the wrong way

When 3.75 GHz lay outside the integral range at the starting bank code, the loop bench stepped the bank up for a channel above the range. A set bank bit adds capacitance, so the frequency fell further, and at ss the bench ran out of tries. The step now goes down for a channel above the range. Code 2 was later found to lock at DAC code 195 at tt, near the top of the range, and the bench now keeps the bank that calibration would keep (see the note on the bank near the top of the DAC range).
