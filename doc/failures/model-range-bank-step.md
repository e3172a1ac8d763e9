# Model bench's integral range divided by the other band's bank step

The model bench printed `range_bank_steps` after the channel sweep, which had reused the bank-step variable for the 3.125 GHz band, the last rate swept. The figure was the 3.75 GHz band's integral range over the 3.125 GHz band's bank step (6.35, 6.73 and 7.76 bank steps at tt, ss and ff in the clean-clone CI of fc7b670), where the bench's own earlier line gave 4.92 at tt.

Fix: the sweep keeps its own step, and the bench prints each band's range over its own step (`range_bank_steps`, `range_12g5_bank_steps`): 4.92, 5.18 and 6.20 in the 3.75 GHz band and 4.68, 4.33 and 6.12 in the 3.125 GHz band at tt, ss and ff (clean-clone CI of ae2123f, model).
