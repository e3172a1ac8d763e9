# cosim_dev run time

The first link bench loaded each of its 27 buffered outputs with a kit inv_2 and drove rst_n, dec_pair and fb through inverter pairs. 1.175 µs of co-simulation took 257 s at tt, too long for a bench that also runs at ss and ff. Without d_cosim a 400 ns run took 97 s against 101 s with it, so the transistor count set the time, not the logic. The output loads are now MIM capacitors of 4.5 fF, the input capacitance of an inv_2, the slow inputs come straight from their 50 Ω sources, and the deck uses KLU with a 125 ps step limit. The same run now takes about 110 s.
