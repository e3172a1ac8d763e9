# pll_ctrl co-simulation vector wider than 32 bits

The first wrapper put the 19 outputs of `pll_ctrl` and all 16 bits of `rdata` in one 35-bit output vector. With ngspice 45 and its Icarus shim (`ivlng`), a test wrapper with a 33-bit output vector hung in the first transient step, while the same wrapper cut to 32 bits ran. The shim keeps each port value in one 32-bit word. The wrapper now returns `rdata` one byte at a time, chosen by a `read_high` input bit, which leaves 27 bits in each vector.
