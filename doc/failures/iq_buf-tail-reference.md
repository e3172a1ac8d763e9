# iq_buf tail current from a replica of its loads

## Cause

The tails of iq_buf were mirrored from vbn, the unit current of the bias block, which runs from about 13 µA at slow_cold to 30 µA at fast_hot and falls further when the resistors are high. The output swing, the tail current times the load resistance, therefore followed both the spread of the bias block and the spread of the loads. In `iq_buf_dev` the output fell to 0.453 V at slow_cold against the 0.5 V limit, and the supply rose to 11.17 mW at fast_hot and ss_rclow against the 9 mW budget.

## Fix

The tails now copy a reference inside the block. An amplifier holds the bottom of eight load strips in series, which is 16 loads, at 9/14 of the supply, and a unit at the foot of that replica is mirrored 1 to 32 into each tail. Each tail then carries 5/7 of the supply over one load at every process, temperature and R corner, and the output common mode sits at the same 9/14 of the supply. An lvt device at the pair's current density is placed between the replica and its unit, so the unit's drain sits at the voltage of the pairs' tails and the mirror holds its ratio within 2 % at every corner. The amplifier takes one vbn unit (20 µA) as its bias and starts with the bias block. A copy of the block with the loop opened at the amplifier's replica input gave 80 to 84 degrees of phase margin at the corners of the table.

At 3.75 GHz the 100 fF loads limit the swing, so a tail that tracks R loses swing at ss (high R and C, 125 °C) faster than the product of current and resistance suggests. On a copy of the block, a tracking tail with the 320 Ω loads needed about 11 mW at tt to give 0.55 V at ss. The load strips are therefore 18 µm long in place of 10.2 µm (about 550 Ω a side), which gives the same swing for less current. The strips keep their 5.73 µm width, so their head mismatch is unchanged. The tails are 224 units of 2/0.35 so that they stay saturated at ss with the lower common mode.

The input side (coupling capacitors, servo and pair) is unchanged. The input capacitance stays at 26.7 fF a tank node at tt, but the higher gain of the pair raises the small-signal input conductance from 122 to 147 µS, so you must check the bands and the start-up with the `qvco` bench, and the I/Q phase error with the `iq` bench, after this change.

## Results

The figures are schematic figures from `iq_buf_dev` (`make dev DECK=iq_buf_dev`, with `TEMP=` for the temperature ends), with 0.3 V a side on the inputs unless noted. The common mode is that of the outputs at the operating point. The figures before the fix come from the block and the deck of a836dcb. Note that ss at -40 °C is the slow_cold corner, so it is listed once.

| corner | output before | output after | supply before | supply after | common mode before | common mode after |
|---|---|---|---|---|---|---|
| tt, 27 °C | 0.578 V | 0.719 V | 8.38 mW | 8.69 mW | 1.42 V | 1.16 V |
| tt, -40 °C | 0.504 V | 0.775 V | 6.76 mW | 8.95 mW | 1.50 V | 1.16 V |
| tt, 125 °C | 0.578 V | 0.637 V | 10.15 mW | 8.20 mW | 1.32 V | 1.16 V |
| ss, 125 °C | 0.544 V | 0.559 V | 8.00 mW | 6.58 mW | 1.26 V | 1.10 V |
| ss, -40 °C (slow_cold) | 0.453 V | 0.673 V | 5.48 mW | 7.21 mW | 1.42 V | 1.10 V |
| ff, -40 °C | 0.549 V | 0.824 V | 8.72 mW | 11.43 mW | 1.58 V | 1.22 V |
| ff, 125 °C | 0.565 V | 0.674 V | 13.48 mW | 10.51 mW | 1.37 V | 1.22 V |
| fast_hot | 0.553 V | 0.650 V | 11.17 mW | 8.60 mW | 1.23 V | 1.11 V |
| ss_rclow | 0.599 V | 0.750 V | 11.16 mW | 10.21 mW | 1.37 V | 1.16 V |
| ff_rchigh | 0.500 V | 0.647 V | 6.58 mW | 7.60 mW | 1.46 V | 1.16 V |
| ss, 0.25 V a side | 0.472 V | 0.492 V | | | | |
| slow_cold, 0.25 V a side | 0.433 V | 0.612 V | | | | |

The output is at least 0.559 V at every corner with 0.3 V a side, and the supply is 8.69 mW at tt and 8.60 mW at fast_hot. The supply still exceeds 9 mW where the loads are low at the nominal or high supply (ff, ff at 125 °C and ss_rclow), because the tail current rises as R falls, and the deck reports these corners as failed. With 0.25 V a side the output at ss falls below 0.5 V. The deck prints the saturation margin of the pair and the tail at the operating point, and the tail keeps 77 mV at ss and 99 mV at slow_cold, against 85 mV at ss before. The deck also ramps both supplies from 0 V in 100 ns, and the tail current settles to its operating point within 250 ns of the start of the ramp at every corner.
