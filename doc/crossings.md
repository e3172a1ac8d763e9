# Crossed corners

The sign-off corners move process, supply, temperature and the passives together. At ss the transistors are slow, the die is hot, the supply is low and R and C are high, and ff is the opposite. The specification's ranges also allow combinations that those three corners never reach, so each block's development deck is run once at the four crossings below. These runs are outside CI and are not sign-off runs. All of them simulate schematics with junction areas and estimated wire loads.

| crossing | transistors | supply | temperature | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 °C | high |
| fast_hot | ff | 1.71 V | 125 °C | low |
| ss_rclow | ss | 1.8 V | 27 °C | low |
| ff_rchigh | ff | 1.8 V | 27 °C | high |

## Running the crossings

You run every deck at every crossing with `make -j2 crossings`, or one deck at one crossing with `make dev DECK=cml_dev CORNER=slow_cold`. Each run gets its own folder `build/dev/DECK/CROSSING` with the corner file, the log and `sources.txt`, which names the content of the deck and of every block that it includes. The corners are defined in `benches/corner/corners.csv`. After the runs, `scripts/crossings.py` reads the logs and rewrites the table below, and the commit column gives the newest commit that holds exactly the deck and blocks that were simulated. A figure that a log does not hold is listed as "no figure", never as met.

The budgets are those of the blocks in the architecture and the checks that each deck makes of its own block. Figures without a budget are shown for their spread across the crossings. The DAC filter pole in `dac_dev` is the deck's own load, not the oscillator's varactors, so only its spread matters here. `cosim_dev` ran with the logic image built from `rtl/pll_ctrl.sv` as committed, because the logic does not enter its sources record. `bbpd_dev` converts the injected charge into a kick with the oscillator gain of tt (19.3 MHz/V) at every crossing, so its kick figures compare the charge of one packet, and the spur bench gives the kick with the gain of its own corner. The runs of `bbpd_dev` simulated prop_inj as committed in 330bef8. The runs of `qvco_dev` on the coils and heads of 60d852e were stopped after 65 CPU minutes, in which they had finished 2 of their 16 transients, because the deck simulates the schematic core, which writes each varactor finger as its own instance; the ff_rchigh run was not started. Their rows read "no figure", and the figures of the last whole run, on the first coils of 79ee25b, stand under Open cases.

## Results

