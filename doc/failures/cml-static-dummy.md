# Static div_dummy missed the divider load over the cycle

A div_dummy that copied the clock pairs and tails of cml_div2, with the data and latch pairs above them held balanced by tying their gates to vdd, was run in the cml_dev testbench at 3.75 GHz and 0.3 V. The fundamental load it put on the Q tank was 10.20 fF and 3.3 uS against 10.54 fF and 5.9 uS for cml_div2, so the two tanks differed by 1.4%. Driven in phase with the I tank, its input current differed from that of cml_div2 by up to 9% of the peak, because the clock pair drains follow the latch state. The dummy is now a full copy of both latches that divides like cml_div2, with its output unused. With the final sizes it matches to 0.2% in the fundamental and 0.8% of the peak over the cycle, where a static copy of the same sizes gives 0.7% and 8%.
