# Oscillator tuning copies pulled one another

The loop bench measures the tuning curve with one oscillator copy for each control voltage in a single deck. The first version fed all six copies from one bias block. The 360 um PMOS heads couple each tank onto the shared vbp node, so the copies pulled one another towards a common frequency: the curve came out S-shaped (3.555, 3.573, 3.701, 3.847 and 3.889 GHz at 0.3 to 1.5 V), and the whole loop on transistors then ran 29 MHz above the fitted 3.75 GHz at the preset code.

Fix: every copy has its own bias block. The preset from the curve then came within a few MHz of the open-loop run of the whole loop.
