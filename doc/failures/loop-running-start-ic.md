# Running start of the tanks

The ten-cycle run used to start the oscillator from rest with 0.1 V across the I tank, and for tens of nanoseconds its varactor groups and tap loops settled, moving v_int by 3 to 22 mV and the phase by 0.4 to 1.9 ps a cycle.

The runs now start from the state of a running oscillator copy at the same corner and bank. Every node of the QVCO's own netlists (qvco, qvco_core, coils) is set by `.ic` to its mean over the copy's last 14 ns, and the I tank gets the same 0.1 V across it. An instant of the running copy can't be used, because ngspice holds every `.ic` node through the operating point, where a coil is a short, and a tank voltage across a coil would start it with a current of tens of milliamperes. The mean across a coil is its DC current times its resistance, so the means keep the running DC currents.

Two problems were met on the way:

- With the nodes inside kit devices included (the varactor's `cg_int1`, the resistor bodies), ngspice with KLU stopped with "The needed element doesn't exist in the matrix" and "out of memory". Only nodes of the project's own subcircuits are set now.
- The running copy has ideal sources on v_int and v_prop. In the loop the start still moves v_int (the DAC filter holds it through 0.47 Mohm), by about 40 mV in the first 6 ns and 15 mV after 13 ns at tt, and the fb edges of the loop fell 40 ps later than the copy's. The reference is therefore placed from a probe, the loop deck itself run up to its first fb edge after start-up.
