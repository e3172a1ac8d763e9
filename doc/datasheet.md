# scrim-quad datasheet

scrim-quad delivers I and Q clocks at 3.125 GHz or 3.75 GHz from a 156.25 MHz reference on SKY130, for a quarter-rate serializer at 12.5 or 15 Gb/s. This sheet gives the ports, the operating figures and the block figures. Every figure names the run that made it. All figures come from schematics simulated with junction areas and estimated wire loads. None comes from an extracted layout, because no block is drawn yet, and none from the phase-domain model, which is not built yet.

## Operation

After reset the logic runs at 12.5 Gb/s with the loop enabled. To run at 15 Gb/s you write CTRL.rate = 1, which restarts the sequence with the divide ratio of 24 and the 3.75 GHz band. In this version the band search, the acquisition gears, drift tracking and lock detection are not built, so you set the band, the bank and the integral preset through the override registers in manual mode (see `doc/registers.md`), and the loop tracks from there with the proportional kick and the integral gain of the GAIN register.

## Ports

| port | direction | description |
|---|---|---|
| ref_in | input | 156.25 MHz reference, CMOS levels, from a 50 Ω source |
| ck_i_p, ck_i_n | output | I clock, CML, at least 0.5 V differential peak into 100 fF a pin |
| ck_q_p, ck_q_n | output | Q clock, lagging I by 90 degrees |
| clk_logic | output | 78.125 MHz logic clock, the reference divided by 2 |
| addr[3:0], wdata[15:0], we, rdata[15:0] | register port | synchronous to clk_logic, see `doc/registers.md` |
| rst_n | input | asynchronous reset of the logic, active low |
| vdd, vss | supply | 1.8 V ±5% |

## Operating figures

These come from the `loop` bench at tt (1.8 V, 27 °C) in the whole sign-off run of `make test`, in the 3.75 GHz band at bank code 2.

| figure | value | run |
|---|---|---|
| integral preset for 3.75 GHz | code 196.14, refined to 195.14 by the open-loop run | `loop`, oscillator copies and open-loop run |
| open-loop frequency at the first preset | 3.7511 GHz | `loop`, open-loop run on transistors |
| DAC step at the lock point | 1.108 MHz a code | `loop` |
| proportional gain | 17.6 MHz/V | `loop`, oscillator copies |
| DAC filter pole | 0.357 MHz | `loop`, DAC with the oscillator's varactor network |
| detector lock point | fb crosses 40 ps after the buffered reference | `loop`, detector search |
| proportional kick, 0.1 ps setting | 0.079 ps a decision | `loop`, settling run |
| settling from a 10 ps step | held within ±2 ps from cycle 82 of 379 | `loop`, settling run |
| correction in ten cycles, kick at 0.2 ps | 2.05 ps towards lock against the twin run with the kick off | `loop`, ten-cycle run and its twin |
| integral zero at the reset gain of 2 | 0.0723 MHz, 4.94 times below the pole | `loop`, from the DAC step and the kick |
| supply power, logic excluded | 22.19 mW | `loop`, ten-cycle run |

The integral gain resets to 2, which puts the zero at 0.0723 MHz with the kick and DAC step measured at tt, below a quarter of the 0.357 MHz pole. A gain of 3 would put it at 0.108 MHz, above that quarter. At ff the kick at the 0.1 ps setting is only 0.048 ps, which puts the zero at 0.118 MHz, above a quarter of the 0.299 MHz pole (`loop` bench at ff in the same sign-off run, schematic); that stays open.

## Block figures

Each block was simulated alone on its development deck in `benches/`, with real source impedances and its next stage as the load, at tt (1.8 V, 27 °C) unless a column says otherwise. These are schematic figures from those decks, not sign-off figures.

