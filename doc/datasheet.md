# scrim-quad datasheet

scrim-quad delivers I and Q clocks at 3.125 GHz or 3.75 GHz from a 156.25 MHz reference on SKY130, for a quarter-rate serializer at 12.5 or 15 Gb/s. Every figure in this sheet names the run that made it and says whether it comes from a schematic, simulated with junction areas and estimated wire loads, or from the phase-domain model. None comes from an extracted layout yet, because no block is drawn, so the rows that the specification judges on the extracted QVCO are shown on its schematic. Random jitter and phase noise are estimates of the model from simulated sensitivities and device noise.

## Operation

After reset the logic calibrates the loop at 12.5 Gb/s. It checks that the oscillator runs, decides the band by one frequency count, searches the bank by successive approximation, pulls the loop in through three acquisition gears, measures the integral step of the neighbouring bank codes, and then tracks with the 0.2 ps kick for 1 µs and the 0.1 ps kick after it. Lock is flagged after two exact 128-cycle frequency counts with a balanced decision sum and a quiet integral. To run at 15 Gb/s you write CTRL.rate = 1, which restarts the sequence with the divide ratio of 24. A failed search or a dead oscillator raises cal_fail instead of lock. While tracking, the logic steps the bank by one code when the DAC code leaves 16 to 239, with the recorded integral step, so the loop follows drift beyond the varactor's range. `doc/registers.md` gives the sequence, the registers and the manual mode.

## Ports

| port | direction | description |
|---|---|---|
| ref_in | input | 156.25 MHz reference, CMOS levels, from a 50 Ω source |
| ck_i_p, ck_i_n | output | I clock, CML, into 100 fF a pin |
| ck_q_p, ck_q_n | output | Q clock, lagging I by 90 degrees |
| clk_logic | output | 78.125 MHz logic clock, the reference divided by 2 |
| addr[3:0], wdata[15:0], we, rdata[15:0] | register port | synchronous to clk_logic, see `doc/registers.md` |
| rst_n | input | asynchronous reset of the logic, active low |
| vdd, vss | supply | 1.8 V ±5% |

## Rows of the specification

This table is written by `scripts/tables.py` from the `spec/values.csv` of a whole `signoff run`. It holds every figure that the sign-off judged, the 20 mismatch samples of the I/Q rows included.

<!-- results: begin -->
<!-- results: end -->

## Block figures

Each block was simulated alone on its development deck in `benches/` (`make dev DECK=... CORNER=...`), with real source impedances and its next stage as the load. These are schematic figures from those decks, not sign-off figures. The last column names the deck and the commit of the block that it simulated. Rows whose commit is f15994b come from the first loop's decks, whose ss and ff columns used the kit's FET corners with nominal resistors and capacitors. The other rows use the sign-off corners: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C). The crossed corners are in `doc/crossings.md` and the corner and temperature sweeps of the sign-off benches in `doc/sweeps.md`.

