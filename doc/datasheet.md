# scrim-quad datasheet

scrim-quad delivers I and Q clocks at 3.125 GHz or 3.75 GHz from a 156.25 MHz reference on SKY130, for a quarter-rate serializer at 12.5 or 15 Gb/s. Every figure in this sheet names the run that made it and says whether it comes from a schematic, simulated with junction areas and estimated wire loads, from an extracted layout, or from the phase-domain model, and the logic rows come from the RTL. The QVCO core is the one drawn block. Every sign-off bench that simulates it takes its extraction with capacitance only, beside the other blocks as schematics, and says "schematic, qvco_core extracted". Random jitter and phase noise are estimates of the model from simulated sensitivities and device noise.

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

| row | figure | corner | value | limit | run | from |
|---|---|---|---|---|---|---|
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | tt temp=-40 | 9.985 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | tt temp=125 | 10.7 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | ss temp=-40 | 11.39 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | ss temp=125 | 12.09 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | ff temp=-40 | 8.289 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_12g5` | 3.125 GHz above the lowest frequency of its band | ff temp=125 | 9.423 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | tt temp=-40 | 7.308 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | tt temp=125 | 5.806 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | ss temp=-40 | 6.258 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | ss temp=125 | 5.229 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | ff temp=-40 | 8.477 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_12g5` | 3.125 GHz below the highest frequency of its band | ff temp=125 | 5.103 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | tt temp=-40 | 6.532 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | tt temp=125 | 7.207 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | ss temp=-40 | 8.163 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | ss temp=125 | 8.949 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | ff temp=-40 | 4.718 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_low_15g` | 3.75 GHz above the lowest frequency of its band | ff temp=125 | 5.336 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | tt temp=-40 | 9.493 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | tt temp=125 | 8.61 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | ss temp=-40 | 8.608 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | ss temp=125 | 7.751 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | ff temp=-40 | 10.18 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `band_margin_high_15g` | 3.75 GHz below the highest frequency of its band | ff temp=125 | 9.379 % | at least 1.5 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | tt temp=-40 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | tt temp=125 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | ss temp=-40 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | ss temp=125 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | ff temp=-40 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_12g5` | starts in the intended quadrature mode (I leads Q) in the 3.125 GHz band | ff temp=125 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | tt temp=-40 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | tt temp=125 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | ss temp=-40 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | ss temp=125 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | ff temp=-40 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `startup_quadrature_15g` | starts in the intended quadrature mode (I leads Q) in the 3.75 GHz band | ff temp=125 | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 1 | 1.04 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 2 | 0.5384 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 3 | 0.7937 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 4 | 0.191 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 5 | 0.2697 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 6 | 2.414 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 7 | 0.5288 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 8 | 1.871 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 9 | 0.3791 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 10 | 0.4444 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 11 | 0.9974 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 12 | 0.6508 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 13 | 0.3259 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 14 | 1.017 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 15 | 0.8864 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 16 | 1.64 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 17 | 0.3544 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 18 | 0.8625 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 19 | 0.574 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_phase_error` | I/Q phase error, worst of both bands, no trim | ss sample 20 | 0.9074 deg | at most 3 deg | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 1 | 0.054 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 2 | 0.0411 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 3 | 0.0647 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 4 | 0.0373 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 5 | 0.0365 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 6 | 0.0736 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 7 | 0.0637 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 8 | 0.0359 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 9 | 0.0215 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 10 | 0.054 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 11 | 0.0659 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 12 | 0.0157 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 13 | 0.0314 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 14 | 0.071 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 15 | 0.0229 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 16 | 0.0952 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 17 | 0.0241 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 18 | 0.0153 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 19 | 0.024 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `iq_amplitude_mismatch` | I/Q amplitude mismatch, worst of both bands, no trim | ss sample 20 | 0.0905 dB | at most 1 dB | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `reference_spur` | reference spur at 3.75 GHz from the detector and proportional path | tt | -92.4 dBc | at most -40 dBc | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `reference_spur` | reference spur at 3.75 GHz from the detector and proportional path | ss | -90.73 dBc | at most -40 dBc | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `reference_spur` | reference spur at 3.75 GHz from the detector and proportional path | ff | -92.09 dBc | at most -40 dBc | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `reference_spur_stretch` | reference spur, stretch goal | tt | -92.4 dBc | at most -45 dBc | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `reference_spur_stretch` | reference spur, stretch goal | ss | -90.73 dBc | at most -45 dBc | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `reference_spur_stretch` | reference spur, stretch goal | ff | -92.09 dBc | at most -45 dBc | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `random_jitter` | integrated random jitter 10 kHz to 40 MHz at 3.75 GHz (model estimate) | tt | 0.2112 ps | at most 1.5 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `random_jitter` | integrated random jitter 10 kHz to 40 MHz at 3.75 GHz (model estimate) | ss | 0.5144 ps | at most 1.5 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `random_jitter` | integrated random jitter 10 kHz to 40 MHz at 3.75 GHz (model estimate) | ff | 0.2076 ps | at most 1.5 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `random_jitter_stretch` | integrated random jitter, stretch goal (model estimate) | tt | 0.2112 ps | at most 1.2 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `random_jitter_stretch` | integrated random jitter, stretch goal (model estimate) | ss | 0.5144 ps | at most 1.2 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `random_jitter_stretch` | integrated random jitter, stretch goal (model estimate) | ff | 0.2076 ps | at most 1.2 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `lock_time` | reset to lock, band search included (model) | tt | 14.02 us | at most 20 us | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `lock_time` | reset to lock, band search included (model) | ss | 13.47 us | at most 20 us | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `lock_time` | reset to lock, band search included (model) | ff | 16.41 us | at most 20 us | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_cycle_slips` | cycle slips through -40 to 125 C in 20 ms and back (model) | tt | 0 | at most 0 | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_cycle_slips` | cycle slips through -40 to 125 C in 20 ms and back (model) | ss | 0 | at most 0 | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_cycle_slips` | cycle slips through -40 to 125 C in 20 ms and back (model) | ff | 0 | at most 0 | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_lock_losses` | loss-of-lock events through the temperature ramps (model) | tt | 0 | at most 0 | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_lock_losses` | loss-of-lock events through the temperature ramps (model) | ss | 0 | at most 0 | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_lock_losses` | loss-of-lock events through the temperature ramps (model) | ff | 0 | at most 0 | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_peak_phase_error` | peak phase error through the temperature ramps (model) | tt | 1.974 ps | at most 10 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_peak_phase_error` | peak phase error through the temperature ramps (model) | ss | 5.215 ps | at most 10 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `ramp_peak_phase_error` | peak phase error through the temperature ramps (model) | ff | 1.995 ps | at most 10 ps | `signoff run qpll at 4f4f8c2` | model, qvco_core extracted |
| `lock_typical_settling` | settling run reaches and holds lock from a 10 ps phase step | tt | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_typical_count` | ten reference cycles on transistors hold N oscillator cycles each | tt | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_typical_sign` | ten reference cycles on transistors correct a phase offset with the right sign | tt | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_settling` | settling run reaches and holds lock from a 10 ps phase step, every corner | tt | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_settling` | settling run reaches and holds lock from a 10 ps phase step, every corner | ss | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_settling` | settling run reaches and holds lock from a 10 ps phase step, every corner | ff | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_count` | ten reference cycles on transistors hold N oscillator cycles each, every corner | tt | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_count` | ten reference cycles on transistors hold N oscillator cycles each, every corner | ss | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_count` | ten reference cycles on transistors hold N oscillator cycles each, every corner | ff | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_sign` | ten reference cycles on transistors correct a phase offset with the right sign, every corner | tt | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_sign` | ten reference cycles on transistors correct a phase offset with the right sign, every corner | ss | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `lock_sign` | ten reference cycles on transistors correct a phase offset with the right sign, every corner | ff | 1 | at least 1 | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `model_agreement` | model against the settling run over the first 100 decisions of a phase step | tt | 9.3 % | at most 20 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `model_agreement` | model against the settling run over the first 100 decisions of a phase step | ss | 17.89 % | at most 20 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `model_agreement` | model against the settling run over the first 100 decisions of a phase step | ff | 40.16 % | at most 20 % | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `power` | whole loop with output buffers from the supply, ten-cycle transistor run | tt | 28.39 mW | at most 40 mW | `signoff run qpll at 4f4f8c2` | schematic, qvco_core extracted |
| `logic_bench` | self-checking bench of the logic around the model, unable-to-calibrate case included | tt | 0 | at most 0 | `signoff run qpll at 4f4f8c2` | RTL |
| `logic_reset` | outputs unknown after reset in Icarus | tt | 0 | at most 0 | `signoff run qpll at 4f4f8c2` | RTL |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | tt temp=-40 | 9.493 % | at least 1.5 % | `signoff run qvco_core at 4f4f8c2` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | tt temp=125 | 8.61 % | at least 1.5 % | `signoff run qvco_core at 4f4f8c2` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ss temp=-40 | 8.608 % | at least 1.5 % | `signoff run qvco_core at 4f4f8c2` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ss temp=125 | 7.751 % | at least 1.5 % | `signoff run qvco_core at 4f4f8c2` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ff temp=-40 | 10.18 % | at least 1.5 % | `signoff run qvco_core at 4f4f8c2` | extracted |
| `band_margin_high_15g_core` | 3.75 GHz below the highest frequency of its band, drawn core extracted, coils as their pi model | ff temp=125 | 9.379 % | at least 1.5 % | `signoff run qvco_core at 4f4f8c2` | extracted |

<!-- results: end -->

## Figures of the benches

The benches print more than the rows judge. The tables below come from the same whole sign-off run as the table above, on a clean clone of commit 4f4f8c2, and are copied from each bench's log. Every bench that simulates the oscillator takes the extracted QVCO core (capacitance only) beside the other blocks as schematics.

The `loop` bench fits the oscillator and the DAC at its corner, runs the settling run (oscillator and dividers behavioural, every other block on transistors, the logic through d_cosim) from a 10 ps step with the last acquisition gear handing over to tracking, and runs ten reference cycles with every block on transistors beside a twin with the kick off. A breakpoint source cuts the settling run's time step around each decision of the detector, because with the 100 ps largest step the decision near lock depended on where the time points fell and the run stalled about 3 ps from the lock point (`doc/failures/loop-settling-decision-steps.md`).

| figure | tt | ss | ff |
|---|---|---|---|
| bank kept, integral within codes 64 to 191 nearest mid-scale | 3 | 2 | 5 |
| preset DAC code at 3.75 GHz | 103.08 | 126.61 | 111.10 |
| K_prop, ±25 mV on v_prop at the lock point | 17.89 MHz/V | 18.94 MHz/V | 17.54 MHz/V |
| tuning slope and DAC step at the lock point | 215.6 MHz/V, 1.010 MHz a code | 239.8 MHz/V, 1.069 MHz a code | 197.7 MHz/V, 0.971 MHz a code |
| DAC filter pole with the varactor load | 0.208 MHz | 0.213 MHz | 0.219 MHz |
| settling run: held within ±2 ps from cycle, of 249 | 57 | 59 | 98 |
| settling run: drift and decision sum over the 128-cycle hold | -0.08 ps, -8 | -0.12 ps, 2 | -0.10 ps, -52 |
| settling run: kick at the 0.2 ps setting | 0.145 ps | 0.172 ps | 0.155 ps |
| ten-cycle run: closing error from the lock point | 9.5 ps, fb late | -10.2 ps, fb early | 10.0 ps, fb late |
| ten-cycle run: correction against the twin, and its ratio to the settling run's kick | -1.08 ps, 1.16 | 0.95 ps, 0.86 | -1.10 ps, 0.93 |
| ten-cycle run: oscillator cycles in each reference cycle | 24 in each of ten | 24 in each of ten | 24 in each of ten |
| supply power, ten-cycle run, logic excluded | 28.39 mW | 27.89 mW | 28.98 mW |
| model against the settling run, first 100 decisions | 9.3% of the step | 17.9% of the step | 40.2% of the step |
| RC pole over the integral zero at the reset gain | 2.89 | 3.31 | 3.38 |
| CPU minutes of the bench | 42.8 | 40.2 | 47.2 |

In the ten-cycle runs the oscillator walks away from the reference by several picoseconds a cycle, because v_int climbs by tens of millivolts through the run after the start, so the run shows the count and the sign of the kick against its twin but not a loop at rest. The settling run ends before the logic drops the kick to its 0.1 ps setting, so the bench takes that kick as half the 0.2 ps setting's (0.073, 0.086 and 0.078 ps), and the pole-to-zero ratio above uses it. With the extracted core the tank carries more fixed capacitance, so K_prop fell from about 20 to 18 MHz/V and the settling run's kick with it. The `spur` bench, which measures the 0.1 ps setting itself, gives 0.093 to 0.097 ps. At ff the model parts from the settling run by two fifths of the step in the first decisions. There v_int falls faster after the start than the model's single pole gives, and the figure stands in `signoff/pending`.

The `model` bench measures the blocks at its corner and runs the phase-domain model with the logic in Verilator. Its figures come from the model, with parameters from simulations of the schematic blocks and the extracted QVCO core.

| figure | tt | ss | ff |
|---|---|---|---|
| random jitter, 10 kHz to 40 MHz at 3.75 GHz (estimate) | 0.211 ps | 0.514 ps | 0.208 ps |
| reset to lock, worst of both rates and three noise seeds | 14.02 µs | 13.47 µs | 16.41 µs |
| peak phase error through the two 20 ms temperature ramps | 1.97 ps | 5.22 ps | 2.00 ps |
| cycle slips, losses of lock and bank steps in the ramps | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| drift from -40 to 125 °C at the lock point | -33.3 MHz | -39.1 MHz | -23.6 MHz |
| phase hit of a forced bank step | 173 ps | 14072 ps | 8.6 ps |
| critical phase amplitude, noiseless | 474 ps | 526 ps | 510 ps |
| kick at the 0.1 ps setting, from the model's own kick deck | 0.099 ps | 0.109 ps | 0.104 ps |
| RC pole over the integral zero at the reset gain | 4.80 | 4.71 | 5.35 |
| CPU minutes of the bench | 6.17 | 5.60 | 6.62 |

A forced bank step can cost a nanosecond of phase or more, so the design keeps such steps out of the temperature ramps by its integral range, and the ramps show none. The kick deck holds each decision for 16 reference cycles, so that v_prop's offset settles through the leak, and it fits K_prop over ±50 mV (`doc/failures/model-kick-low.md`). In the model the RC pole lies 4.7 to 5.4 times above the integral zero at the reset gain, because the extracted core's larger tank capacitance lowered the tuning slope and with it the integral zero. The loop bench, whose zero uses the settling run's kick, still gives 2.9 to 3.4 (`doc/failures/dac-filter-pole.md`).

The `spur` bench holds the detector 10 ps either side of its lock point with the proportional path on transistors and takes the oscillator's gain from a short run at the same corner.

| figure | tt | ss | ff |
|---|---|---|---|
| oscillator gain K_prop | 18.25 MHz/V | 18.40 MHz/V | 18.49 MHz/V |
| kick at the 0.1 ps setting | 0.093 ps | 0.094 ps | 0.097 ps |
| reference ripple on v_prop / at the varactor feed | 2.52 / 0.78 mV | 2.80 / 1.19 mV | 3.01 / 0.69 mV |
| worst harmonic of the reference | 1 | 1 | 1 |
| CPU minutes of the bench | 1.94 | 1.91 | 2.38 |

The `qvco` bench also prints the integral range at the lock point of the 3.75 GHz band, and the margin of the drift rule 0.375 R - (D + 0.5 s), both in bank steps. Its band-edge runs last 18 ns, because at ss and 125 °C the lowest edge of the 3.75 GHz band takes about 13 ns to reach a steady swing on the re-centred coils.

| figure | tt -40 °C | tt 125 °C | ss -40 °C | ss 125 °C | ff -40 °C | ff 125 °C |
|---|---|---|---|---|---|---|
| integral range R | 6.43 | 6.43 | 4.84 | 4.82 | 7.93 | 8.15 |
| 0.375 R - (D + 0.5 s) | 1.30 | 1.30 | 0.78 | 0.78 | 1.62 | 1.68 |
| CPU minutes of the bench | 5.04 | 5.51 | 5.24 | 5.30 | 5.30 | 5.38 |

The `iq` bench took 33.5 CPU minutes for its 20 samples, with the core's transistor fingers kept apart (`doc/qvco_core_layout.md`), and the `logic` bench 0.14 CPU minutes with no failed check in its 15 cases. The `core` bench of `signoff/qvco_core.toml` ran beside them. The CPU minutes of this run are higher than in a run alone, because every bench shared the 8 cores with the three corners of the `loop` bench.

## Drawn QVCO core

The QVCO core is drawn in Magic by `layout/qvco_core.tcl`: the two lvt pairs with their source and gate MIMs, the 3-bit bank, the proportional varactors, the four integral varactor groups of each tank side with their references, and the winding switches. The current heads and the tap bias (`qvco_bias`) and the coils stay schematic. `doc/qvco_core_layout.md` gives the floor plan, the wiring on each tank net and how the benches simulate the extraction.

![QVCO core layout](plots/qvco_core_layout.png)

| figure | value | run |
|---|---|---|
| area | 40,770 µm² (180.0 by 226.5 µm) | `signoff run qvco_core` at c562207 |
| wiring capacitance, extracted with capacitance only | 2,231 fF in the cell, 137 fF on each drain net | `signoff run qvco_core` at c562207 |
| LVS | 455 devices and 26 ports match | `signoff run qvco_core` at c562207 |
| DRC, kit KLayout deck | clean | `signoff run qvco_core` at c562207 |
| DRC, Magic full rules | licon.16 on each of the 360 varactor gates, open in `signoff/pending` | `signoff run qvco_core` at c562207 |

The extraction added about 15 % of tank capacitance where the schematic had carried an allowance of 5 %, and the bands fell 7.6 %. The coils were scaled to 0.87 of their inductance to re-centre them, so the figures in this sheet that come from a run before that (the block figures of `qvco_dev` below) describe the first coils.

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