<!-- crossings: begin -->
| block | deck | crossing | figure | value | budget | commit | result |
|---|---|---|---|---|---|---|---|
| bias | `bias_dev` | slow_cold | start-up from a 100 ns supply ramp | 113 ns | at most 1000 ns | 5fc950d | met |
| bias | `bias_dev` | slow_cold | supply | 0.4201 mW | at most 1 mW | 5fc950d | met |
| bias | `bias_dev` | slow_cold | vmid impedance | 4.199 kΩ | at most 5 kΩ | 5fc950d | met |
| bias | `bias_dev` | slow_cold | unit current from vbn | 13.36 µA | none, shown for its spread | 5fc950d | shown |
| bias | `bias_dev` | fast_hot | start-up from a 100 ns supply ramp | 101.3 ns | at most 1000 ns | 5fc950d | met |
| bias | `bias_dev` | fast_hot | supply | 0.7352 mW | at most 1 mW | 5fc950d | met |
| bias | `bias_dev` | fast_hot | vmid impedance | 3.483 kΩ | at most 5 kΩ | 5fc950d | met |
| bias | `bias_dev` | fast_hot | unit current from vbn | 30.06 µA | none, shown for its spread | 5fc950d | shown |
| bias | `bias_dev` | ss_rclow | start-up from a 100 ns supply ramp | 103.2 ns | at most 1000 ns | 5fc950d | met |
| bias | `bias_dev` | ss_rclow | supply | 0.7686 mW | at most 1 mW | 5fc950d | met |
| bias | `bias_dev` | ss_rclow | vmid impedance | 3.236 kΩ | at most 5 kΩ | 5fc950d | met |
| bias | `bias_dev` | ss_rclow | unit current from vbn | 27.06 µA | none, shown for its spread | 5fc950d | shown |
| bias | `bias_dev` | ff_rchigh | start-up from a 100 ns supply ramp | 99.48 ns | at most 1000 ns | 5fc950d | met |
| bias | `bias_dev` | ff_rchigh | supply | 0.4779 mW | at most 1 mW | 5fc950d | met |
| bias | `bias_dev` | ff_rchigh | vmid impedance | 4.386 kΩ | at most 5 kΩ | 5fc950d | met |
| bias | `bias_dev` | ff_rchigh | unit current from vbn | 16.05 µA | none, shown for its spread | 5fc950d | shown |
| ref_buf | `tspc_dev` | slow_cold | worst edge, 10 to 90% | 70.11 ps | at most 80 ps | 43c1b43 | met |
| ref_buf | `tspc_dev` | slow_cold | skew of ref and ref_b | 5.27 ps | at most 10 ps | 43c1b43 | met |
| ref_buf | `tspc_dev` | slow_cold | supply | 0.09139 mW | at most 0.3 mW | 43c1b43 | met |
| tspc_div2 | `tspc_dev` | slow_cold | supply | 0.01436 mW | at most 0.1 mW | 43c1b43 | met |
| tspc_div | `tspc_dev` | slow_cold | highest toggle, ÷5 then ÷2 | 3.644 GHz | at least 2.35 GHz | 43c1b43 | met |
| tspc_div | `tspc_dev` | slow_cold | highest toggle, ÷6 then ÷2 | 3.55 GHz | at least 2.35 GHz | 43c1b43 | met |
| tspc_div | `tspc_dev` | slow_cold | supply at 1.875 GHz | 0.2714 mW | at most 1.5 mW | 43c1b43 | met |
| ref_buf | `tspc_dev` | fast_hot | worst edge, 10 to 90% | 53.72 ps | at most 80 ps | 43c1b43 | met |
| ref_buf | `tspc_dev` | fast_hot | skew of ref and ref_b | 5.57 ps | at most 10 ps | 43c1b43 | met |
| ref_buf | `tspc_dev` | fast_hot | supply | 0.09391 mW | at most 0.3 mW | 43c1b43 | met |
| tspc_div2 | `tspc_dev` | fast_hot | supply | 0.01319 mW | at most 0.1 mW | 43c1b43 | met |
| tspc_div | `tspc_dev` | fast_hot | highest toggle, ÷5 then ÷2 | 5.706 GHz | at least 2.35 GHz | 43c1b43 | met |
| tspc_div | `tspc_dev` | fast_hot | highest toggle, ÷6 then ÷2 | 5.612 GHz | at least 2.35 GHz | 43c1b43 | met |
| tspc_div | `tspc_dev` | fast_hot | supply at 1.875 GHz | 0.298 mW | at most 1.5 mW | 43c1b43 | met |
| ref_buf | `tspc_dev` | ss_rclow | worst edge, 10 to 90% | 52.57 ps | at most 80 ps | 43c1b43 | met |
| ref_buf | `tspc_dev` | ss_rclow | skew of ref and ref_b | 4.06 ps | at most 10 ps | 43c1b43 | met |
| ref_buf | `tspc_dev` | ss_rclow | supply | 0.09368 mW | at most 0.3 mW | 43c1b43 | met |
| tspc_div2 | `tspc_dev` | ss_rclow | supply | 0.01372 mW | at most 0.1 mW | 43c1b43 | met |
| tspc_div | `tspc_dev` | ss_rclow | highest toggle, ÷5 then ÷2 | 4.675 GHz | at least 2.35 GHz | 43c1b43 | met |
| tspc_div | `tspc_dev` | ss_rclow | highest toggle, ÷6 then ÷2 | 4.581 GHz | at least 2.35 GHz | 43c1b43 | met |
| tspc_div | `tspc_dev` | ss_rclow | supply at 1.875 GHz | 0.3096 mW | at most 1.5 mW | 43c1b43 | met |
| ref_buf | `tspc_dev` | ff_rchigh | worst edge, 10 to 90% | 50.85 ps | at most 80 ps | 43c1b43 | met |
| ref_buf | `tspc_dev` | ff_rchigh | skew of ref and ref_b | 2.24 ps | at most 10 ps | 43c1b43 | met |
| ref_buf | `tspc_dev` | ff_rchigh | supply | 0.1049 mW | at most 0.3 mW | 43c1b43 | met |
| tspc_div2 | `tspc_dev` | ff_rchigh | supply | 0.01617 mW | at most 0.1 mW | 43c1b43 | met |
| tspc_div | `tspc_dev` | ff_rchigh | highest toggle, ÷5 then ÷2 | 5.894 GHz | at least 2.35 GHz | 43c1b43 | met |
| tspc_div | `tspc_dev` | ff_rchigh | highest toggle, ÷6 then ÷2 | 5.8 GHz | at least 2.35 GHz | 43c1b43 | met |
| tspc_div | `tspc_dev` | ff_rchigh | supply at 1.875 GHz | 0.3186 mW | at most 1.5 mW | 43c1b43 | met |
| cml_div2 | `cml_dev` | slow_cold | failed division checks, 2.85 to 4.1 GHz at 0.3 and 0.6 V | 0 | at most 0 | 60d852e | met |
| cml_div2 | `cml_dev` | slow_cold | supply with div_dummy | 2.783 mW | at most 3.5 mW | 60d852e | met |
| div_dummy | `cml_dev` | slow_cold | difference of tank loads | 0.1289 % | at most 2 % | 60d852e | met |
| iq_buf | `cml_dev` | slow_cold | output, differential peak into 100 fF | 0.6704 V | at least 0.5 V | 60d852e | met |
| iq_buf | `cml_dev` | slow_cold | supply | 7.231 mW | at most 9 mW | 60d852e | met |
| cml_div2 | `cml_dev` | fast_hot | failed division checks, 2.85 to 4.1 GHz at 0.3 and 0.6 V | 0 | at most 0 | 60d852e | met |
| cml_div2 | `cml_dev` | fast_hot | supply with div_dummy | 2.852 mW | at most 3.5 mW | 60d852e | met |
| div_dummy | `cml_dev` | fast_hot | difference of tank loads | 0.1692 % | at most 2 % | 60d852e | met |
| iq_buf | `cml_dev` | fast_hot | output, differential peak into 100 fF | 0.6422 V | at least 0.5 V | 60d852e | met |
| iq_buf | `cml_dev` | fast_hot | supply | 8.552 mW | at most 9 mW | 60d852e | met |
| cml_div2 | `cml_dev` | ss_rclow | failed division checks, 2.85 to 4.1 GHz at 0.3 and 0.6 V | 0 | at most 0 | 60d852e | met |
| cml_div2 | `cml_dev` | ss_rclow | supply with div_dummy | 2.967 mW | at most 3.5 mW | 60d852e | met |
| div_dummy | `cml_dev` | ss_rclow | difference of tank loads | 0.1391 % | at most 2 % | 60d852e | met |
| iq_buf | `cml_dev` | ss_rclow | output, differential peak into 100 fF | 0.7418 V | at least 0.5 V | 60d852e | met |
| iq_buf | `cml_dev` | ss_rclow | supply | 10.18 mW | at most 9 mW | 60d852e | not met |
| cml_div2 | `cml_dev` | ff_rchigh | failed division checks, 2.85 to 4.1 GHz at 0.3 and 0.6 V | 0 | at most 0 | 60d852e | met |
| cml_div2 | `cml_dev` | ff_rchigh | supply with div_dummy | 2.969 mW | at most 3.5 mW | 60d852e | met |
| div_dummy | `cml_dev` | ff_rchigh | difference of tank loads | 0.1121 % | at most 2 % | 60d852e | met |
| iq_buf | `cml_dev` | ff_rchigh | output, differential peak into 100 fF | 0.6426 V | at least 0.5 V | 60d852e | met |
| iq_buf | `cml_dev` | ff_rchigh | supply | 7.613 mW | at most 9 mW | 60d852e | met |
| dac | `dac_dev` | slow_cold | DNL | -0.3549 to 0.4505 LSB | -0.5 to 0.5 LSB | 9f35adc | met |
| dac | `dac_dev` | slow_cold | INL | -0.8225 to 0.2458 LSB | -2 to 2 LSB | 9f35adc | met |
| dac | `dac_dev` | slow_cold | filter pole in the deck | 877.6 kHz | none, shown for its spread | 9f35adc | shown |
| dac | `dac_dev` | fast_hot | DNL | -0.03605 to 0.3462 LSB | -0.5 to 0.5 LSB | 9f35adc | met |
| dac | `dac_dev` | fast_hot | INL | -0.08462 to 1.599 LSB | -2 to 2 LSB | 9f35adc | met |
| dac | `dac_dev` | fast_hot | filter pole in the deck | 1169 kHz | none, shown for its spread | 9f35adc | shown |
| dac | `dac_dev` | ss_rclow | DNL | -0.136 to 0.0295 LSB | -0.5 to 0.5 LSB | 9f35adc | met |
| dac | `dac_dev` | ss_rclow | INL | -0.1555 to 0.08119 LSB | -2 to 2 LSB | 9f35adc | met |
| dac | `dac_dev` | ss_rclow | filter pole in the deck | 1356 kHz | none, shown for its spread | 9f35adc | shown |
| dac | `dac_dev` | ff_rchigh | DNL | -0.2119 to 0.009385 LSB | -0.5 to 0.5 LSB | 9f35adc | met |
| dac | `dac_dev` | ff_rchigh | INL | -0.1789 to 0.2021 LSB | -2 to 2 LSB | 9f35adc | met |
| dac | `dac_dev` | ff_rchigh | filter pole in the deck | 785.3 kHz | none, shown for its spread | 9f35adc | shown |
| pll_ctrl link | `cosim_dev` | slow_cold | failed checks | 0 | at most 0 | 5fc950d | met |
| pll_ctrl link | `cosim_dev` | fast_hot | failed checks | 0 | at most 0 | 5fc950d | met |
| pll_ctrl link | `cosim_dev` | ss_rclow | failed checks | 0 | at most 0 | 5fc950d | met |
| pll_ctrl link | `cosim_dev` | ff_rchigh | failed checks | 0 | at most 0 | 5fc950d | met |
| bbpd, retime, prop_inj | `bbpd_dev` | slow_cold | failed checks | 0 | at most 0 | 7a551f7 | met |
| prop_inj | `bbpd_dev` | slow_cold | kick at the 0.1 ps setting | 0.1002 ps | 0.08 to 0.12 ps | 7a551f7 | met |
| prop_inj | `bbpd_dev` | slow_cold | kick at the 0.2 ps setting | 0.2016 ps | 0.16 to 0.24 ps | 7a551f7 | met |
| bbpd, retime, prop_inj | `bbpd_dev` | fast_hot | failed checks | 0 | at most 0 | 7a551f7 | met |
| prop_inj | `bbpd_dev` | fast_hot | kick at the 0.1 ps setting | 0.08985 ps | 0.08 to 0.12 ps | 7a551f7 | met |
| prop_inj | `bbpd_dev` | fast_hot | kick at the 0.2 ps setting | 0.1793 ps | 0.16 to 0.24 ps | 7a551f7 | met |
| bbpd, retime, prop_inj | `bbpd_dev` | ss_rclow | failed checks | 0 | at most 0 | 7a551f7 | met |
| prop_inj | `bbpd_dev` | ss_rclow | kick at the 0.1 ps setting | 0.09377 ps | 0.08 to 0.12 ps | 7a551f7 | met |
| prop_inj | `bbpd_dev` | ss_rclow | kick at the 0.2 ps setting | 0.1868 ps | 0.16 to 0.24 ps | 7a551f7 | met |
| bbpd, retime, prop_inj | `bbpd_dev` | ff_rchigh | failed checks | 0 | at most 0 | 7a551f7 | met |
| prop_inj | `bbpd_dev` | ff_rchigh | kick at the 0.1 ps setting | 0.1014 ps | 0.08 to 0.12 ps | 7a551f7 | met |
| prop_inj | `bbpd_dev` | ff_rchigh | kick at the 0.2 ps setting | 0.202 ps | 0.16 to 0.24 ps | 7a551f7 | met |
| qvco_core | `qvco_dev` | slow_cold | margin of 3.125 GHz to the band edges, below and above | none | at least 1.5 % | 60d852e | no figure |
| qvco_core | `qvco_dev` | slow_cold | margin of 3.75 GHz to the band edges, below and above | none | at least 1.5 % | 60d852e | no figure |
| qvco_core | `qvco_dev` | slow_cold | integral range at bank code 3, 3.75 GHz band, v_int 0.3 to 1.5 V | none | at least 4.5 bank steps | 60d852e | no figure |
| qvco_core | `qvco_dev` | slow_cold | proportional gain | none | 10 to 50 MHz/V | 60d852e | no figure |
| qvco_core | `qvco_dev` | slow_cold | I-to-Q phase, I leading | none | 87 to 93 ° | 60d852e | no figure |
| qvco_core | `qvco_dev` | slow_cold | highest voltage across an lvt device | none | at most 1.95 V | 60d852e | no figure |
| qvco_core | `qvco_dev` | fast_hot | margin of 3.125 GHz to the band edges, below and above | none | at least 1.5 % | 60d852e | no figure |
| qvco_core | `qvco_dev` | fast_hot | margin of 3.75 GHz to the band edges, below and above | none | at least 1.5 % | 60d852e | no figure |
| qvco_core | `qvco_dev` | fast_hot | integral range at bank code 3, 3.75 GHz band, v_int 0.3 to 1.5 V | none | at least 4.5 bank steps | 60d852e | no figure |
| qvco_core | `qvco_dev` | fast_hot | proportional gain | none | 10 to 50 MHz/V | 60d852e | no figure |
| qvco_core | `qvco_dev` | fast_hot | I-to-Q phase, I leading | none | 87 to 93 ° | 60d852e | no figure |
| qvco_core | `qvco_dev` | fast_hot | highest voltage across an lvt device | none | at most 1.95 V | 60d852e | no figure |
| qvco_core | `qvco_dev` | ss_rclow | margin of 3.125 GHz to the band edges, below and above | none | at least 1.5 % | 60d852e | no figure |
| qvco_core | `qvco_dev` | ss_rclow | margin of 3.75 GHz to the band edges, below and above | none | at least 1.5 % | 60d852e | no figure |
| qvco_core | `qvco_dev` | ss_rclow | integral range at bank code 3, 3.75 GHz band, v_int 0.3 to 1.5 V | none | at least 4.5 bank steps | 60d852e | no figure |
| qvco_core | `qvco_dev` | ss_rclow | proportional gain | none | 10 to 50 MHz/V | 60d852e | no figure |
| qvco_core | `qvco_dev` | ss_rclow | I-to-Q phase, I leading | none | 87 to 93 ° | 60d852e | no figure |
| qvco_core | `qvco_dev` | ss_rclow | highest voltage across an lvt device | none | at most 1.95 V | 60d852e | no figure |
<!-- crossings: end -->

