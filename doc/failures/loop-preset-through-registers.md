# Loop preset through the register port moved the DAC filter

The first loop deck set the preset band, bank and integral code by register writes after reset. Five writes and the reset synchroniser take about 90 ns, and during that time the DAC sees the reset code 128 through its 0.3 MHz filter. A preset 20 codes away moves v_int by about 3 codes before the loop starts, and the filter then relaxes for microseconds, which costs far more phase than the 10 ps step under test.

Fix: the loop bench starts the logic from a deposited preset state (`benches/loop_logic.sv` forces the registers, the accumulator and the DAC code one picosecond after reset and releases them) and starts v_int at the preset's voltage with `.ic`. The register port is still used in the ten-cycle run, which switches the kick on with a write to GAIN.
