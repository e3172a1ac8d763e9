# iq_buf swing with low R at low supply

At the fast and hot crossing (ff, 1.71 V, 125 °C, low R and C) the `cml_dev` deck gave a differential peak of 0.492 V at each iq_buf output into 100 fF, against the 0.5 V minimum. The deck sets the tail from a fixed 20 µA mirror reference, so the swing follows the load resistors, which are at their lowest there, and the low supply leaves no room to raise the current instead. At ff with nominal supply the figure was 0.53 V.

The load resistors are now 1.6 µm long in place of 1.3 µm (about 320 Ω), which raised the swing by 7 to 8% at every crossing (0.531 V at fast and hot, 0.605 V at tt). The tail current and the supply power are unchanged, the output pole with 100 fF moves from 30 to 33 ps, and the lowest output voltage at slow and cold falls from 1.04 to 0.98 V while the division and load checks of the deck still pass. Note that in the loop the tail comes from the bias block, whose unit current runs from 13 µA at slow and cold to 30 µA at fast and hot, so the swing there also follows that spread. That combination is not simulated by `cml_dev`.

This buffer was later replaced by an AC-coupled one for the I/Q phase error at ss, and the crossing figures of the new buffer are in `iq_buf-phase-error.md`.