## Faults found and mended

Three blocks missed a budget at a crossing and were mended. The failure notes give the cause and the fix, and the table above holds the figures of the mended blocks.

| block | crossing | before | after | note |
|---|---|---|---|---|
| cml_div2 | slow_cold | div2 stuck between 0.63 and 1.77 V, so 3 of 10 division checks failed | every check passes, division from 0.27 to 5.66 GHz at 0.3 V | `doc/failures/crossing-cml_div2.md` |
| ref_buf | slow_cold | ref_b rise of 83 ps (92 ps at ss) | 70 ps (72 ps at ss) | `doc/failures/crossing-ref_buf.md` |
| iq_buf | fast_hot | 0.492 V differential peak | 0.531 V, until the buffer was replaced (see the open cases) | `doc/failures/crossing-iq_buf.md` |

The two failed checks of `bbpd_dev` at slow_cold came from the deck, not from the blocks. Its balance searches stopped on their run limit with the bracket still open, so the decisions were placed 5 to 7 ps early and the flop's time constant could not be taken. The deck now bisects to a fixed width, fails when it does not get there, and decides 1, 3 and 6 ps either side of the balance point. With it every check passes at the four crossings and at tt, ss and ff, and the flop resolves in 1.13 ns at slow_cold against 2 ns (`doc/failures/crossing-bbpd.md`).

