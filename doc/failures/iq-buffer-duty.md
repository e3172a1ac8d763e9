# iq_buf offsets exceed the I/Q phase error limit at ss

The `iq` bench measures a worst I/Q phase error of 6.10 degrees against the specification's 3 degrees. The run was `signoff sim signoff/qpll.toml iq --corner ss` on commit 8c6b62a (re-centred QVCO core, schematic, 20 mismatch samples). Five samples miss in the 3.75 GHz band, and two of them in the 3.125 GHz band as well. The amplitude mismatch holds, with a worst of 0.21 dB against 1 dB.

| sample | 3.125 GHz band | 3.75 GHz band |
|---|---|---|
| 2 | 3.12° | 5.36° |
| 6 | 2.77° | 4.49° |
| 12 | 2.84° | 4.27° |
| 13 | 3.45° | 6.10° |
| 16 | 1.92° | 3.22° |

The tanks are in quadrature. A rerun of sample 13 in the 3.75 GHz band with the tank nodes saved gives a lag of Q behind I of 89.8 degrees on rising and 90.0 degrees on falling crossings at the tanks, and 84.1 and 95.4 degrees at the buffer outputs, where the I output sits at a duty cycle of 48.8% and the Q output at 52.0%. The offsets of iq_buf move the differential zero crossings of each output in opposite directions on its two edges, so the mean phase stays near 90 degrees while every other edge misses. The error grows as the swing falls. In the 3.75 GHz band at ss the tank swings 0.46 V differential peak without mismatch and 0.30 V in sample 13, and over the 20 samples the outputs deliver 0.30 to 0.61 V against the 0.5 V that they must deliver.

## Attempts on a copy

These were made on a copy of the cell netlist of sample 10 of an earlier run (first-loop core and the iq_buf of that time, 3.75 GHz band, 3.83 degrees). The block itself is unchanged.

| attempt | change in iq_buf | rising / falling lag | worst error |
|---|---|---|---|
| none | pair w=12 l=0.15, loads res_high_po_2p85 l=1.3 | 87.16 / 93.81° | 3.83° |
| 1 | loads res_high_po_5p73 l=2.61 (four times the area) | 87.98 / 92.69° | 2.71° |
| 2 | pair w=24 l=0.3 (four times the area) | 87.95 / 93.09° | 3.11° |
| 3 | both | 88.73 / 91.98° | 2.00° |

Attempt 3 also brought two other failing samples of that run to 2.00 and 1.91 degrees. It is not a fix as it stands. The wider loads had about 15% less resistance, so the output swing fell from 0.47 to 0.40 V differential peak in attempt 1 and to 0.42 V in attempt 3. The larger pair adds gate load to the tanks, so the 3.75 GHz band moved from 3.55 to 3.47 GHz at bank 3 in attempts 2 and 3. The buffer needs about four times the pair and load area with its tail current and the tank capacitance budget set again, and more tank swing in the 3.75 GHz band at ss would help as much. The bands must then be checked with the `qvco` bench.