| block | figure | tt | ss (1.71 V, 125 °C) | ff (1.89 V, -40 °C) | budget | deck |
|---|---|---|---|---|---|---|
| qvco | 3.125 GHz band, bank 7 at 0.3 V to bank 0 at 1.5 V | 2.758 to 3.319 GHz | 2.796 to 3.337 GHz | 2.718 to 3.272 GHz | channel inside | `qvco_dev` |
| qvco | 3.75 GHz band | 3.368 to 3.975 GHz | 3.424 to 4.036 GHz | 3.312 to 3.892 GHz | channel inside | `qvco_dev` |
| qvco | I leads Q, all cases | 89.85 to 89.99° | 89.85 to 90.05° | 89.89 to 89.99° | 90° | `qvco_dev` |
| qvco | integral slope at v_int 0.45 / 0.75 / 1.05 / 1.35 V, bank 3 | 221 / 205 / 214 / 245 MHz/V | 209 / 222 / 253 / 165 MHz/V | 197 / 203 / 219 / 235 MHz/V | about 1 MHz a DAC code | `qvco_dev` |
| qvco | integral range, 0.3 to 1.5 V, bank 3 | 5.30 bank steps | 4.72 bank steps | 5.43 bank steps | 4.5 bank steps | `qvco_dev` |
| qvco | proportional gain | 17.9 MHz/V | 16.4 MHz/V | 19.2 MHz/V | 10 to 50 MHz/V | `qvco_dev` |
| qvco | supply, 3.75 GHz band | 9.3 mW | | | 15 mW | `qvco_dev` |
| qvco | highest voltage across an lvt device | 1.72 V | 1.64 V | 1.82 V | 1.95 V | `qvco_dev` |
| cml_div2 | supply | 1.54 mW | 1.46 mW | 1.61 mW | 3.5 mW with the dummy | `cml_dev` |
| div_dummy | supply | 1.37 mW | 1.30 mW | 1.40 mW | | `cml_dev` |
| cml_div2 | divides, 0.3 V on the tank | 0.40 to 7.92 GHz | 0.40 to 6.15 GHz | 0.48 to 10.5 GHz | 2.85 to 4.1 GHz | `cml_dev` |
| cml_div2, div_dummy | difference of tank loads | 0.18% | | | 2% | `cml_dev` |
| iq_buf | output, differential peak into 100 fF | 0.565 V | 0.51 V | 0.57 V | 0.5 V | `cml_dev` |
| iq_buf | supply | 8.04 mW | 7.43 mW | 8.34 mW | 9 mW | `cml_dev` |
| ref_buf | worst edge, 10 to 90% | 62 ps | 84 ps | 49 ps | 80 ps | `tspc_dev` |
| ref_buf | skew of ref and ref_b | 3.8 ps | 7.7 ps | 1.2 ps | 10 ps | `tspc_dev` |
| tspc_div | highest toggle, ÷6 then ÷2 | 5.33 GHz | 3.74 GHz | 7.49 GHz | 2.35 GHz | `tspc_dev` |
| tspc_div | supply at 1.875 GHz | 0.31 mW | 0.29 mW | 0.34 mW | 1.5 mW | `tspc_dev` |
| tspc_div2 | supply | 0.015 mW | 0.014 mW | 0.016 mW | 0.1 mW | `tspc_dev` |
| bbpd | lock point, fb crossing after the ref 50% crossing | 35.8 ps | 51.8 ps | 26.5 ps | | `bbpd_dev` |
| bbpd | ref to dec, 1 ps from the lock point | 292 to 313 ps | 388 to 411 ps | 228 to 249 ps | | `bbpd_dev` |
| prop_inj | kick, 0.1 ps setting, rising and falling | 0.1003 / -0.1006 ps | 0.143 ps | 0.069 ps | 0.1 ps | `bbpd_dev` |
| prop_inj | reference feedthrough on v_prop, kick off | 0.50 mV | | | 2 mV | `bbpd_dev` |
| retime | nearest output change to a clk_logic edge | 3.00 ns | 2.94 ns | 3.05 ns | 2 ns | `bbpd_dev` |
| dac | LSB | 4.684 mV | 4.461 mV | 4.908 mV | | `dac_dev` |
| dac | DNL | -0.18 to +0.01 LSB | -0.01 to +0.30 LSB | -0.37 to +0.02 LSB | ±0.5 LSB | `dac_dev` |
| dac | INL | -0.12 to +0.17 LSB | -0.21 to +0.52 LSB | -0.35 to +0.28 LSB | ±2 LSB | `dac_dev` |
| dac | filter pole with a w=50 varactor load | 305 kHz | 296 kHz | 302 kHz | 0.3 MHz | `dac_dev` |
| bias | unit current, vbn / vbp | 20.2 / 20.1 µA | 25.4 / 26.0 µA | 15.9 / 15.1 µA | 20 µA | `bias_dev` |
| bias | start-up from a 100 ns supply ramp | 101 ns | 105 ns | 99 ns | 1 µs | `bias_dev` |
| bias | supply | 0.59 mW | 0.64 mW | 0.54 mW | 1 mW with the DAC | `bias_dev` |

The ss and ff columns of the block decks use the kit's FET corners with nominal resistors and capacitors, except where a deck notes otherwise. The corners of `signoff run` also move R and C. The ref_b edge at ss (84 ps) misses its 80 ps budget, and the kick moves by +43% and -31% at ss and ff with the resistor and MIM corners.