## Open cases

These cases are not mended yet. The iq_buf cases come from `cml_dev` in the results table and from the buffer's own deck `iq_buf_dev`, which takes its tail from a replica of its loads since 60d852e and its amplifier's bias from the bias block (`doc/failures/iq_buf-tail-reference.md`). The qvco_core cases come from the last whole run of `qvco_dev`, on the first coils of 79ee25b, and were not rerun on the coils of 60d852e (see above); the `qvco` bench, which simulates the extracted core, gives 4.70 bank steps of integral range at ss and -40 °C, and the `spur` bench 15.2 to 17.0 MHz/V of proportional gain at tt, ss and ff, in the clean-clone CI of 60d852e.

| block | crossing | figure | value | budget |
|---|---|---|---|---|
| qvco_core (79ee25b) | slow_cold | integral range at bank code 3 in the 3.75 GHz band | 4.499 bank steps (277.5 MHz with a 1.66% bank step) | at least 4.5 bank steps |
| qvco_core (79ee25b) | ss_rclow | proportional gain | 8.95 MHz/V | 10 to 50 MHz/V |
| iq_buf, in `cml_dev` | ss_rclow | supply | 10.18 mW | at most 9 mW |
| iq_buf, in `iq_buf_dev` | ss_rclow | supply | 10.21 mW | at most 9 mW |

