# prop_inj up and down packets arrived at different times

The plate drivers took one polarity from sel and the other from sel_b of the select latch. sel follows sel_b by one NOR delay, so the positive packet landed about 60 ps after the negative one. In the held runs at kick 10, the mean of the dec 0 and dec 1 waveforms of v_prop, which repeats every reference cycle, showed a 2.2 mV spike and missed the 2 mV limit. Both polarities now switch on sel_b and a fast local inverter of it, and that peak fell to 0.7 mV.
