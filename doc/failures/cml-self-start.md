# cml_div2 did not start by itself at ss

With 0.52 mA tails, 850 ohm loads and 6 um latch pairs, cml_div2 was run at ss (1.71 V, 125 C) with 0.3 V on the tank and a 20 mV offset between the slave outputs at the start. At 1.6 GHz and from 2.0 to 2.2 GHz the offset died away and both latches stayed balanced, so div2 never toggled. A large offset on the master alone was no better, because the master is transparent at the start and copies the balanced slave. Around the balanced state the gain of the two-latch loop was below one at those frequencies. The tails are now 0.4 mA with 1.06 kohm loads, which keeps the 0.42 V swing at a lower clock pair overdrive, and the latch pairs are 8 um. The divider then starts from the 20 mV offset from 1.0 to 5.5 GHz at ss with only 0.2 V on the tank.
