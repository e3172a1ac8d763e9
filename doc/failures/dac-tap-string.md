# DAC with one switch per tap was too slow to simulate

The first dac netlist was a 256-tap res_high_po string with a switch on every tap and full 4-to-16 decoders, about 1300 devices. An 80 ns bypass step took 130 s of CPU time at 14 ms per Newton iteration, which the ten-cycle transistor loop run cannot carry. The block was redrawn as a 16-segment coarse ladder with one shared fine string, dummy loads and predecoded selects. That brought it to 321 MOSFETs and 2.6 ms per iteration in a similar bench.
