# pll_ctrl bank step one cycle ahead of its DAC code

When calibration or the drift tracker stepped the bank and added the integral difference on the same edge, the bank output changed at once while the DAC code, computed from the old integral on that edge, followed one cycle later. For that cycle the oscillator ran a whole bank step (about 50 MHz) off, and the plant lost 170 ps of phase at each step.

Fix: the `bank` output is the internal bank code delayed by one clk_logic edge, so it changes together with the DAC code that belongs to it. The same applies to a manual bank in OVR.