The iq_buf output now reaches 0.64 to 0.74 V in `cml_dev` and 0.647 to 0.750 V in `iq_buf_dev` at the four crossings, so the swing cases of the earlier buffers are closed. Its supply rises where R is low, because the tail now tracks the loads, and it is also over its budget at ff (11.43 mW at -40 °C, 10.51 mW at 125 °C) in `iq_buf_dev`.

Note that `qvco_dev` tunes v_int over 0.3 to 1.5 V at every supply, while the DAC spans only 0.285 to 1.423 V at 1.71 V (`dac_dev` at slow_cold), so the integral range that the loop can use at slow_cold is smaller than the figure above.

## What was not run

The crossings were run on the development decks only. The `loop`, `qvco`, `iq`, `spur` and `model` benches were not run at the crossings.

In `cml_dev` the tail of cml_div2 is set from a fixed 20 µA reference (`iunit`), while in the loop it follows the bias block, whose unit current runs from 13.4 µA at slow_cold to 30.1 µA at fast_hot (`bias_dev`). The same check of cml_div2 at slow_cold with 13.4 µA still divided at 3.75 GHz with 0.32 V of latch swing. The iq_buf tail comes from its own replica of the loads since 60d852e, so the deck's fixed reference biases only its amplifier, not its tails.