| block | figure | tt | ss | ff | budget | deck, commit |
|---|---|---|---|---|---|---|
| qvco | 3.125 GHz band, bank 7 at the DAC's lowest v_int to bank 0 at its highest | 2.776 to 3.434 GHz | | | channel ±8.7% | `qvco_dev`, 79ee25b |
| qvco | 3.75 GHz band | 3.409 to 4.114 GHz | | | channel ±8.7% | `qvco_dev`, 79ee25b |
| qvco | bank step, 3.75 GHz band | 1.51% | | | about 1.5% | `qvco_dev`, 79ee25b |
| qvco | integral range | 5.72 bank steps | | | 4.5 bank steps | `qvco_dev`, 79ee25b |
| qvco | supply, 3.75 GHz band, both cores | 15.1 mW | | | 15 mW | `qvco_dev`, 79ee25b |
| qvco | highest voltage across an lvt device | | | 1.76 V | 1.95 V | `qvco_dev`, 79ee25b |
| cml_div2 | supply | 1.60 mW | 1.49 mW | 1.73 mW | 3.5 mW with the dummy | `cml_dev`, 43c1b43 |
| cml_div2 | divides, 0.3 V on the tank | 0.56 to 8.14 GHz | 0.34 to 6.47 GHz | 0.57 to 10.0 GHz | 2.85 to 4.1 GHz | `cml_dev`, 43c1b43 |
| div_dummy | supply | 1.37 mW | 1.30 mW | 1.40 mW | | `cml_dev`, f15994b |
| cml_div2, div_dummy | difference of tank loads | 0.18% | | | 2% | `cml_dev`, f15994b |
| iq_buf | output, differential peak into 100 fF, 0.3 V a side at 3.75 GHz | 0.578 V | 0.544 V | 0.549 V | 0.5 V | `iq_buf_dev`, a836dcb |
| iq_buf | supply | 8.38 mW | 8.00 mW | 8.72 mW | 9 mW | `iq_buf_dev`, a836dcb |
| iq_buf | input capacitance a tank node | 26.6 fF | | | | `iq_buf_dev`, a836dcb |
| ref_buf | worst edge, 10 to 90% | 51 ps | 72 ps | 38 ps | 80 ps | `tspc_dev`, 43c1b43 |
| ref_buf | skew of ref and ref_b | 1.8 ps | 2.6 ps | 3.0 ps | 10 ps | `tspc_dev`, 43c1b43 |
| ref_buf | supply | 0.099 mW | 0.097 mW | 0.101 mW | 0.3 mW | `tspc_dev`, 43c1b43 |
| tspc_div | highest toggle, ÷6 then ÷2 | 5.33 GHz | 3.74 GHz | 7.49 GHz | 2.35 GHz | `tspc_dev`, f15994b |
| tspc_div | supply at 1.875 GHz | 0.31 mW | 0.29 mW | 0.34 mW | 1.5 mW | `tspc_dev`, f15994b |
| tspc_div2 | supply | 0.015 mW | 0.014 mW | 0.016 mW | 0.1 mW | `tspc_dev`, f15994b |
| bbpd | lock point, fb crossing after the ref 50% crossing | 35.8 ps | 51.8 ps | 26.5 ps | | `bbpd_dev`, f15994b |
| bbpd | ref to dec, 1 ps from the lock point | 292 to 313 ps | 388 to 411 ps | 228 to 249 ps | | `bbpd_dev`, f15994b |
| prop_inj | kick, 0.1 ps setting, with each corner's oscillator gain | 0.098 ps | 0.101 ps | 0.107 ps | 0.1 ps ±20% | `bbpd_dev`, 330bef8 |
| prop_inj | kick, 0.2 ps setting | 0.195 ps | 0.202 ps | 0.213 ps | 0.2 ps ±20% | `bbpd_dev`, 330bef8 |
| prop_inj | reference ripple on v_prop / at the varactor feed, kick off | 2.43 / 0.69 mV | 2.78 / 1.16 mV | 2.84 / 0.61 mV | 2 mV | `spur` bench, 330bef8 |
| retime | nearest output change to a clk_logic edge | 3.00 ns | 2.94 ns | 3.05 ns | 2 ns | `bbpd_dev`, f15994b |
| dac | LSB | 4.684 mV | 4.461 mV | 4.908 mV | | `dac_dev`, f15994b |
| dac | DNL | -0.18 to +0.01 LSB | -0.01 to +0.30 LSB | -0.37 to +0.02 LSB | ±0.5 LSB | `dac_dev`, f15994b |
| dac | INL | -0.12 to +0.17 LSB | -0.21 to +0.52 LSB | -0.35 to +0.28 LSB | ±2 LSB | `dac_dev`, f15994b |
| dac | filter pole with a w=50 varactor load | 305 kHz | 296 kHz | 302 kHz | 0.3 MHz | `dac_dev`, f15994b |
| bias | unit current, vbn / vbp | 20.2 / 20.1 µA | 25.4 / 26.0 µA | 15.9 / 15.1 µA | 20 µA | `bias_dev`, f15994b |
| bias | start-up from a 100 ns supply ramp | 101 ns | 105 ns | 99 ns | 1 µs | `bias_dev`, f15994b |
| bias | supply | 0.59 mW | 0.64 mW | 0.54 mW | 1 mW with the DAC | `bias_dev`, f15994b |

The QVCO's band edges at ss and ff, and at both temperature ends, are the `band_margin_*` rows of the table above. The QVCO draws 15.1 mW in the 3.75 GHz band, 0.1 mW over its share of the power budget, because the head current was raised so that the band starts at ss and 125 °C. The ripple on v_prop itself is a spike of under 100 ps at each rising reference edge, above the 2 mV aim, but the series resistor of the varactor feed filters it to about 1 mV and the spur stays below -90 dBc. The iq_buf output of 0.5 V holds into 100 fF with 0.3 V a side on its input, but in the loaded oscillator at ss the tank swings only about 0.42 V differential in the 3.75 GHz band, and the outputs of the 20 mismatch samples then reach 0.29 to 0.59 V.
