# pll_ctrl lock windows missing their exact count

With the loop held in lock, the 128-cycle lock windows read 127, 128 or 129 fb edges, so the exact-count rule failed at random and lock asserted late or never. In lock the rising edge of fb sits on a reference edge, and clk_logic (the reference divided by two) has both of its edges on reference edges, so each rising fb edge fell on the sample point of the Gray counter and landed in one window or the next with the sign of the phase error.

Fix: the Gray counter runs on the falling edge of fb, which the final divide-by-two of the divider places half a reference period from every clk_logic edge. The plant counts its fb edges against a boundary half a reference period from the detector's edge (`count_offset` in `model/plant.py`). The top level must keep fb's duty cycle near 50% for this margin to hold.
