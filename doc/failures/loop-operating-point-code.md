# Loop decks started from DAC code 0

ngspice's d_cosim passes the logic's outputs to the transistors only after time zero, so every loop deck computed its operating point with the DAC at code 0, the band switch open and bank 0. The string and its 4 pF of switch capacitance then settled to the preset code over about a microsecond, the filter's inner nodes started from the code-0 voltage, and v_int left its preset by 3 to 8 mV (2 to 4 codes). The settling run slipped cycles within 60 reference cycles.

Fix: the bench takes the DAC's node voltages at the preset's integer code from an operating point of the DAC alone, and starts the loop decks from them with `.ic`, with the filter nodes at the preset's fractional voltage. v_int then stays within 0.1 mV of its preset.
