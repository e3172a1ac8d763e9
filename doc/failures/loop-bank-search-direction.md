# Loop bench stepped the bank the wrong way

When 3.75 GHz lay outside the integral range at the starting bank code, the loop bench stepped the bank up for a channel above the range. A set bank bit adds capacitance, so the frequency fell further, and at ss the bench ran out of tries. The step now goes down for a channel above the range, and the starting code is 2, which puts the channel near the middle of the range at tt.
