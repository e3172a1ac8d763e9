# iq_buf duty error under mismatch

## Cause

The I/Q phase error of the `iq` bench at ss was set by the output buffers. An offset in a buffer moves the differential zero crossings of its output by about the offset divided by the slope of the tank signal, in opposite directions on the rising and falling edges, so every other edge of the four phases misses 90 degrees. In the 3.75 GHz band at ss the tank swing is only about 0.42 V differential peak, which is where the error peaked.

Two offsets were found in the first buffer (lvt pair w=12 l=0.15, DC-coupled to the tank, loads res_high_po_2p85 l=1.6):

| source | cause | share of the error variance |
|---|---|---|
| load resistors | about 115 of the 320 ohm is contact head, whose mismatch in the kit model (6.3 %/sqrt(w)) depends only on the width, so the 2.85 um strips had 1.4 % sigma | about one half |
| input pair | lvt threshold mismatch of 5.5 mV um, 5.8 mV sigma between the two devices | about one half |

The pair offset falls only with gate area, and every micrometre of pair width adds about 1.5 fF to each tank node.

## Attempts

Each attempt was run first on the buffer alone at ss (1.71 V, 125 C) with 60 mismatch seeds, driven by quadrature sines of 0.21 V a side at 1.35 V behind 50 ohm at 3.66 GHz with 100 fF on every output. These runs are a screen only, because their seeds do not match the samples of the `iq` bench, and their deck is not kept among the benches. The two candidates were then run in the `iq` bench at ss on the QVCO core of commit 79ee25b, with the earlier start of the tanks from a differential `.ic` of 0.1 V a side.

| buffer | buffer alone, mean / worst of 60 | `iq` bench, worst of 20 | input C at tt |
|---|---|---|---|
| first buffer | 1.89 / 5.30 deg | 3.83 deg on the earlier core | 17.4 fF |
| loads 5p73 l=3.2 (four times the area, 22 % less R) | 1.36 / 3.20 deg | not run | 17.4 fF |
| pair w=24 l=0.3 | 1.52 / 4.58 deg | not run | not measured |
| loads two 5p73 l=10.2 in parallel, pair w=18 | 1.07 / 2.88 deg | 2.58 deg, mean 1.30 | 26.7 fF |
| AC-coupled pair w=16 with offset servo, same loads | 0.55 / 1.19 deg (30 seeds, tail 120 units) | 1.35 deg, mean 0.59 | 26.6 fF |

A plain AC coupling with the gate biased straight from its drain through about 20k settled too slowly for the 16 ns runs of the `iq` bench (13 degrees after 40 cycles in the screen). A 4.5k bias resistor settled in time but fed the clock back to the gate and cut the swing by a fifth.

## Fix

The tank drives each gate through a 133 fF MIM capacitor, and each gate takes its DC level from its own drain through two 8.9k resistors with 76 fF to ground between them. The loop servoes the mean of the two drains together, which removes most of the pair offset and the load offset while the buffer is not limiting. The servo settles within a few nanoseconds of start-up, and the runs of the `iq` bench show a phase drift of at most 0.06 degrees across their window. The loads are two res_high_po_5p73 strips of l=10.2 in parallel on every output, which keeps the 320 ohm and cuts the head mismatch by four. The pair is w=16 so that 0.8 of the tank swing at the gate still steers the tail, and the tail is trimmed to 116 units to hold the supply under 9 mW at ff.

## Results

The `iq` bench was run at ss with 20 samples on the schematic (`signoff sim signoff/qpll.toml iq --corner ss -j 2`, bench of commit b3db51d, QVCO core of commit 79ee25b). The first buffer's figures on the same bench and core come from the run on commit 8c6b62a. The buffer alone was run with `make dev DECK=iq_buf_dev` at tt, ss and ff.

| figure | first buffer | new buffer |
|---|---|---|
| `iq` bench, worst phase error | 6.10 deg (sample 13), 5 samples over 3 deg | 1.28 deg (sample 3), mean 0.55 |
| `iq` bench, worst amplitude mismatch | 0.207 dB | 0.075 dB |
| `iq` bench, outputs, differential peak | 0.30 to 0.61 V | 0.29 to 0.83 V (0.29 to 0.59 V in the 3.75 GHz band) |
| `iq_buf_dev`, output at tt / ss / ff | 0.619 / 0.562 / 0.592 V | 0.578 / 0.544 / 0.549 V |
| `iq_buf_dev`, supply at tt / ss / ff | 8.29 / 7.75 / 8.61 mW | 8.38 / 8.00 / 8.72 mW |
| `iq_buf_dev`, input C at tt, small signal | 17.4 fF | 26.6 fF |
| `iq_buf_dev`, input G at tt, small signal | 48 uS | 122 uS |

In sample 16 the 3.75 GHz run stopped at its first time step, where the kit varactor model overflowed while the start-up kick rose at time zero. The same deck with the kick delayed by 10 ps ran and gave 0.14 degrees and 0.041 dB, and its 3.125 GHz run gave 0.07 degrees. The worst figures above cover the other 19 samples.

Note that the coupling capacitors pass 0.8 of the tank swing, so the outputs in the loaded oscillator at ss stay below 0.5 V in the 3.75 GHz band, as they did with the first buffer, because the tank swing there is only about 0.42 V differential peak. The 0.5 V output is met in `iq_buf_dev` with 0.3 V a side on the inputs, which is the condition that the datasheet states.

The new buffer adds about 9 fF and 74 uS to each tank node, so you must check the bands and the start-up with the `qvco` bench after this change.

## Crossed corners

`iq_buf_dev` takes its mirror reference from the bias block, whose current follows the resistor corner, so the tail current and the supply move with R. Both buffers miss at the same crossings.

| crossing | first buffer, output / supply | new buffer, output / supply |
|---|---|---|
| slow_cold | 0.486 V / 5.46 mW | 0.453 V / 5.48 mW |
| fast_hot | 0.592 V / 10.98 mW | 0.553 V / 11.17 mW |
| ss_rclow | 0.641 V / 10.32 mW | 0.599 V / 11.16 mW |
| ff_rchigh | 0.536 V / 6.59 mW | 0.500 V / 6.58 mW |

The output at slow_cold and the supply at fast_hot and ss_rclow are outside the 0.5 V and 9 mW limits for both buffers. Longer loads (l=11.5) or larger coupling capacitors (9 by 9 um) raised the output at slow_cold only to 0.474 and 0.455 V, because the tail current there is 32 % below its value at tt. A reference current that holds over the resistor corners would mend both misses.

